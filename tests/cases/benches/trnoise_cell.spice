* stand-in for madpas_dac2c in its share state: the share switch is one resistor
.subckt madpas_dac2c vdd vss vref clk rst d swap out
rsn sn vdd 1k
rgza gz_a vss 1k
rgzb gz_b vss 1k
rlatch xlr_s vdd 1k
rshare top_a out 400
ca top_a vss 1.3p
cb out vss 1.3p
.ends madpas_dac2c

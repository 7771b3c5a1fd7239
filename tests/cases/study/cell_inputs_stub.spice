* stand-in for madpas_dac2c without models, top_a copies rst and out copies d
.subckt madpas_dac2c vdd vss vref clk rst d swap out
etop top_a 0 rst 0 1
eout out 0 d 0 1
.ends

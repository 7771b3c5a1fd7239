* cell whose keeper nodes lie inside shifter instances, as in the schematic
.subckt keeper vref vss rhigh=1k rlow=1k
rhigh vref h {rhigh}
rlow h vss {rlow}
.ends
.subckt madpas_dac2c vdd vss vref clk rst d swap out
rtop top_a vss 1k
rout out vss 1k
rga ga vref 1k
rgb gb vref 1k
rgs gs vref 1k
rsn sn vdd 1k
rgz_a gz_a vss 1k
rgz_b gz_b vss 1k
xsa vref vss keeper
xsb vref vss keeper rlow=3k
xss vref vss keeper rhigh=3k
.ends

* flat cell with the nodes that the settle bench saves, each held by a divider from vref
.subckt madpas_dac2c vdd vss vref clk rst d swap out
rtop top_a vss 1k
rout out vss 1k
rga ga vref 1k
rgb gb vref 1k
rgs gs vref 1k
rsn sn vdd 1k
rgz_a gz_a vss 1k
rgz_b gz_b vss 1k
rxsa_h vref xsa_h 1k
rxsa_l xsa_h vss 1k
rxsb_h vref xsb_h 1k
rxsb_l xsb_h vss 3k
rxss_h vref xss_h 3k
rxss_l xss_h vss 1k
.ends

* run at tt, 1.8 V, 27 C
.param corner_factor=1
.option seed=1
.temp 27
.param vdd=1.8
.include cells.spice
xdut vdd 0 vref clk rst d swap out madpas_dac2c
.temp 85
.end

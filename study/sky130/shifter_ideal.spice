* ideal drive: g follows x_in between vref and glow

.subckt shifter x_in y_in g vdd vref cg_w=6 cg_l=6
bg g 0 v = {vref} + ({glow} - {vref}) * v(x_in) / {vdd}
.ends

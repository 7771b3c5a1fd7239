* dac2c_logic test schematic
* madpas_dac2c reference connectivity (hand netlist for schematic and layout; sizes from params/sky130.toml)

.subckt inv a y vdd vss
XMN y a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
.ends
.subckt drv a y vdd vss
XMN y a vss vss sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 W=2.52 L=0.15 nf=1
.ends
.subckt dly a y vdd vss
XMN y a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1.2 nf=1
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1.2 nf=1
.ends
.subckt nor2 a b y vdd vss
XMNA y a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
XMNB y b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
XMPA m a vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
XMPB y b m vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
.ends
.subckt nor3 a b c y vdd vss
XMNA y a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
XMNB y b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
XMNC y c vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
XMPA m1 a vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
XMPB m2 b m1 vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
XMPC y c m2 vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
.ends
.subckt nand2 a b y vdd vss
XMNA y a m vss sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1
XMNB m b vss vss sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1
XMPA y a vdd vdd sky130_fd_pr__pfet_01v8 W=2.52 L=0.15 nf=1
XMPB y b vdd vdd sky130_fd_pr__pfet_01v8 W=2.52 L=0.15 nf=1
.ends
.subckt latch d q qn en en_n vdd vss
XMN1 d en s vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
XMP1 d en_n s vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
XMN2 qn s vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
XMP2 qn s vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
XMN3 q qn vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
XMP3 q qn vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
XMN4 q en_n s vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
XMP4 q en s vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
.ends
.subckt dac2c_logic vdd vss clk rst d swap xa ya xb yb xs ys gz_a gz_b sn
Xck   clk clk_n vdd vss inv
Xa0   clk_n fb_b a0 vdd vss nor2
Xa1   a0 a1 vdd vss inv
Xa2   a1 phi_a vdd vss inv
Xa3   phi_a phi_a_n vdd vss inv
Xa4   phi_a_n fb_a vdd vss dly
Xb0   clk fb_a b0 vdd vss nor2
Xb1   b0 b1 vdd vss inv
Xb2   b1 phi_b vdd vss inv
Xb3   phi_b phi_b_n vdd vss inv
Xb4   phi_b_n fb_b vdd vss dly
Xld   d dl dl_n phi_b phi_b_n vdd vss latch
Xls   swap sl sl_n phi_b phi_b_n vdd vss latch
Xlr   rst rl rl_n phi_b phi_b_n vdd vss latch
Xca   dl_n sl rl ca vdd vss nor3
Xcb   dl_n sl_n rl cb vdd vss nor3
Xta   dl sl t_a vdd vss nor2
Xtb   dl sl_n t_b vdd vss nor2
Xza   rl t_a za_n vdd vss nor2
Xzb   rl t_b zb_n vdd vss nor2
Xgza  a1 za_n gz_a vdd vss nor2
Xgzb  a1 zb_n gz_b vdd vss nor2
Xxa   phi_a ca xa vdd vss nand2
Xxb   phi_a cb xb vdd vss nand2
Xdxs  phi_b xs vdd vss drv
Xdys  phi_a ys vdd vss drv
Xdya  phi_b ya vdd vss drv
Xdyb  phi_b yb vdd vss drv
Xdsn  b1 sn vdd vss drv
.ends
.end

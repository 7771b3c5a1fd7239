v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {delta bench, out loaded by 3.0 fF and 4.0 fF of cap_mim_m3_1 (nominal, upper) and by an nfet gate (swing)} -600 -300 0 0 0.4 0.4 {}
T {xschem sees clk, rst, d and swap driven only through the 0 A sources. The PWL sources are in the included pattern.} -600 480 0 0 0.3 0.3 {}
C {vsource.sym} -600 400 0 0 {name=vdd value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -600 370 0 0 {name=l_vdd_p sig_type=std_logic lab=vdd}
C {lab_pin.sym} -600 430 0 0 {name=l_vdd_m sig_type=std_logic lab=0}
C {vsource.sym} -500 400 0 0 {name=vss value="0" savecurrent=false}
C {lab_pin.sym} -500 370 0 0 {name=l_vss_p sig_type=std_logic lab=vss}
C {lab_pin.sym} -500 430 0 0 {name=l_vss_m sig_type=std_logic lab=0}
C {vsource.sym} -400 400 0 0 {name=vref value="1.0" savecurrent=false}
C {lab_pin.sym} -400 370 0 0 {name=l_vref_p sig_type=std_logic lab=vref}
C {lab_pin.sym} -400 430 0 0 {name=l_vref_m sig_type=std_logic lab=0}
C {isource.sym} -300 400 0 0 {name=iclk value="0"}
C {lab_pin.sym} -300 370 0 0 {name=l_iclk_p sig_type=std_logic lab=clk}
C {lab_pin.sym} -300 430 0 0 {name=l_iclk_m sig_type=std_logic lab=0}
C {isource.sym} -200 400 0 0 {name=irst value="0"}
C {lab_pin.sym} -200 370 0 0 {name=l_irst_p sig_type=std_logic lab=rst}
C {lab_pin.sym} -200 430 0 0 {name=l_irst_m sig_type=std_logic lab=0}
C {isource.sym} -100 400 0 0 {name=id value="0"}
C {lab_pin.sym} -100 370 0 0 {name=l_id_p sig_type=std_logic lab=d}
C {lab_pin.sym} -100 430 0 0 {name=l_id_m sig_type=std_logic lab=0}
C {isource.sym} 0 400 0 0 {name=iswap value="0"}
C {lab_pin.sym} 0 370 0 0 {name=l_iswap_p sig_type=std_logic lab=swap}
C {lab_pin.sym} 0 430 0 0 {name=l_iswap_m sig_type=std_logic lab=0}
C {madpas_dac2c.sym} 0 0 0 0 {name=xnominal}
C {lab_pin.sym} -40 -110 0 0 {name=l_xnominal_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 110 0 0 {name=l_xnominal_vss sig_type=std_logic lab=vss}
C {lab_pin.sym} 40 -110 0 0 {name=l_xnominal_vref sig_type=std_logic lab=vref}
C {lab_pin.sym} -100 -40 0 0 {name=l_xnominal_clk sig_type=std_logic lab=clk}
C {lab_pin.sym} -100 -20 0 0 {name=l_xnominal_rst sig_type=std_logic lab=rst}
C {lab_pin.sym} -100 0 0 0 {name=l_xnominal_d sig_type=std_logic lab=d}
C {lab_pin.sym} -100 20 0 0 {name=l_xnominal_swap sig_type=std_logic lab=swap}
C {lab_pin.sym} 100 0 0 1 {name=l_xnominal_out sig_type=std_logic lab=out_nominal}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 200 0 0 {name=CLNOMINAL W=1.075 L=1.075 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 170 0 0 {name=l_CLNOMINAL_c0 sig_type=std_logic lab=out_nominal}
C {lab_pin.sym} 200 230 0 0 {name=l_CLNOMINAL_c1 sig_type=std_logic lab=vss}
C {madpas_dac2c.sym} 600 0 0 0 {name=xupper}
C {lab_pin.sym} 560 -110 0 0 {name=l_xupper_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 110 0 0 {name=l_xupper_vss sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 -110 0 0 {name=l_xupper_vref sig_type=std_logic lab=vref}
C {lab_pin.sym} 500 -40 0 0 {name=l_xupper_clk sig_type=std_logic lab=clk}
C {lab_pin.sym} 500 -20 0 0 {name=l_xupper_rst sig_type=std_logic lab=rst}
C {lab_pin.sym} 500 0 0 0 {name=l_xupper_d sig_type=std_logic lab=d}
C {lab_pin.sym} 500 20 0 0 {name=l_xupper_swap sig_type=std_logic lab=swap}
C {lab_pin.sym} 700 0 0 1 {name=l_xupper_out sig_type=std_logic lab=out_upper}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 200 0 0 {name=CLUPPER W=1.265 L=1.265 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l_CLUPPER_c0 sig_type=std_logic lab=out_upper}
C {lab_pin.sym} 800 230 0 0 {name=l_CLUPPER_c1 sig_type=std_logic lab=vss}
C {madpas_dac2c.sym} 1200 0 0 0 {name=xswing}
C {lab_pin.sym} 1160 -110 0 0 {name=l_xswing_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 110 0 0 {name=l_xswing_vss sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 -110 0 0 {name=l_xswing_vref sig_type=std_logic lab=vref}
C {lab_pin.sym} 1100 -40 0 0 {name=l_xswing_clk sig_type=std_logic lab=clk}
C {lab_pin.sym} 1100 -20 0 0 {name=l_xswing_rst sig_type=std_logic lab=rst}
C {lab_pin.sym} 1100 0 0 0 {name=l_xswing_d sig_type=std_logic lab=d}
C {lab_pin.sym} 1100 20 0 0 {name=l_xswing_swap sig_type=std_logic lab=swap}
C {lab_pin.sym} 1300 0 0 1 {name=l_xswing_out sig_type=std_logic lab=out_swing}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=MLSWING W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l_MLSWING_d sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 200 0 0 {name=l_MLSWING_g sig_type=std_logic lab=out_swing}
C {lab_pin.sym} 1420 230 0 1 {name=l_MLSWING_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 200 0 1 {name=l_MLSWING_b sig_type=std_logic lab=vss}
C {code_shown.sym} -600 600 0 0 {name=control only_toplevel=false value=".include delta_pattern.sp
.control
tran 0.1n 1676n 0 0.5n
let vref = v(vref)
let top_a_nominal = v(xnominal.top_a)
let out_nominal = v(out_nominal)
let top_a_upper = v(xupper.top_a)
let out_upper = v(out_upper)
let top_a_swing = v(xswing.top_a)
let out_swing = v(out_swing)
set wr_singlescale
set wr_vecnames
wrdata delta_wave.txt vref top_a_nominal out_nominal top_a_upper out_upper top_a_swing out_swing
.endc"}

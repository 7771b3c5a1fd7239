v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {delta bench, out loaded by the buffer gate alone (light) and with 1 fF of wire (heavy)} -600 -300 0 0 0.4 0.4 {}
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
C {madpas_dac2c.sym} 0 0 0 0 {name=xlight}
C {lab_pin.sym} -40 -110 0 0 {name=l_xlight_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 110 0 0 {name=l_xlight_vss sig_type=std_logic lab=vss}
C {lab_pin.sym} 40 -110 0 0 {name=l_xlight_vref sig_type=std_logic lab=vref}
C {lab_pin.sym} -100 -40 0 0 {name=l_xlight_clk sig_type=std_logic lab=clk}
C {lab_pin.sym} -100 -20 0 0 {name=l_xlight_rst sig_type=std_logic lab=rst}
C {lab_pin.sym} -100 0 0 0 {name=l_xlight_d sig_type=std_logic lab=d}
C {lab_pin.sym} -100 20 0 0 {name=l_xlight_swap sig_type=std_logic lab=swap}
C {lab_pin.sym} 100 0 0 1 {name=l_xlight_out sig_type=std_logic lab=out_light}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MLL W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l_MLL_d sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 200 0 0 {name=l_MLL_g sig_type=std_logic lab=out_light}
C {lab_pin.sym} 220 230 0 1 {name=l_MLL_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 200 0 1 {name=l_MLL_b sig_type=std_logic lab=vss}
C {madpas_dac2c.sym} 500 0 0 0 {name=xheavy}
C {lab_pin.sym} 460 -110 0 0 {name=l_xheavy_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 110 0 0 {name=l_xheavy_vss sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 -110 0 0 {name=l_xheavy_vref sig_type=std_logic lab=vref}
C {lab_pin.sym} 400 -40 0 0 {name=l_xheavy_clk sig_type=std_logic lab=clk}
C {lab_pin.sym} 400 -20 0 0 {name=l_xheavy_rst sig_type=std_logic lab=rst}
C {lab_pin.sym} 400 0 0 0 {name=l_xheavy_d sig_type=std_logic lab=d}
C {lab_pin.sym} 400 20 0 0 {name=l_xheavy_swap sig_type=std_logic lab=swap}
C {lab_pin.sym} 600 0 0 1 {name=l_xheavy_out sig_type=std_logic lab=out_heavy}
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 0 {name=MLH W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 170 0 1 {name=l_MLH_d sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 200 0 0 {name=l_MLH_g sig_type=std_logic lab=out_heavy}
C {lab_pin.sym} 720 230 0 1 {name=l_MLH_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 200 0 1 {name=l_MLH_b sig_type=std_logic lab=vss}
C {capa.sym} 800 200 0 0 {name=CWH m=1 value=1f}
C {lab_pin.sym} 800 170 0 0 {name=l_CWH_p sig_type=std_logic lab=out_heavy}
C {lab_pin.sym} 800 230 0 0 {name=l_CWH_m sig_type=std_logic lab=vss}
C {code_shown.sym} -600 600 0 0 {name=control only_toplevel=false value=".include delta_pattern.sp
.control
tran 0.1n 1676n 0 0.5n
let vref = v(vref)
let top_a_light = v(xlight.top_a)
let out_light = v(out_light)
let top_a_heavy = v(xheavy.top_a)
let out_heavy = v(out_heavy)
set wr_singlescale
set wr_vecnames
wrdata delta_wave.txt vref top_a_light out_light top_a_heavy out_heavy
.endc"}

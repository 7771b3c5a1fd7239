v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {settle bench, out loaded by 4.0 fF of cap_mim_m3_1} -600 -300 0 0 0.4 0.4 {}
T {xschem sees clk, rst, d and swap driven only through the 0 A sources. The PWL sources are in the included pattern,
which holds each input at its value only inside the setup and hold window around the rising clk edge.} -600 480 0 0 0.3 0.3 {}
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
C {madpas_dac2c.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -40 -110 0 0 {name=l_xdut_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 110 0 0 {name=l_xdut_vss sig_type=std_logic lab=vss}
C {lab_pin.sym} 40 -110 0 0 {name=l_xdut_vref sig_type=std_logic lab=vref}
C {lab_pin.sym} -100 -40 0 0 {name=l_xdut_clk sig_type=std_logic lab=clk}
C {lab_pin.sym} -100 -20 0 0 {name=l_xdut_rst sig_type=std_logic lab=rst}
C {lab_pin.sym} -100 0 0 0 {name=l_xdut_d sig_type=std_logic lab=d}
C {lab_pin.sym} -100 20 0 0 {name=l_xdut_swap sig_type=std_logic lab=swap}
C {lab_pin.sym} 100 0 0 1 {name=l_xdut_out sig_type=std_logic lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 200 0 0 {name=CLUPPER W=1.265 L=1.265 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 170 0 0 {name=l_CLUPPER_c0 sig_type=std_logic lab=out}
C {lab_pin.sym} 200 230 0 0 {name=l_CLUPPER_c1 sig_type=std_logic lab=vss}
C {code_shown.sym} -600 600 0 0 {name=control only_toplevel=false value=".include settle_pattern.sp
* The keeper nodes are xsa_h in the extracted cell and xsa.h in the schematic. ngspice skips a saved
* node that the netlist lacks, so we save both names and write the oxide wave before any let.
.save v(vref) v(vss) v(out) v(xdut.top_a) v(xdut.ga) v(xdut.gb) v(xdut.gs) v(xdut.sn) v(xdut.gz_a) v(xdut.gz_b)
.save v(xdut.xsa_h) v(xdut.xsb_h) v(xdut.xss_h)
.save v(xdut.xsa.h) v(xdut.xsb.h) v(xdut.xss.h)
.control
tran 0.05n 6626n 0 0.1n
set wr_singlescale
set wr_vecnames
wrdata oxide_wave.txt all
let vref = v(vref)
let top_a = v(xdut.top_a)
let out = v(out)
wrdata settle_wave.txt vref top_a out
.endc"}

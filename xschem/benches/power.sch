v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {xschem sees clk, rst, d and swap driven only through the 0 A sources. The PWL sources are in the included pattern.} -600 680 0 0 0.3 0.3 {}
C {madpas_dac2c.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -40 -110 0 0 {name=l_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 -110 0 1 {name=l_vref sig_type=std_logic lab=vref}
C {lab_pin.sym} 0 110 0 0 {name=l_vss sig_type=std_logic lab=0}
C {lab_pin.sym} -100 -40 0 0 {name=l_clk sig_type=std_logic lab=clk}
C {lab_pin.sym} -100 -20 0 0 {name=l_rst sig_type=std_logic lab=rst}
C {lab_pin.sym} -100 0 0 0 {name=l_d sig_type=std_logic lab=d}
C {lab_pin.sym} -100 20 0 0 {name=l_swap sig_type=std_logic lab=swap}
C {lab_pin.sym} 100 0 0 1 {name=l_out sig_type=std_logic lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 200 0 0 {name=CLUPPER W=1.265 L=1.265 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 100 170 0 0 {name=l_CLUPPER_c0 sig_type=std_logic lab=out}
C {lab_pin.sym} 100 230 0 0 {name=l_CLUPPER_c1 sig_type=std_logic lab=0}
C {vsource.sym} -400 -200 0 0 {name=vvdd value="dc \{vdd\}" savecurrent=false}
C {lab_pin.sym} -400 -230 0 0 {name=l_vvdd_p sig_type=std_logic lab=vdd}
C {lab_pin.sym} -400 -170 0 0 {name=l_vvdd_m sig_type=std_logic lab=0}
C {vsource.sym} -300 -200 0 0 {name=vvref value="dc 1.0" savecurrent=false}
C {lab_pin.sym} -300 -230 0 0 {name=l_vvref_p sig_type=std_logic lab=vref}
C {lab_pin.sym} -300 -170 0 0 {name=l_vvref_m sig_type=std_logic lab=0}
C {isource.sym} -300 600 0 0 {name=iclk value="0"}
C {lab_pin.sym} -300 570 0 0 {name=l_iclk_p sig_type=std_logic lab=clk}
C {lab_pin.sym} -300 630 0 0 {name=l_iclk_m sig_type=std_logic lab=0}
C {isource.sym} -200 600 0 0 {name=irst value="0"}
C {lab_pin.sym} -200 570 0 0 {name=l_irst_p sig_type=std_logic lab=rst}
C {lab_pin.sym} -200 630 0 0 {name=l_irst_m sig_type=std_logic lab=0}
C {isource.sym} -100 600 0 0 {name=id value="0"}
C {lab_pin.sym} -100 570 0 0 {name=l_id_p sig_type=std_logic lab=d}
C {lab_pin.sym} -100 630 0 0 {name=l_id_m sig_type=std_logic lab=0}
C {isource.sym} 0 600 0 0 {name=iswap value="0"}
C {lab_pin.sym} 0 570 0 0 {name=l_iswap_p sig_type=std_logic lab=swap}
C {lab_pin.sym} 0 630 0 0 {name=l_iswap_m sig_type=std_logic lab=0}
C {code_shown.sym} -400 100 0 0 {name=control only_toplevel=true value="
.include $ROOT/build/benches/power_pattern.sp
.control
* one lead-in word, then 16 measured words
* A step of 0.25 ns halves the run time of 0.1 ns and moves power_uw by 0.1 % at tt. Steps
* of 0.5 ns to 2 ns read 1 to 5 % high there.
save v(vdd) v(vref) v(clk) v(rst) v(d) v(swap) i(vvdd) i(vvref) i(vclk) i(vrst) i(vd) i(vswap)
tran 0.25n 9.35u
let power_vdd = -v(vdd) * i(vvdd)
let power_vref = -v(vref) * i(vvref)
let power_clk = -v(clk) * i(vclk)
let power_rst = -v(rst) * i(vrst)
let power_d = -v(d) * i(vd)
let power_swap = -v(swap) * i(vswap)
meas tran energy_vdd integ power_vdd from=550n to=9.35u
meas tran energy_vref integ power_vref from=550n to=9.35u
meas tran energy_clk integ power_clk from=550n to=9.35u
meas tran energy_rst integ power_rst from=550n to=9.35u
meas tran energy_d integ power_d from=550n to=9.35u
meas tran energy_swap integ power_swap from=550n to=9.35u
echo $&energy_vdd $&energy_vref $&energy_clk $&energy_rst $&energy_d $&energy_swap > power_energy.txt
.endc
"}

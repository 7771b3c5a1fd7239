v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {madpas_dac2c.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -40 -110 0 0 {name=l_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 -110 0 1 {name=l_vref sig_type=std_logic lab=vref}
C {lab_pin.sym} 0 110 0 0 {name=l_vss sig_type=std_logic lab=0}
C {lab_pin.sym} -100 -40 0 0 {name=l_clk sig_type=std_logic lab=clk}
C {lab_pin.sym} -100 -20 0 0 {name=l_rst sig_type=std_logic lab=rst}
C {lab_pin.sym} -100 0 0 0 {name=l_d sig_type=std_logic lab=d}
C {lab_pin.sym} -100 20 0 0 {name=l_swap sig_type=std_logic lab=swap}
C {lab_pin.sym} 100 0 0 1 {name=l_out sig_type=std_logic lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 200 0 0 {name=CLNOMINAL W=1.075 L=1.075 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 100 170 0 0 {name=l_CLNOMINAL_c0 sig_type=std_logic lab=out}
C {lab_pin.sym} 100 230 0 0 {name=l_CLNOMINAL_c1 sig_type=std_logic lab=0}
C {vsource.sym} -400 -200 0 0 {name=vvdd value="dc \{vdd\}" savecurrent=false}
C {lab_pin.sym} -400 -230 0 0 {name=l_vvdd_p sig_type=std_logic lab=vdd}
C {lab_pin.sym} -400 -170 0 0 {name=l_vvdd_m sig_type=std_logic lab=0}
C {vsource.sym} -300 -200 0 0 {name=vvref value="dc 1.0" savecurrent=false}
C {lab_pin.sym} -300 -230 0 0 {name=l_vvref_p sig_type=std_logic lab=vref}
C {lab_pin.sym} -300 -170 0 0 {name=l_vvref_m sig_type=std_logic lab=0}
C {vsource.sym} -400 -50 0 0 {name=vclk value="dc \{vdd * phase_a\}" savecurrent=false}
C {lab_pin.sym} -400 -80 0 0 {name=l_vclk_p sig_type=std_logic lab=clk}
C {lab_pin.sym} -400 -20 0 0 {name=l_vclk_m sig_type=std_logic lab=0}
C {vsource.sym} -300 -50 0 0 {name=vrst value="dc \{vdd\}" savecurrent=false}
C {lab_pin.sym} -300 -80 0 0 {name=l_vrst_p sig_type=std_logic lab=rst}
C {lab_pin.sym} -300 -20 0 0 {name=l_vrst_m sig_type=std_logic lab=0}
C {vsource.sym} -400 100 0 0 {name=vd value="dc 0 ac 1" savecurrent=false}
C {lab_pin.sym} -400 70 0 0 {name=l_vd_p sig_type=std_logic lab=d}
C {lab_pin.sym} -400 130 0 0 {name=l_vd_m sig_type=std_logic lab=0}
C {vsource.sym} -300 100 0 0 {name=vswap value="dc 0" savecurrent=false}
C {lab_pin.sym} -300 70 0 0 {name=l_vswap_p sig_type=std_logic lab=swap}
C {lab_pin.sym} -300 130 0 0 {name=l_vswap_m sig_type=std_logic lab=0}
C {vsource.sym} 300 100 0 0 {name=vmid value="dc 0.5" savecurrent=false}
C {lab_pin.sym} 300 70 0 0 {name=l_vmid_p sig_type=std_logic lab=mid}
C {lab_pin.sym} 300 130 0 0 {name=l_vmid_m sig_type=std_logic lab=0}
C {res.sym} 200 30 0 0 {name=rmid value="1Meg noisy=0" m=1}
C {lab_pin.sym} 200 0 0 0 {name=l_rmid_p sig_type=std_logic lab=out}
C {lab_pin.sym} 200 60 0 0 {name=l_rmid_m sig_type=std_logic lab=mid}
C {isource.sym} 400 30 0 0 {name=iprobe value="dc 0 ac 1"}
C {lab_pin.sym} 400 0 0 0 {name=l_iprobe_p sig_type=std_logic lab=0}
C {lab_pin.sym} 400 60 0 0 {name=l_iprobe_m sig_type=std_logic lab=out}
C {code_shown.sym} -400 250 0 0 {name=control only_toplevel=true value="
.param phase_a=0
* The rst latch holds through phi_a, so a DC point in phi_a needs this hint to find it set.
* Its node is xlr.s in the schematic and xlr_s after extraction, and ngspice ignores the absent one.
.nodeset v(xdut.xlr.s)=\{vdd\} v(xdut.xlr_s)=\{vdd\}
.ic v(xdut.xlr.s)=\{vdd\} v(xdut.xlr_s)=\{vdd\}
.control
* share state
op
wrdata noise_share_op.txt v(xdut.sn) v(xdut.gz_a) v(xdut.gz_b) v(xdut.top_a) v(out)
noise v(xdut.top_a, out) vd dec 20 1m 1T
setplot noise1
wrdata noise_share.txt onoise_spectrum
setplot noise2
wrdata noise_share_total.txt onoise_total
ac lin 1 1Meg 1Meg
wrdata noise_share_ac.txt vm(out)
* charge state, both plates on vss as in the reset clock
alterparam phase_a=1
reset
* A Newton or gmin-stepped point can leave the rst latch in either state, so the charge
* state takes its point from a short transient that starts from the .ic above.
optran 0 0 0 0.1n 100n 0
op
wrdata noise_charge_op.txt v(xdut.sn) v(xdut.gz_a) v(xdut.gz_b) v(xdut.top_a) v(out)
noise v(xdut.top_a) vd dec 20 1m 1T
setplot noise3
wrdata noise_charge_a.txt onoise_spectrum
noise v(out) vd dec 20 1m 1T
setplot noise5
wrdata noise_charge_b.txt onoise_spectrum
.endc
"}

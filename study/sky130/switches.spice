* switch devices and gate drivers

* Diffusion follows the xschem defaults, with the drain (fewer regions) on the plate.
* The share devices are drawn as two mirrored halves, so both plates see the source count.
.subckt switch_n plate gate rail w=1 nf=10
xm plate gate rail 0 sky130_fd_pr__nfet_01v8 w={w*nf} l={switch_l} nf={nf}
+ ad={int((nf+1)/2)*w*0.29} pd={2*int((nf+1)/2)*(w+0.29)}
+ as={int((nf+2)/2)*w*0.29} ps={2*int((nf+2)/2)*(w+0.29)}
.ends

.subckt switch_p plate gate rail well w=1 nf=10
xm plate gate rail well sky130_fd_pr__pfet_01v8 w={w*nf} l={switch_l} nf={nf}
+ ad={int((nf+1)/2)*w*0.29} pd={2*int((nf+1)/2)*(w+0.29)}
+ as={int((nf+2)/2)*w*0.29} ps={2*int((nf+2)/2)*(w+0.29)}
.ends

.subckt share_gate top_a top_b gate_n gate_p well
xn top_a gate_n top_b 0 sky130_fd_pr__nfet_01v8 w={share_n_w*share_n_nf} l={switch_l} nf={share_n_nf}
+ ad={int((share_n_nf+2)/2)*share_n_w*0.29} pd={2*int((share_n_nf+2)/2)*(share_n_w+0.29)}
+ as={int((share_n_nf+2)/2)*share_n_w*0.29} ps={2*int((share_n_nf+2)/2)*(share_n_w+0.29)}
xp top_a gate_p top_b well sky130_fd_pr__pfet_01v8 w={share_p_w*share_p_nf} l={switch_l} nf={share_p_nf}
+ ad={int((share_p_nf+2)/2)*share_p_w*0.29} pd={2*int((share_p_nf+2)/2)*(share_p_w+0.29)}
+ as={int((share_p_nf+2)/2)*share_p_w*0.29} ps={2*int((share_p_nf+2)/2)*(share_p_w+0.29)}
.ends

.subckt inverter in out vdd
xn out in 0 0 sky130_fd_pr__nfet_01v8 w={driver_n_w} l={driver_l} nf=1
+ ad={driver_n_w*0.29} pd={2*(driver_n_w+0.29)} as={driver_n_w*0.29} ps={2*(driver_n_w+0.29)}
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={driver_p_w} l={driver_l} nf=1
+ ad={driver_p_w*0.29} pd={2*(driver_p_w+0.29)} as={driver_p_w*0.29} ps={2*(driver_p_w+0.29)}
.ends

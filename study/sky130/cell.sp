madpas_dac2c switches and shifters, two plates at 20 MHz
.include header.spice
.include sizes.spice
.include switches.spice
.include shifter.spice

* clock masks, bit n for clock n
.param mask_vss_a=261 mask_vss_b=581 mask_vref_a=42 mask_vref_b=146
.param naive_y=0 skew=0
.include variant.spice
.func clock() {floor(time/50n)}
.func bit(mask) {floor(mask/pow(2,clock())) - 2*floor(mask/pow(2,clock()+1))}

* supplies
vdd_share vdd_share 0 {vdd}
vdd_vref_a vdd_vref_a 0 {vdd}
vdd_vref_b vdd_vref_b 0 {vdd}
vdd_gates vdd_gates 0 {vdd}
vref vref 0 {vref}
vref_shift vref_shift 0 {vref}

* phases, 23 ns each at half swing
vphi_a phi_a 0 pulse(0 {vdd} 1n 0.1n 0.1n 22.9n 50n)
vphi_b phi_b 0 pulse(0 {vdd} 26n 0.1n 0.1n 22.9n 50n)

* late copies for a Y path that lags X
vlate_a late_a 0 pulse(0 {vdd} {1n + skew} 0.1n 0.1n 22.9n 50n)
vlate_b late_b 0 pulse(0 {vdd} {26n + skew} 0.1n 0.1n 22.9n 50n)

* driver inputs
* Y comes from the opposite phase, so it rises a dead time before X falls and falls a dead time
* after X rises, and the latch never pulls on G while G is low. naive_y=1 makes Y = not X instead.
bvss_a in_vss_a 0 v = {vdd} - v(phi_a)*bit(mask_vss_a)
bvss_b in_vss_b 0 v = {vdd} - v(phi_a)*bit(mask_vss_b)
bshare_n in_share_n 0 v = {vdd} - v(phi_b)
bvref_a x_vref_a 0 v = v(phi_a)*bit(mask_vref_a)
bvref_b x_vref_b 0 v = v(phi_a)*bit(mask_vref_b)
by_share y_share 0 v = {naive_y}*({vdd} - v(late_b)) + (1 - {naive_y})*v(phi_a)
by_vref_a y_vref_a 0 v = {naive_y}*({vdd} - v(late_a)*bit(mask_vref_a)) + (1 - {naive_y})*v(phi_b)
by_vref_b y_vref_b 0 v = {naive_y}*({vdd} - v(late_a)*bit(mask_vref_b)) + (1 - {naive_y})*v(phi_b)

* gate drive
xgate_vss_a in_vss_a gate_vss_a vdd_gates inverter
xgate_vss_b in_vss_b gate_vss_b vdd_gates inverter
xgate_share in_share_n gate_share_n vdd_gates inverter
xshift_share phi_b y_share gate_share_p vdd_share vref_shift shifter cg_w={cg_share_w} cg_l={cg_share_l}
xshift_vref_a x_vref_a y_vref_a gate_vref_a vdd_vref_a vref_shift shifter cg_w={cg_vref_w} cg_l={cg_vref_l}
xshift_vref_b x_vref_b y_vref_b gate_vref_b vdd_vref_b vref_shift shifter cg_w={cg_vref_w} cg_l={cg_vref_l}

* plates
ca top_a 0 {cplate}
cb top_b 0 {cplate}
cwire_a top_a 0 {wiring}
cwire_b top_b 0 {wiring}
xvss_a top_a gate_vss_a 0 switch_n w={vss_n_w} nf={vss_n_nf}
xvss_b top_b gate_vss_b 0 switch_n w={vss_n_w} nf={vss_n_nf}
xvref_a top_a gate_vref_a vref vref switch_p w={vref_p_w} nf={vref_p_nf}
xvref_b top_b gate_vref_b vref vref switch_p w={vref_p_w} nf={vref_p_nf}
xshare top_a top_b gate_share_n gate_share_p vref share_gate

.option reltol=1e-6 vntol=1e-9 abstol=1e-15 method=gear
.control
set filetype=binary
tran 5p 500n 0 20p
write cell.raw
.endc
.end

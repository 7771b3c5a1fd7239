switch on-resistance against input voltage
.include header.spice
.include sizes.spice
.include switches.spice

vdd vdd 0 {vdd}
vref vref 0 {vref}
vneg neg 0 -0.9
vgshare gshare 0 {gshare}
vgvref gvref 0 {gvref}

* each switch sits between mid + 0.5 mV and mid - 0.5 mV
vin mid 0 0
vplain_a plain_a mid 0.5m
vplain_b mid plain_b 0.5m
vneg_a neg_a mid 0.5m
vneg_b mid neg_b 0.5m
vshift_a shift_a mid 0.5m
vshift_b mid shift_b 0.5m
vshare_a share_a mid 0.5m
vshare_b mid share_b 0.5m
vsharep_a sharep_a mid 0.5m
vsharep_b mid sharep_b 0.5m
vvrefp_a vrefp_a mid 0.5m
vvrefp_b mid vrefp_b 0.5m
vvssn_a vssn_a mid 0.5m
vvssn_b mid vssn_b 0.5m
vchord_p chord_p mid 0
vchord_n chord_n mid 0

* 1 um / 2 um gates
.subckt probe_gate a b gate_n gate_p well
xn a gate_n b 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 pd=2.58 as=0.29 ps=2.58
xp a gate_p b well sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 pd=4.58 as=0.58 ps=4.58
.ends
xplain plain_a plain_b vdd 0 vdd probe_gate
xneg neg_a neg_b vdd neg vref probe_gate
xshift shift_a shift_b vdd gshare vref probe_gate

* chosen switches
xshare share_a share_b vdd gshare vref share_gate
xsharep sharep_a sharep_b vdd 0 vref share_gate
xvrefp vrefp_a gvref vrefp_b vref switch_p w={vref_p_w} nf={vref_p_nf}
xvssn vssn_a vdd vssn_b switch_n w={vss_n_w} nf={vss_n_nf}

* the same two from their own rail, for the chord resistance
xchordp chord_p gvref vref vref switch_p w={vref_p_w} nf={vref_p_nf}
xchordn chord_n vdd 0 switch_n w={vss_n_w} nf={vss_n_nf}

.control
dc vin 0 1 5m
let plain = 1m/abs(i(vplain_a))
let ideal = 1m/abs(i(vneg_a))
let shifted = 1m/abs(i(vshift_a))
let share = 1m/abs(i(vshare_a))
let share_plain = 1m/abs(i(vsharep_a))
let vref_switch = 1m/abs(i(vvrefp_a))
let vss_switch = 1m/abs(i(vvssn_a))
let vref_current = abs(i(vchord_p))
let vss_current = abs(i(vchord_n))
wrdata ron.txt plain ideal shifted share share_plain vref_switch vss_switch vref_current vss_current
.endc
.end

leakage of the off switches into a held plate
.include header.spice
.include sizes.spice
.include switches.spice

vdd vdd 0 {vdd}
vref vref 0 {vref}
voff_share off_share 0 {goff_share}
voff_vref off_vref 0 {goff_vref}

* held plate at 0 V, the other plate at vref
vlow_share low_share 0 0
vlow_vref low_vref 0 0
xlow_vref low_vref off_vref vref vref switch_p w={vref_p_w} nf={vref_p_nf}
xlow_share vref low_share 0 off_share vref share_gate

* held plate at vref, the other plate at 0 V
vhigh_share high_share 0 {vref}
vhigh_vss high_vss 0 {vref}
xhigh_vss high_vss 0 0 switch_n w={vss_n_w} nf={vss_n_nf}
xhigh_share 0 high_share 0 off_share vref share_gate

.control
op
let low_vref = abs(i(vlow_vref))
let low_share = abs(i(vlow_share))
let high_vss = abs(i(vhigh_vss))
let high_share = abs(i(vhigh_share))
echo "low_vref = $&low_vref"
echo "low_share = $&low_share"
echo "high_vss = $&high_vss"
echo "high_share = $&high_share"
.endc
.end

plate load of the switches, all off
.include header.spice
.include sizes.spice
.include switches.spice

.param vplate=0
vdd vdd 0 {vdd}
vref vref 0 {vref}
vp top_a 0 dc {vplate} ac 1
vq top_b 0 dc {vplate}

xvss top_a 0 0 switch_n w={vss_n_w} nf={vss_n_nf}
xvref top_a vref vref vref switch_p w={vref_p_w} nf={vref_p_nf}
xshare top_a top_b 0 vref vref share_gate

.control
foreach level 0 0.5 1
  alterparam vplate=$level
  reset
  ac lin 1 1meg 1meg
  let cload = -imag(i(vp))/(2*pi*1e6)
  let ccouple = imag(i(vq))/(2*pi*1e6)
  echo "cload_at_$level = $&cload"
  echo "ccouple_at_$level = $&ccouple"
end
.endc
.end

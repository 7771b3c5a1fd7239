cap_mim_m3_1 unit
.include header.spice
vunit unit 0 dc 0 ac 1
xunit unit 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
.control
ac lin 1 1meg 1meg
let cunit = -imag(i(vunit))/(2*pi*1e6)
print cunit
.endc
.end

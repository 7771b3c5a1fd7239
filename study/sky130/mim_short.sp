cap_mim_m3_1 unit, nominal and drawn short
.include header.spice
vunit unit 0 dc 0 ac 1
xunit unit 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
vabove above 0 dc 0 ac 1
xabove above 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=6.93
vshort short 0 dc 0 ac 1
xshort short 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=6.925
.control
ac lin 1 1meg 1meg
let cunit = -imag(i(vunit))/(2*pi*1e6)
let cabove = -imag(i(vabove))/(2*pi*1e6)
let cshort = -imag(i(vshort))/(2*pi*1e6)
let above_percent = 100*(cabove/cunit - 1)
let short_percent = 100*(cshort/cunit - 1)
print cunit
print cabove
print cshort
print above_percent
print short_percent
.endc
.end

switch study deck that prints its figure and then exits with code 3
.include header.spice
.include sizes.spice
.include switches.spice
v1 a 0 1
r1 a 0 1k
.control
op
echo "cunit = 1.0e-13"
quit 3
.endc
.end

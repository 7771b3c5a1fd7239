switch study deck that runs cleanly
.include header.spice
.include sizes.spice
.include switches.spice
v1 a 0 1
r1 a 0 1k
.control
op
echo "cunit = 1.0e-13"
.endc
.end

switch study deck with an error line after its figure, exit code 0
.include header.spice
.include sizes.spice
.include switches.spice
v1 a 0 1
r1 a 0 1k
.control
op
echo "cunit = 1.0e-13"
let missing = v(nothere)
.endc
.end

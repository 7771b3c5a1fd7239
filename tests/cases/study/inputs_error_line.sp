input timing deck with an error line after the figures, exit code 0
.include header.spice
.include case.spice
.include cell.spice
v1 a 0 1
x1 a stub
.control
op
echo "top_a_start = 0"
echo "out_start = -3.4e-03"
echo "top_a = 1.0"
echo "out = -3.4e-03"
let missing = v(nothere)
quit
.endc
.end

stress deck stand-in
Vdd vdd 0 1.8
Xdut a b boost vdd 0 stress_block
.control
echo "$&peak"
.endc
.end

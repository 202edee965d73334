* hr_fill supply current with both rails at their corner levels
VDD vdd 0 {vdd}
VSS vss 0 0
X1 vdd vss hr_fill
.control
op
let leak = abs(i(VDD)) * 1e9
echo "leak_na = $&leak"
.endc
.end

pad_esd capacitance at 0.3 V
vdd vdd 0 {vdd}
vp pad 0 dc 0.3 ac 1
xdut pad vdd 0 pad_esd
.control
ac lin 1 1e9 1e9
let c = imag(-i(vp))/(2*pi*1e9)*1e15
echo "pad_cap_ff = $&c"
op
let leak = -i(vp)*1e9
echo "pad_leak_na = $&leak"
.endc
.end

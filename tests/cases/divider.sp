Divider of two equal rppd resistors
VDD vdd 0 {vdd}
Xdut vdd mid 0 divider
.control
op
let v_mid = v(mid)
echo "v_mid = $&v_mid"
.endc
.end

Divider that asks for a vector it does not have
VDD vdd 0 {vdd}
Xdut vdd mid 0 divider
.control
op
let v_mid = v(nowhere)
echo "v_mid = $&v_mid"
.endc
.end

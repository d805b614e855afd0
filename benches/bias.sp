VGA unit current against its replica in the bias cell
* The unit sits as in the block: its inputs and its dummy tree's gate on VBV, its bit high, and its
* outputs on the summing load, which 29 more units of the same current load as well (two VGAs of
* 15 active units share it).
VDD vdd 0 {vdd}
VIB vib 0 {vdd}
IB vib ibias 50u

* bias cell, its supply current probed
VSB vdd vddb 0
Xbias ibias vbg vbv vddb 0 bias

* The replica's current cannot be probed inside an extracted cell, so a second operating point
* pulls VBV to 0 V through RF: the replica stops, and its PMOS mirror's current flows out through VF.
* This holds only while VBV comes from that mirror alone; tests/test_bias_bench.py holds the figure
* equal to the replica device's own current on the schematic.
RF vbv force 1e12
VF force 0 0

* unit, each output probed, and the summing load with the other 29 units as sources
Xunit vbv vbv vbv vdd 0 unitp unitn 0 vga_unit
VPP outp unitp 0
VPN outn unitn 0
FP outp 0 VPP 29
FN outn 0 VPN 29
Xload outp outn vdd 0 summing_load

.control
set num_threads=1

* operating point in the block
op
let unit_ua = 1e6 * (i(vpp) + i(vpn))
let supply_ua = 1e6 * i(vsb)
let vbv_v = v(vbv)
let out_v = (v(outp) + v(outn)) / 2
set unit_ua = "$&unit_ua"
set supply_ua = "$&supply_ua"
echo "vbv_v = $&vbv_v"
echo "out_v = $&out_v"
destroy all

* replica's current: the drop in the supply current with VBV at 0 V, plus what its mirror gives VF then
alter rf = 1e-3
op
let mirror_ua = 1e6 * i(vf)
let replica_ua = $supply_ua - 1e6 * i(vsb) + mirror_ua
let unit_ratio = $unit_ua / (2 * replica_ua)
echo "unit_ua = $unit_ua"
echo "replica_ua = $&replica_ua"
echo "unit_ratio = $&unit_ratio"
.endc
.end

VGA unit input device operating point
* The circuit and bias of the vga bench at code 15, with the drive off.
VDD vdd 0 {vdd}
VIB vib 0 {vdd}
IB vib ibias 50u
VCM cm 0 0.9
RSP cm inp 50
RSN cm inn 50
VHIGH high 0 {vdd}

Xbias ibias vbg vbv vdd 0 bias
Xdut inp inn high high high high vbv outp outn vdd 0 vga
Xload outp outn vdd 0 summing_load

.control
set num_threads=1
op
let gm_ms = 1e3 * @n.xdut.x1.xm1.nsg13_lv_nmos[gm]
let ids_ua = 1e6 * @n.xdut.x1.xm1.nsg13_lv_nmos[ids]
echo "gm_ms = $&gm_ms"
echo "ids_ua = $&ids_ua"
.endc
.end

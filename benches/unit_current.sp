VGA unit current bench
* Probes devices by name, so it runs on the schematic netlist only.
VDD vdd 0 {vdd}
VIB vib 0 {vdd}
IB vib ibias 50u
RSP inp 0 50
RSN inn 0 50
VHIGH high 0 {vdd}

Xdut inp inn outp outn vdd 0 ibias 0 0 0 0 0 high 0 0 high 0 0
+ high high high high 0 0 0 0 phase_shifter

.control
set num_threads=1
op
let unit_ua = 1e6 * (@n.xdut.xvga_i.x1.xm1.nsg13_lv_nmos[ids] + @n.xdut.xvga_i.x1.xm2.nsg13_lv_nmos[ids])
let replica_ua = 2e6 * @n.xdut.xbias.xm5.nsg13_lv_nmos[ids]
let off_unit_ua = 1e6 * (@n.xdut.xvga_i.x16.xm1.nsg13_lv_nmos[ids] + @n.xdut.xvga_i.x16.xm5.nsg13_lv_nmos[ids])
let dummy_unit_ua = 1e6 * (@n.xdut.xvga_q.x1.xm5.nsg13_lv_nmos[ids] + @n.xdut.xvga_q.x1.xm6.nsg13_lv_nmos[ids])
let tail_ma = 1e3 * @n.xdut.xdamp_i.xm3.nsg13_lv_nmos[ids]
let damp_cm = v(xdut.di_p)
let unit_ratio = unit_ua / replica_ua
let idd_ma = -1e3 * i(vdd)
echo "unit_ua = $&unit_ua"
echo "dummy_unit_ua = $&dummy_unit_ua"
echo "replica_ua = $&replica_ua"
echo "unit_ratio = $&unit_ratio"
echo "off_unit_ua = $&off_unit_ua"
echo "tail_ma = $&tail_ma"
echo "damp_cm = $&damp_cm"
echo "idd_ma = $&idd_ma"
.endc
.end

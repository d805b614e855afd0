VGA unit output admittance study
* VB comes from a copy of the bias cell's replica, fed with an ideal 75 uA in place of its PMOS mirror.
* Both inputs sit at VB, so the gates are at AC ground for a differential test.
* The outputs are held by ideal sources at the common mode that 15 units per branch set
* across the 149 ohm summing load, so the admittance read is the unit's own.
VDD vdd 0 {vdd}
IREF vdd vb 75u
XMC vb vdd nv 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMR nv vb 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1

* unit with its switch inputs, set in the control section
VB b 0 0
VBN bn 0 0
VOP outp 0 dc 0 ac 0.5
VON outn 0 dc 0 ac 0.5 180
Xdut vb vb vb b bn outp outn 0 vga_unit

.control
set num_threads=1

* read the supply for the logic high level
op
let high = v(vdd)
set high = "$&high"
destroy all

* find the output common mode with B high
alter vb dc = $high
alter vop dc = $high - 0.3
alter von dc = $high - 0.3
op
let unit_ua = -1e6 * (i(vop) + i(von))
let vcm = v(vdd) - 149 * 15 * unit_ua * 1e-6
set vcm = "$&vcm"
echo "unit_ua = $&unit_ua"
echo "vcm_v = $&vcm"
destroy all
alter vop dc = $vcm
alter von dc = $vcm

* admittance at 5 GHz with B high, then with B low
ac lin 1 5e9 5e9
let y = (i(von) - i(vop)) / 2
let g_b_high_us = 1e6 * real(y)
let c_b_high_ff = 1e15 * imag(y) / (2 * pi * 5e9)
echo "g_b_high_us = $&g_b_high_us"
echo "c_b_high_ff = $&c_b_high_ff"
set g_high = "$&g_b_high_us"
set c_high = "$&c_b_high_ff"
destroy all

alter vb dc = 0
alter vbn dc = $high
op
let unit_low_ua = -1e6 * (i(vop) + i(von))
echo "unit_b_low_ua = $&unit_low_ua"
destroy all
ac lin 1 5e9 5e9
let y = (i(von) - i(vop)) / 2
let g_b_low_us = 1e6 * real(y)
let c_b_low_ff = 1e15 * imag(y) / (2 * pi * 5e9)
echo "g_b_low_us = $&g_b_low_us"
echo "c_b_low_ff = $&c_b_low_ff"

* differences, B high less B low
let g_change_us = $g_high - g_b_low_us
let c_change_ff = $c_high - c_b_low_ff
echo "g_change_us = $&g_change_us"
echo "c_change_ff = $&c_change_ff"
.endc
.end

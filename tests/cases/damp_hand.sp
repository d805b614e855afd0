DAMP gain from the pair's gm and the output admittance at trim code 4
* The circuit of the damp bench at trim code 4 with the half-step leg off.
VDD vdd 0 {vdd}
VIB vib 0 {vdd}
IB vib ibias 50u

Xbias ibias vbg vbv vdd 0 bias

VSP sp 0 dc 0 ac 0.5
VSN sn 0 dc 0 ac 0.5 180
RSP sp inp 247.4
CSP sp inp 115.6f
RSN sn inn 247.4
CSN sn inn 115.6f

Xdut inp inn 0 0 vdd 0 vbg ibias outp outn vdd 0 damp
Xqsw outp outn 0 vdd swp swn vdd quadrant_switch
Xvga swp swn vdd vdd vdd vdd vbv vgap vgan vdd 0 vga
Xsum vgap vgan vdd 0 summing_load

* test current into OUT_P and out of OUT_N, off while the gain is read
IT outn outp dc 0 ac 0

* copies of R3, of the leg on at code 4 and of the next stage, across OUT_P's voltage
* Each copy hangs on a voltage source that follows OUT_P (and OUT_N or RT), so it loads
* nothing, and the source's current is the copy's own.
ER3 r3_out 0 outp 0 1
XR3C vdd r3_out 0 rppd w=1u l=7u m=4 b=0
ELEG leg_out 0 outp 0 1
ERT leg_return 0 xdut.rt 0 1
XMLC leg_out 0 leg_mid vdd sg13_lv_pmos w=11u l=0.13u ng=2 m=8
XRLC leg_mid leg_return 0 rppd w=0.5u l=9u m=8 b=0
ENP next_p 0 outp 0 1
ENN next_n 0 outn 0 1
Xqsw_copy next_p next_n 0 vdd copy_swp copy_swn vdd quadrant_switch
Xvga_copy copy_swp copy_swn vdd vdd vdd vdd vbv copy_vgap copy_vgan vdd 0 vga
Xsum_copy copy_vgap copy_vgan vdd 0 summing_load

.control
set num_threads=1

* operating point of the input pair
op
let gm_ms = 1e3 * @n.xdut.xm1.nsg13_lv_nmos[gm]
let gds_ms = 1e3 * @n.xdut.xm1.nsg13_lv_nmos[gds]
let ids_ua = 1e6 * @n.xdut.xm1.nsg13_lv_nmos[ids]
let gm_n_ms = 1e3 * @n.xdut.xm2.nsg13_lv_nmos[gm]
let out_v = v(outp)
let gate_v = v(xdut.gp)
let tail_v = v(xdut.tail)
let return_v = v(xdut.rt)
echo "gm_ms = $&gm_ms"
echo "gm_n_ms = $&gm_n_ms"
echo "gds_ms = $&gds_ms"
echo "ids_ua = $&ids_ua"
echo "out_v = $&out_v"
echo "gate_v = $&gate_v"
echo "tail_v = $&tail_v"
echo "return_v = $&return_v"

* gain and differential gate voltage at 5 GHz
ac lin 1 5e9 5e9
let output = v(outp) - v(outn)
let gate = v(xdut.gp) - v(xdut.gn)
let out_re = real(output)
let out_im = imag(output)
let gate_re = real(gate)
let gate_im = imag(gate)
echo "out_re = $&out_re"
echo "out_im = $&out_im"
echo "gate_re = $&gate_re"
echo "gate_im = $&gate_im"
destroy all

* admittance at the DAMP outputs with the source off
alter vsp ac = 0
alter vsn ac = 0
alter it ac = 1
ac lin 1 5e9 5e9
let admittance = 2 / (v(outp) - v(outn))
let load_re_ms = 1e3 * real(admittance)
let load_im_ms = 1e3 * imag(admittance)
echo "load_re_ms = $&load_re_ms"
echo "load_im_ms = $&load_im_ms"

* conductance of each copy, the current it draws from OUT_P over OUT_P
let r3_ms = 1e3 * real(-i(er3) / v(outp))
let leg_ms = 1e3 * real(-i(eleg) / v(outp))
let next_ms = 1e3 * real(-i(enp) / v(outp))
echo "r3_ms = $&r3_ms"
echo "leg_ms = $&leg_ms"
echo "next_ms = $&next_ms"
.endc
.end

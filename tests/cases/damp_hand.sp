DAMP gain by hand at trim code 4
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
.endc
.end

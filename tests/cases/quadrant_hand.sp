Quadrant switch on-resistance, node capacitance and VGA input impedance
* The channel sits at the DAMP cell's own output common mode, and the straight pair is on.
VDD vdd 0 {vdd}
VIB vib 0 {vdd}
IB vib ibias 50u
VHIGH high 0 {vdd}

Xbias ibias vbg vbv vdd 0 bias
RGP gp 0 450
RGN gn 0 450
Xdamp gp gn 0 0 high 0 vbg ibias dp dn vdd 0 damp
ECM cm 0 dp 0 1

* straight pair with 1 mV across M1
VIP inp cm 0
VIN inn cm 0
VOP outp cm 1m
VON outn cm 0
VSIGN sign 0 0
Xdut inp inn sign vdd outp outn vdd quadrant_switch

* VGA at full scale, driven at its inputs
VGP vp cm 0
VGN vn cm 0
Xvga vp vn vdd vdd vdd vdd vbv vga_p vga_n vdd 0 vga
Xsum vga_p vga_n vdd 0 summing_load

.control
set num_threads=1
op
let damp_cm = v(cm)
let ron = -1m / i(vop)
echo "damp_cm = $&damp_cm"
echo "ron = $&ron"

* capacitance at IN_P (sources of M1 and M3) and at OUT_P (drains of M1 and M4)
let c_in = @n.xdut.xm1.nsg13_lv_pmos[cgs] + @n.xdut.xm1.nsg13_lv_pmos[cgsol] + @n.xdut.xm1.nsg13_lv_pmos[cjs]
let c_in = c_in + @n.xdut.xm3.nsg13_lv_pmos[cgs] + @n.xdut.xm3.nsg13_lv_pmos[cgsol] + @n.xdut.xm3.nsg13_lv_pmos[cjs]
let c_out = @n.xdut.xm1.nsg13_lv_pmos[cgd] + @n.xdut.xm1.nsg13_lv_pmos[cgdol] + @n.xdut.xm1.nsg13_lv_pmos[cjd]
let c_out = c_out + @n.xdut.xm4.nsg13_lv_pmos[cgd] + @n.xdut.xm4.nsg13_lv_pmos[cgdol] + @n.xdut.xm4.nsg13_lv_pmos[cjd]
let c_in_ff = 1e15 * c_in
let c_out_ff = 1e15 * c_out
echo "c_in_ff = $&c_in_ff"
echo "c_out_ff = $&c_out_ff"

* VGA input impedance per side at 5 GHz
alter vgp ac = 0.5
alter vgn ac = 0.5
alter vgn acphase = 180
ac lin 1 5e9 5e9
let load = 0.5 / (-i(vgp))
let load_re = real(load)
let load_im = imag(load)
echo "load_re = $&load_re"
echo "load_im = $&load_im"
.endc
.end

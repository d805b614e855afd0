VGA gain and output impedance bench
* The input sits at 0.9 V, the DAMP output common mode, behind 50 ohm per side.
* The summing load carries this VGA alone, and the next stage is left off.
VDD vdd 0 {vdd}
VIB vib 0 {vdd}
IB vib ibias 50u

* VBV from the bias cell's VGA branch, drawn here device for device: the bias cell has no
* layout yet, and signoff judges a row on extracted cells only when every cell it runs is laid out
XMB1 ibias ibias 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=2
XMB2 pb ibias 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=2
XMB3 pb pb vdd vdd sg13_lv_pmos w=16u l=1u ng=2 m=2
XMB4 vbv pb vdd vdd sg13_lv_pmos w=16u l=1u ng=2 m=3
XMB9 vbv vdd nv 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMB5 nv vbv 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
VCM cm 0 0.9
VDP sp cm dc 0 ac 0.5
VDN cm sn dc 0 ac 0.5
RSP sp inp 50
RSN sn inn 50

* gain bits follow the supply, switched by their gain in the loop below
EG0 g0 0 vdd 0 0
EG1 g1 0 vdd 0 0
EG2 g2 0 vdd 0 0
EG3 g3 0 vdd 0 0

Xdut inp inn g0 g1 g2 g3 vbv outp outn vdd 0 vga
Xload outp outn vdd 0 summing_load

* test current into OUT_P and out of OUT_N, off while the gain is read
IT outn outp dc 0 ac 0

.control
set num_threads=1

* KLU solves the extracted VGA about ten times faster than the default solver. Gmin stepping
* under KLU can take over half an hour on the faulted VGA at -40 C, so the operating point goes
* from Newton straight to source stepping, and 1 Tohm from every node holds the dummy units'
* floating inner nodes. tests/test_vga_extracted.py holds these options' gains equal to the
* default solver's at full scale.
option klu
option gminsteps=-1 rshunt=1e12

* gain and impedance of every code at 5 GHz
* Each ac solves its own operating point, so no op runs ahead of it.
let code = 0
while code < 16
  foreach bit 0 1 2 3
    alter eg$bit gain = floor(code / 2^$bit) % 2
  end

  alter vdp ac = 0.5
  alter vdn ac = 0.5
  alter it ac = 0
  ac lin 1 5e9 5e9
  let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))
  let g_re = real(gain)
  let g_im = imag(gain)
  set g_re = "$&g_re"
  set g_im = "$&g_im"
  destroy all

  alter vdp ac = 0
  alter vdn ac = 0
  alter it ac = 1
  ac lin 1 5e9 5e9
  let z_re = real(v(outp) - v(outn))
  let z_im = imag(v(outp) - v(outn))
  echo "vga_code $&code $g_re $g_im $&z_re $&z_im"
  destroy all

  let code = code + 1
end
.endc
.end

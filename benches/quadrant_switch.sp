Quadrant switch state bench
* The source stands for the DAMP output. Its impedance per side, 192.7 ohm in parallel with
* 247.5 fF, is the DAMP cell's own output admittance at 5 GHz (typical, 25 C, trim code 4,
* half-step leg off, gates driven from the PPF's 450 ohm and 100 fF), read from a differential
* test current into its outputs with tests/cases/damp_output.sp on the trims of commit 4f28b27.
VDD vdd 0 {vdd}
VIB vib 0 {vdd}
IB vib ibias 50u

Xbias ibias vbg vbv vdd 0 bias

* DAMP output common mode from a half copy of the DAMP's DC path at trim code 4
* One pair device on half the tail, the load resistor, and the on trim leg with the rhigh
* that holds its return at VDD, give the DAMP's output common mode at every corner. The DAMP
* has no layout yet, and an instance of it would hold the extracted rows back until it has.
XMC1 cm vbg tail 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=6
XMC3 tail ibias 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=30
XRC3 vdd cm 0 rppd w=1u l=7u m=4 b=0
XMC2 cm 0 leg vdd sg13_lv_pmos w=11u l=0.13u ng=2 m=8
XRC2 leg ret 0 rppd w=0.5u l=9u m=8 b=0
XRC5 vdd ret 0 rhigh w=0.5u l=10u m=1 b=0
ECM cmb 0 cm 0 1

* differential source, 1 V open circuit
VSP sp cmb dc 0 ac 0.5
VSN sn cmb dc 0 ac 0.5 180
RSP sp inp 192.7
CSP sp inp 247.5f
RSN sn inn 192.7
CSN sn inn 247.5f

* sign gates follow the supply, switched by their gain in the loop below
ESIGN sign 0 vdd 0 0
ESIGNN sign_n 0 vdd 0 1

Xdut inp inn sign sign_n outp outn vdd quadrant_switch

* VGA at full scale on the summing load
Xvga outp outn vdd vdd vdd vdd vbv vga_p vga_n vdd 0 vga
Xsum vga_p vga_n vdd 0 summing_load

.control
set num_threads=1

* run both states at 4, 5 and 6 GHz, SIGN low straight and SIGN high crossed
* Each ac solves its own operating point, so no op runs ahead of it.
foreach sign 0 1
  alter esign gain = $sign
  alter esignn gain = 1 - $sign

  ac lin 3 4e9 6e9
  let output = v(outp) - v(outn)
  let input = v(inp) - v(inn)
  * print the output over the 1 V open circuit, and the input at the switch
  let point = 0
  while point < 3
    let ghz = real(frequency[point]) / 1e9
    let out_re = real(output[point])
    let out_im = imag(output[point])
    let in_re = real(input[point])
    let in_im = imag(input[point])
    echo "quadrant_state $sign $&ghz $&out_re $&out_im $&in_re $&in_im"
    let point = point + 1
  end
  destroy all
end
.endc
.end

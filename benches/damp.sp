DAMP gain and trim bench
* The source stands for the I outputs of the PPF. Its impedance per side, 247.4 ohm in parallel
* with 115.6 fF, is the schematic PPF's own at 5 GHz (typical, 25 C, code 4), read from a
* differential test current into I_P and I_N with the block input driven from 100 ohm through
* 8 pF per side and the Q outputs on the Q DAMP (tests/cases/ppf_output.sp). Over 4 to 6 GHz
* and the nine points the PPF moves between 225 and 275 ohm and 105 and 126 fF.
VDD vdd 0 {vdd}
VIB vib 0 {vdd}
IB vib ibias 50u

Xbias ibias vbg vbv vdd 0 bias

* differential source at 0 V, 1 V open circuit
VSP sp 0 dc 0 ac 0.5
VSN sn 0 dc 0 ac 0.5 180
RSP sp inp 247.4
CSP sp inp 115.6f
RSN sn inn 247.4
CSN sn inn 115.6f

* trim and half bits follow the supply, switched by their gain in the loop below
ETRIM0 trim0 0 vdd 0 0
ETRIM1 trim1 0 vdd 0 0
ETRIM2 trim2 0 vdd 0 0
EHALF half 0 vdd 0 0

Xdut inp inn trim0 trim1 trim2 half vbg ibias outp outn vdd 0 damp

* quadrant switch straight, then the VGA at full scale on the summing load
Xqsw outp outn 0 vdd swp swn vdd quadrant_switch
Xvga swp swn vdd vdd vdd vdd vbv vgap vgan vdd 0 vga
Xsum vgap vgan vdd 0 summing_load

.control
set num_threads=1

* KLU runs the bench on the extracted loads in 6 s against 22 s with the default solver, and
* tests/test_damp_bench.py holds its gains within 1e-4 of the default solver's.
option klu

* run every trim code with the half-step leg off and on, at 4, 5 and 6 GHz
* Each ac solves its own operating point, so no op runs ahead of it.
foreach half 0 1
  alter ehalf gain = $half
  let code = 0
  while code < 8
    foreach bit 0 1 2
      alter etrim$bit gain = floor(code / 2^$bit) % 2
    end

    ac lin 3 4e9 6e9
    let output = v(outp) - v(outn)
    let point = 0
    while point < 3
      let ghz = real(frequency[point]) / 1e9
      let out_re = real(output[point])
      let out_im = imag(output[point])
      echo "damp_gain $&code $half $&ghz $&out_re $&out_im"
      let point = point + 1
    end
    destroy all

    let code = code + 1
  end
end
.endc
.end

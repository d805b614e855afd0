DAMP output admittance at 5 GHz
* trim code 4 and the half-step leg off, as in the I branch at calibration
* The gates see the PPF's R1 and C1 per side, which set the Miller part of the output.
VDD vdd 0 {vdd}
VIB vib 0 {vdd}
IB vib ibias 50u
VHIGH high 0 {vdd}

Xbias ibias vbg vbv vdd 0 bias
RSP inp 0 450
CSP inp 0 100f
RSN inn 0 450
CSN inn 0 100f
Xdamp inp inn 0 0 high 0 vbg ibias outp outn vdd 0 damp

* test current into OUT_P and out of OUT_N
IT outn outp dc 0 ac 1

.control
set num_threads=1
op
let damp_cm = v(outp)
echo "damp_cm = $&damp_cm"

* resistance and capacitance per side
ac lin 3 4e9 6e9
let admittance = 2 / (v(outp) - v(outn))
let resistance = 1 / real(admittance)
let capacitance = imag(admittance) / (2 * pi * frequency)
let point = 0
while point < 3
  let ghz = real(frequency[point]) / 1e9
  let ohm = resistance[point]
  let ff = 1e15 * real(capacitance[point])
  echo "resistance_$&ghz = $&ohm"
  echo "capacitance_$&ghz = $&ff"
  let point = point + 1
end
.endc
.end

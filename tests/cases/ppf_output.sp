PPF output impedance at code 4
* The I outputs' differential impedance, with the block input driven as the benches drive it
* and the Q outputs on the Q DAMP, whose half-step leg is on as in the block.
VDD vdd 0 {vdd}
VIB vib 0 {vdd}
IB vib ibias 50u
VHIGH high 0 {vdd}

Xbias ibias vbg vbv vdd 0 bias

* block input, 100 ohm differential through 8 pF per side, off
RSP sp 0 50
CSP sp in_p 8p
RSN sn 0 50
CSN sn in_n 8p

Xppf in_p in_n 0 0 high i_p i_n q_p q_n vdd 0 ppf
Xdamp_q q_p q_n 0 0 0 high vbg ibias dq_p dq_n vdd 0 damp

* test current into I_P and out of I_N
IT i_n i_p dc 0 ac 1

.control
set num_threads=1
ac lin 3 4e9 6e9
let admittance = 2 / (v(i_p) - v(i_n))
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

Output impedance bench
* The input source is 100 ohm differential at 0 V with no drive, AC-coupled through 8 pF per side.
VDD vdd 0 {vdd}
VIB vib 0 {vdd}
IB vib ibias 50u
VSP sp 0 dc 0 ac 0
VSN sn 0 dc 0 ac 0
RSP sp sp1 50
RSN sn sn1 50
CCP sp1 inp 8p
CCN sn1 inn 8p

* control inputs, set in the loop below
VPPF0 ppf0 0 0
VPPF1 ppf1 0 0
VPPF2 ppf2 0 0
VTI0 ti0 0 0
VTI1 ti1 0 0
VTI2 ti2 0 0
VTQ0 tq0 0 0
VTQ1 tq1 0 0
VTQ2 tq2 0 0
VSI si 0 0
VSQ sq 0 0
VGI0 gi0 0 0
VGI1 gi1 0 0
VGI2 gi2 0 0
VGI3 gi3 0 0
VGQ0 gq0 0 0
VGQ1 gq1 0 0
VGQ2 gq2 0 0
VGQ3 gq3 0 0

Xdut inp inn outp outn vdd 0 ibias ppf0 ppf1 ppf2 ti0 ti1 ti2 tq0 tq1 tq2 si sq
+ gi0 gi1 gi2 gi3 gq0 gq1 gq2 gq3 phase_shifter

* test current into OUT_P and out of OUT_N
* The next-stage load is left off, because the figure is the block's own output impedance.
IT outn outp dc 0 ac 1

.control
set num_threads=1

* read the supply for the logic high level
op
let high = v(vdd)
set high = "$&high"
destroy all

* set the PPF and both trims to code 4
alter vppf2 dc = $high
alter vti2 dc = $high
alter vtq2 dc = $high

* codes, one column each: GAIN_I GAIN_Q, both signs low
setplot const
compose gain_i values 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 15 0
compose gain_q values 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 0 15

* print the impedance V(OUT_P) - V(OUT_N) of every code at 5 GHz
let state = 0
while state < length(const.gain_i)
  foreach bit 0 1 2 3
    alter vgi$bit dc = (floor(const.gain_i[state] / 2^$bit) % 2) * $high
    alter vgq$bit dc = (floor(const.gain_q[state] / 2^$bit) % 2) * $high
  end
  ac lin 1 5e9 5e9
  let code_i = const.gain_i[state]
  let code_q = const.gain_q[state]
  let z_re = real(v(outp) - v(outn))
  let z_im = imag(v(outp) - v(outn))
  echo "zout $&code_i $&code_q $&z_re $&z_im"
  destroy all
  let state = state + 1
end
.endc
.end

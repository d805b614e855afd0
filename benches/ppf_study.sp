PPF study bench
* The source is 100 ohm differential at 0 V, AC-coupled through 8 pF per side.
VDD vdd 0 {vdd}
VIB vib 0 {vdd}
IB vib ibias 50u
VSP sp 0 dc 0 ac 0.5
VSN sn 0 dc 0 ac 0.5 180
RSP sp sp1 50
RSN sn sn1 50
CCP sp1 inp 8p
CCN sn1 inn 8p

* control inputs, set in the loop below
VPPF0 ppf0 0 0
VPPF1 ppf1 0 0
VPPF2 ppf2 0 0
VTI2 ti2 0 0
VTQ2 tq2 0 0
VGAIN gain 0 0

Xdut inp inn outp outn vdd 0 ibias ppf0 ppf1 ppf2 0 0 ti2 0 0 tq2 0 0
+ gain gain gain gain gain gain gain gain phase_shifter

CLP outp 0 100f
CLN outn 0 100f

.control
set num_threads=1

* read the supply for the logic high level
op
let high = v(vdd)
set high = "$&high"
destroy all

* trims at code 4, both branches at full scale
alter vti2 dc = $high
alter vtq2 dc = $high
alter vgain dc = $high

* sweep each code, then take the point at 5 GHz
foreach code 0 1 2 3 4 5 6 7
  alter vppf0 dc = ($code % 2) * $high
  alter vppf1 dc = (floor($code / 2) % 2) * $high
  alter vppf2 dc = (floor($code / 4) % 2) * $high
  ac dec 360 1.5e9 20e9
  wrdata node_i$code v(xdut.i_p)-v(xdut.i_n)
  wrdata node_q$code v(xdut.q_p)-v(xdut.q_n)
  destroy all
  ac lin 1 5e9 5e9
  wrdata at5_i$code v(xdut.i_p)-v(xdut.i_n)
  wrdata at5_q$code v(xdut.q_p)-v(xdut.q_n)
  destroy all
end
.endc
.end

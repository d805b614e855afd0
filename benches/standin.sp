Block stand-in bench
* The source is 100 ohm differential at 0 V, AC-coupled through 8 pF per side, as in the
* constellation bench. benches/standin.py adds the models and the cells, schematic or stand-in.
VDD vdd 0 {vdd}
VIB vib 0 {vdd}
IB vib ibias 50u
VSP sp 0 dc 0 ac 0.5
VSN sn 0 dc 0 ac 0.5 180
RSP sp sp1 50
RSN sn sn1 50
CCP sp1 inp 8p
CCN sn1 inn 8p

* PPF code 4, both trims at code 4, both signs positive
VPPF0 ppf0 0 0
VPPF1 ppf1 0 0
VPPF2 ppf2 0 {vdd}
VTI0 ti0 0 0
VTI1 ti1 0 0
VTI2 ti2 0 {vdd}
VTQ0 tq0 0 0
VTQ1 tq1 0 0
VTQ2 tq2 0 {vdd}
VSI si 0 0
VSQ sq 0 0

* gain bits, switched by their gain in the loop below
EGI0 gi0 0 vdd 0 0
EGI1 gi1 0 vdd 0 0
EGI2 gi2 0 vdd 0 0
EGI3 gi3 0 vdd 0 0
EGQ0 gq0 0 vdd 0 0
EGQ1 gq1 0 vdd 0 0
EGQ2 gq2 0 vdd 0 0
EGQ3 gq3 0 vdd 0 0

Xdut inp inn outp outn vdd 0 ibias ppf0 ppf1 ppf2 ti0 ti1 ti2 tq0 tq1 tq2 si sq
+ gi0 gi1 gi2 gi3 gq0 gq1 gq2 gq3 phase_shifter

* next stage
CLP outp 0 100f
CLN outn 0 100f

.control
set num_threads=1
option klu

* states I only, Q only and both at full scale; each ac solves its own operating point
compose gain_i values 1 0 1
compose gain_q values 0 1 1
let state = 0
while state < 3
  foreach bit 0 1 2 3
    alter egi$bit gain = gain_i[state]
    alter egq$bit gain = gain_q[state]
  end
  ac lin 1 5e9 5e9
  let in = mag(v(inp) - v(inn))
  let ppf_i = mag(v(xdut.i_p) - v(xdut.i_n))
  let ppf_q = mag(v(xdut.q_p) - v(xdut.q_n))
  let gate_i = mag(v(xdut.xdamp_i.gp) - v(xdut.xdamp_i.gn))
  let gate_q = mag(v(xdut.xdamp_q.gp) - v(xdut.xdamp_q.gn))
  let damp_i = mag(v(xdut.di_p) - v(xdut.di_n))
  let damp_q = mag(v(xdut.dq_p) - v(xdut.dq_n))
  let switch_i = mag(v(xdut.si_p) - v(xdut.si_n))
  let switch_q = mag(v(xdut.sq_p) - v(xdut.sq_n))
  let out = mag(v(outp) - v(outn))
  echo "amplitude $&state in $&in"
  echo "amplitude $&state ppf_i $&ppf_i"
  echo "amplitude $&state ppf_q $&ppf_q"
  echo "amplitude $&state gate_i $&gate_i"
  echo "amplitude $&state gate_q $&gate_q"
  echo "amplitude $&state damp_i $&damp_i"
  echo "amplitude $&state damp_q $&damp_q"
  echo "amplitude $&state switch_i $&switch_i"
  echo "amplitude $&state switch_q $&switch_q"
  echo "amplitude $&state out $&out"
  destroy all
  let state = state + 1
end

* time three runs of the last state, each with its operating point
rusage time
foreach run 1 2 3
  ac lin 1 5e9 5e9
  rusage time
  destroy all
end
.endc
.end

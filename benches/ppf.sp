PPF centre bench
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

* next stage
CLP outp 0 100f
CLN outn 0 100f

.control
set num_threads=1

* read the supply for the logic high level
op
let high = v(vdd)
set high = "$&high"
destroy all

* set both trims to code 4
alter vti2 dc = $high
alter vtq2 dc = $high

* sweep each code with the I branch alone, then the Q branch alone
foreach code 0 1 2 3 4 5 6 7
  let bit0 = $code % 2
  let bit1 = floor($code / 2) % 2
  let bit2 = floor($code / 4) % 2
  alter vppf0 dc = bit0 * $high
  alter vppf1 dc = bit1 * $high
  alter vppf2 dc = bit2 * $high

  foreach gain gi0 gi1 gi2 gi3
    alter v$gain dc = $high
  end
  foreach gain gq0 gq1 gq2 gq3
    alter v$gain dc = 0
  end
  ac dec 360 1.5e9 20e9
  wrdata ppf_i$code v(outp)-v(outn)
  destroy all

  foreach gain gi0 gi1 gi2 gi3
    alter v$gain dc = 0
  end
  foreach gain gq0 gq1 gq2 gq3
    alter v$gain dc = $high
  end
  ac dec 360 1.5e9 20e9
  wrdata ppf_q$code v(outp)-v(outn)
  destroy all
end
.endc
.end

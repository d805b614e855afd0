DAMP trim study bench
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
VPPF2 ppf2 0 0
VTI0 ti0 0 0
VTI1 ti1 0 0
VTI2 ti2 0 0
VTQ0 tq0 0 0
VTQ1 tq1 0 0
VTQ2 tq2 0 0
VGI gi 0 0
VGQ gq 0 0

Xdut inp inn outp outn vdd 0 ibias 0 0 ppf2 ti0 ti1 ti2 tq0 tq1 tq2 0 0
+ gi gi gi gi gq gq gq gq phase_shifter

CLP outp 0 100f
CLN outn 0 100f

.control
set num_threads=1

* read the supply for the logic high level
op
let high = v(vdd)
set high = "$&high"
destroy all

* PPF code 4, the other branch's trim at code 4
alter vppf2 dc = $high
alter vti2 dc = $high
alter vtq2 dc = $high

* I branch alone, stepping TRIM_I
alter vgi dc = $high
foreach code 0 1 2 3 4 5 6 7
  foreach bit 0 1 2
    alter vti$bit dc = (floor($code / 2^$bit) % 2) * $high
  end
  ac lin 3 4e9 6e9
  wrdata trim_i$code v(outp)-v(outn)
  destroy all
end
alter vti0 dc = 0
alter vti1 dc = 0
alter vti2 dc = $high
alter vgi dc = 0

* Q branch alone, stepping TRIM_Q
alter vgq dc = $high
foreach code 0 1 2 3 4 5 6 7
  foreach bit 0 1 2
    alter vtq$bit dc = (floor($code / 2^$bit) % 2) * $high
  end
  ac lin 3 4e9 6e9
  wrdata trim_q$code v(outp)-v(outn)
  destroy all
end
.endc
.end

Supply current bench
* IBIAS comes from its own source, so it is not counted in VDD.
VDD vdd 0 {vdd}
VIB vib 0 {vdd}
IB vib ibias 50u
RSP inp 0 50
RSN inn 0 50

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

.control
set num_threads=1

* read the supply for the logic high level
op
let high = v(vdd)
set high = "$&high"
destroy all

* states, one column each: SIGN_I GAIN_I SIGN_Q GAIN_Q PPF
setplot const
compose sign_i values 0 0 0 1 0 1
compose gain_i values 0 15 0 15 5 8
compose sign_q values 0 0 0 1 1 0
compose gain_q values 0 0 15 15 10 7
compose ppf values 0 7 0 7 3 4

* run every state with both trims at 0, then at 7
foreach trim 0 7
  foreach bit 0 1 2
    alter vti$bit dc = (floor($trim / 2^$bit) % 2) * $high
    alter vtq$bit dc = (floor($trim / 2^$bit) % 2) * $high
  end
  foreach state 0 1 2 3 4 5
    alter vsi dc = const.sign_i[$state] * $high
    alter vsq dc = const.sign_q[$state] * $high
    foreach bit 0 1 2 3
      alter vgi$bit dc = (floor(const.gain_i[$state] / 2^$bit) % 2) * $high
      alter vgq$bit dc = (floor(const.gain_q[$state] / 2^$bit) % 2) * $high
    end
    foreach bit 0 1 2
      alter vppf$bit dc = (floor(const.ppf[$state] / 2^$bit) % 2) * $high
    end
    op
    let idd_ma = -i(vdd) * 1000
    echo "idd_ma = $&idd_ma"
    destroy all
  end
end
.endc
.end

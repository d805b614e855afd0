Constellation bench
* The source is 100 ohm differential at 0 V, AC-coupled through 8 pF per side.
* benches/constellation.py adds the models, the cells, the run table and the frequency.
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
let high = @vdd[dc]
set high = "$&high"

* run table: one column per control field, one entry per run
setplot const
* RUN TABLE

* run each entry at the one frequency; ac finds its own operating point
let run = 0
while run < length(const.sign_i)
  alter vsi dc = const.sign_i[run] * $high
  alter vsq dc = const.sign_q[run] * $high
  foreach bit 0 1 2 3
    alter vgi$bit dc = (floor(const.gain_i[run] / 2^$bit) % 2) * $high
    alter vgq$bit dc = (floor(const.gain_q[run] / 2^$bit) % 2) * $high
  end
  foreach bit 0 1 2
    alter vppf$bit dc = (floor(const.ppf[run] / 2^$bit) % 2) * $high
    alter vti$bit dc = (floor(const.trim_i[run] / 2^$bit) % 2) * $high
    alter vtq$bit dc = (floor(const.trim_q[run] / 2^$bit) % 2) * $high
  end
  ac lin 1 $freq $freq
  let out = v(outp) - v(outn)
  let out_re = real(out)
  let out_im = imag(out)
  echo "point $&run $&out_re $&out_im"
  destroy all
  let run = run + 1
end
.endc
.end

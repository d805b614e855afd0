PPF alone on both DAMPs, the second simulation of the stand-in's PPF stage
* Driven as in the block and in benches/standin.sp. Each DAMP output carries 150 fF, the
* load that the quadrant switch and the VGA gates put there, in place of those cells.
VDD vdd 0 {vdd}
VIB vib 0 {vdd}
IB vib ibias 50u
VSP sp 0 dc 0 ac 0.5
VSN sn 0 dc 0 ac 0.5 180
RSP sp sp1 50
RSN sn sn1 50
CCP sp1 inp 8p
CCN sn1 inn 8p

* PPF code 4, trims at code 4, the Q DAMP's half-step leg on as in the block
VHIGH high 0 {vdd}
Xppf inp inn 0 0 high i_p i_n q_p q_n vdd 0 ppf
Xbias ibias vbg vbv vdd 0 bias
Xdi i_p i_n 0 0 high 0 vbg ibias di_p di_n vdd 0 damp
Xdq q_p q_n 0 0 high vdd vbg ibias dq_p dq_n vdd 0 damp
CDIP di_p 0 150f
CDIN di_n 0 150f
CDQP dq_p 0 150f
CDQN dq_n 0 150f

.control
set num_threads=1
option klu
ac lin 1 5e9 5e9
let ppf_i = mag(v(i_p) - v(i_n))
let ppf_q = mag(v(q_p) - v(q_n))
echo "ppf_i = $&ppf_i"
echo "ppf_q = $&ppf_q"
.endc
.end

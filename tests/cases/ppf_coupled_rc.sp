Ideal RC polyphase filter, constant-phase connection, with 2 fF from IN_P to the I_P output

* differential drive, A1 and A3 grounded
VP in_p 0 dc 0 ac 0.5
VN in_n 0 dc 0 ac 0.5 180

* O_k takes R from A_k and C from A_(k-1)
R0 o0 in_p 450
C0 o0 0 100f
R1 o1 0 450
C1 o1 in_p 100f
R2 o2 in_n 450
C2 o2 0 100f
R3 o3 0 450
C3 o3 in_n 100f

* a coupling from IN_P to the I_P output, which turns I against Q
CX o0 in_p 2f

* equal output loads
CL0 o0 0 20f
CL1 o1 0 20f
CL2 o2 0 20f
CL3 o3 0 20f

.control
set num_threads=1
* ngspice 45 places floor(360 log10(20 / 1.5)) + 1 = 405 points evenly in log from 1.5 to 20 GHz inclusive.
ac dec 360 1.5g 20g
wrdata ppf_i.txt v(o0)-v(o2)
wrdata ppf_q.txt v(o1)-v(o3)
.endc

.end

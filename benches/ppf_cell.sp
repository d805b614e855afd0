PPF cell centre bench
* The source is 100 ohm differential at 0 V, AC-coupled through 8 pF per side.
* Set damp_load to 0 to take the DAMP inputs and their bias off the PPF outputs.
.param damp_load=1
VDD vdd 0 {vdd}
VSP sp 0 dc 0 ac 0.5
VSN sn 0 dc 0 ac 0.5 180
RSP sp sp1 50
RSN sn sn1 50
CCP sp1 inp 8p
CCN sn1 inn 8p

* tuning bits follow the supply, switched by their gain in the loop below
EPPF0 ppf0 0 vdd 0 0
EPPF1 ppf1 0 vdd 0 0
EPPF2 ppf2 0 vdd 0 0

Xdut inp inn ppf0 ppf1 ppf2 i_p i_n q_p q_n vdd 0 ppf

* The DAMP inputs and their bias are drawn here device for device: damp and bias have no
* layout yet, and signoff judges a row on extracted cells only when every cell it runs is laid out.
.if (damp_load == 1)
VIB vib 0 {vdd}
IB vib ibias 50u

* VBG and the tail mirror from the bias cell
XMB1 ibias ibias 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=2
XMB2 pb ibias 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=2
XMB3 pb pb vdd vdd sg13_lv_pmos w=16u l=1u ng=2 m=2
XMB6 vbg pb vdd vdd sg13_lv_pmos w=16u l=1u ng=2 m=5
XMB7 vbg vbg ns 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMB8 ns ibias 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=5

* I DAMP: coupling, gate bias, pair, tail and load
XCI1 gip i_p cap_cmim w=18u l=18u m=1
XCI2 gin i_n cap_cmim w=18u l=18u m=1
XRI1 vbg gip 0 rhigh w=0.5u l=10u m=1 b=0
XRI2 vbg gin 0 rhigh w=0.5u l=10u m=1 b=0
XMI1 di_n gip taili 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=6
XMI2 di_p gin taili 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=6
XMI3 taili ibias 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=60
XRI3 vdd di_p 0 rppd w=1u l=7u m=4 b=0
XRI4 vdd di_n 0 rppd w=1u l=7u m=4 b=0

* The trim legs set the DAMP gain, and with it the Miller capacitance at the PPF outputs, so
* they are drawn at trim code 4 with each gate tied where its inverter would hold it.
* The half-step leg is off in the I DAMP and on in the Q DAMP, as in the block.
XMTIHP di_p vdd yihp vdd sg13_lv_pmos w=11u l=0.13u ng=2 m=1
XRTIHP yihp rti 0 rppd w=0.5u l=9u m=1 b=0
XMTIHN di_n vdd yihn vdd sg13_lv_pmos w=11u l=0.13u ng=2 m=1
XRTIHN yihn rti 0 rppd w=0.5u l=9u m=1 b=0
XMTI0P di_p vdd yi0p vdd sg13_lv_pmos w=11u l=0.13u ng=2 m=2
XRTI0P yi0p rti 0 rppd w=0.5u l=9u m=2 b=0
XMTI0N di_n vdd yi0n vdd sg13_lv_pmos w=11u l=0.13u ng=2 m=2
XRTI0N yi0n rti 0 rppd w=0.5u l=9u m=2 b=0
XMTI1P di_p vdd yi1p vdd sg13_lv_pmos w=11u l=0.13u ng=2 m=4
XRTI1P yi1p rti 0 rppd w=0.5u l=9u m=4 b=0
XMTI1N di_n vdd yi1n vdd sg13_lv_pmos w=11u l=0.13u ng=2 m=4
XRTI1N yi1n rti 0 rppd w=0.5u l=9u m=4 b=0
XMTI2P di_p 0 yi2p vdd sg13_lv_pmos w=11u l=0.13u ng=2 m=8
XRTI2P yi2p rti 0 rppd w=0.5u l=9u m=8 b=0
XMTI2N di_n 0 yi2n vdd sg13_lv_pmos w=11u l=0.13u ng=2 m=8
XRTI2N yi2n rti 0 rppd w=0.5u l=9u m=8 b=0
XRI5 vdd rti 0 rhigh w=0.5u l=10u m=1 b=0
XRI6 vdd rti 0 rhigh w=0.5u l=10u m=1 b=0

* Q DAMP, the same with its half-step leg on
XCQ1 gqp q_p cap_cmim w=18u l=18u m=1
XCQ2 gqn q_n cap_cmim w=18u l=18u m=1
XRQ1 vbg gqp 0 rhigh w=0.5u l=10u m=1 b=0
XRQ2 vbg gqn 0 rhigh w=0.5u l=10u m=1 b=0
XMQ1 dq_n gqp tailq 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=6
XMQ2 dq_p gqn tailq 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=6
XMQ3 tailq ibias 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=60
XRQ3 vdd dq_p 0 rppd w=1u l=7u m=4 b=0
XRQ4 vdd dq_n 0 rppd w=1u l=7u m=4 b=0
XMTQHP dq_p 0 yqhp vdd sg13_lv_pmos w=11u l=0.13u ng=2 m=1
XRTQHP yqhp rtq 0 rppd w=0.5u l=9u m=1 b=0
XMTQHN dq_n 0 yqhn vdd sg13_lv_pmos w=11u l=0.13u ng=2 m=1
XRTQHN yqhn rtq 0 rppd w=0.5u l=9u m=1 b=0
XMTQ0P dq_p vdd yq0p vdd sg13_lv_pmos w=11u l=0.13u ng=2 m=2
XRTQ0P yq0p rtq 0 rppd w=0.5u l=9u m=2 b=0
XMTQ0N dq_n vdd yq0n vdd sg13_lv_pmos w=11u l=0.13u ng=2 m=2
XRTQ0N yq0n rtq 0 rppd w=0.5u l=9u m=2 b=0
XMTQ1P dq_p vdd yq1p vdd sg13_lv_pmos w=11u l=0.13u ng=2 m=4
XRTQ1P yq1p rtq 0 rppd w=0.5u l=9u m=4 b=0
XMTQ1N dq_n vdd yq1n vdd sg13_lv_pmos w=11u l=0.13u ng=2 m=4
XRTQ1N yq1n rtq 0 rppd w=0.5u l=9u m=4 b=0
XMTQ2P dq_p 0 yq2p vdd sg13_lv_pmos w=11u l=0.13u ng=2 m=8
XRTQ2P yq2p rtq 0 rppd w=0.5u l=9u m=8 b=0
XMTQ2N dq_n 0 yq2n vdd sg13_lv_pmos w=11u l=0.13u ng=2 m=8
XRTQ2N yq2n rtq 0 rppd w=0.5u l=9u m=8 b=0
XRQ5 vdd rtq 0 rhigh w=0.5u l=10u m=1 b=0
XRQ6 vdd rtq 0 rhigh w=0.5u l=10u m=1 b=0

* next stage, the quadrant switch and the 15 VGA input gates, about 150 fF per side
CDIP di_p 0 150f
CDIN di_n 0 150f
CDQP dq_p 0 150f
CDQN dq_n 0 150f
.endif

.control
set num_threads=1

* KLU solves the extracted PPF about nine times faster than the default solver (12 s against
* 110 s for one invocation at typical, 25 C) and gives the same centres to four decimals;
* tests/test_ppf_cell.py holds the two solvers' centres equal on the schematic
option klu

* sweep each code and write both differential outputs
foreach code 0 1 2 3 4 5 6 7
  foreach bit 0 1 2
    alter eppf$bit gain = floor($code / 2^$bit) % 2
  end
  ac dec 360 1.5e9 20e9
  wrdata ppf_cell_i$code v(i_p)-v(i_n)
  wrdata ppf_cell_q$code v(q_p)-v(q_n)
  destroy all
end
.endc
.end

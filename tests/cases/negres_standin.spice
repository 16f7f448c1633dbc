* STAND-INS FOR THE NR CELL FIXTURE
* The cell is -500 ohm from its gate to VSS at every frequency, so G_neg is 2 mS, and its drain draws VRD over 1 kohm.
* VRN and VRD sit on VDD through 1 ohm.
.param vdd=1.8 iref=100u

.subckt bias VDD VSS IREF VG1 VCAS ITAIL IBUF VRF VRN VRD
rvrn VDD VRN 1
rvrd VDD VRD 1
riref VDD IREF 1k
rvg1 VG1 VSS 1k
rvcas VCAS VSS 1k
ritail ITAIL VSS 1k
ribuf IBUF VSS 1k
rvrf VDD VRF 1
.ends

.subckt drivers VDD VSS BAND CODE1 CODE0 QEN BANDT BANDB CODE1T CODE0T QENB
rbandt BAND BANDT 1k
rbandb BAND BANDB 1k
rcode1 CODE1 CODE1T 1k
rcode0 CODE0 CODE0T 1k
rqen QEN QENB 1k
.ends

.subckt negres NOTCH VRD VSS ITAIL BANDB CODE1T CODE0T QENB
rnegative NOTCH VSS -500
rdrain VRD VSS 1k
rloads ITAIL VSS 1k
rloadb BANDB VSS 1k
rload1 CODE1T VSS 1k
rload0 CODE0T VSS 1k
rloadq QENB VSS 1k
.ends

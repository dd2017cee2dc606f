* -- srba_x1p.sp: SRBA_X1P beside its kit reference, every arc and energy ----
* Written by benches/generate.py (make benches); do not edit it by hand.

* ------------------------------------------------------------
* supplies, one for the cell and one for the reference
* ------------------------------------------------------------
vcell vpwr_cell 0 {vdd}
vkit  vpwr_kit  0 {vdd}

* ------------------------------------------------------------
* inputs: 8 steps of 5 ns, each changing one input
* ------------------------------------------------------------
* 50 ps ramps from 20% to 80% of vdd, 83.33 ps from rail to rail
va    a    0 pwl(
+ 0 0  50p 0  133.3333p {vdd}  5050p {vdd}  5133.3333p 0  15050p 0
+ 15133.3333p {vdd}  30050p {vdd}  30133.3333p 0)
vb    b    0 pwl(
+ 0 0  10050p 0  10133.3333p {vdd}  20050p {vdd}  20133.3333p 0  25050p 0
+ 25133.3333p {vdd}  35050p {vdd}  35133.3333p 0)

* ------------------------------------------------------------
* SRBA_X1P, 5 fF on each output
* ------------------------------------------------------------
*     A B VGND VNB VPB VPWR CP SN
xcell a b 0 0 vpwr_cell vpwr_cell cell_cp cell_sn SRBA_X1P
ccell_cp cell_cp 0 5f
ccell_sn cell_sn 0 5f

* ------------------------------------------------------------
* kit reference (sky130_fd_sc_hd__xor2_1, sky130_fd_sc_hd__or2_1), 5 fF on each output
* ------------------------------------------------------------
xkit_xor a b 0 0 vpwr_kit vpwr_kit kit_sn sky130_fd_sc_hd__xor2_1
xkit_or  a b 0 0 vpwr_kit vpwr_kit kit_cp sky130_fd_sc_hd__or2_1
ckit_cp kit_cp 0 5f
ckit_sn kit_sn 0 5f

.control
set num_threads=1
tran 20p 40000p
let half = v(vpwr_cell)[0] / 2

* delays, 50% to 50%, one measure an arc and circuit
meas tran cell_cp_a_0_rise trig v(a) val=$&half rise=1 td=0p targ v(cell_cp) val=$&half rise=1 td=0p > measures.txt
meas tran kit_cp_a_0_rise trig v(a) val=$&half rise=1 td=0p targ v(kit_cp) val=$&half rise=1 td=0p >> measures.txt
meas tran cell_sn_a_0_rise trig v(a) val=$&half rise=1 td=0p targ v(cell_sn) val=$&half rise=1 td=0p >> measures.txt
meas tran kit_sn_a_0_rise trig v(a) val=$&half rise=1 td=0p targ v(kit_sn) val=$&half rise=1 td=0p >> measures.txt
meas tran cell_cp_a_0_fall trig v(a) val=$&half fall=1 td=5000p targ v(cell_cp) val=$&half fall=1 td=5000p >> measures.txt
meas tran kit_cp_a_0_fall trig v(a) val=$&half fall=1 td=5000p targ v(kit_cp) val=$&half fall=1 td=5000p >> measures.txt
meas tran cell_sn_a_0_fall trig v(a) val=$&half fall=1 td=5000p targ v(cell_sn) val=$&half fall=1 td=5000p >> measures.txt
meas tran kit_sn_a_0_fall trig v(a) val=$&half fall=1 td=5000p targ v(kit_sn) val=$&half fall=1 td=5000p >> measures.txt
meas tran cell_cp_b_0_rise trig v(b) val=$&half rise=1 td=10000p targ v(cell_cp) val=$&half rise=1 td=10000p >> measures.txt
meas tran kit_cp_b_0_rise trig v(b) val=$&half rise=1 td=10000p targ v(kit_cp) val=$&half rise=1 td=10000p >> measures.txt
meas tran cell_sn_b_0_rise trig v(b) val=$&half rise=1 td=10000p targ v(cell_sn) val=$&half rise=1 td=10000p >> measures.txt
meas tran kit_sn_b_0_rise trig v(b) val=$&half rise=1 td=10000p targ v(kit_sn) val=$&half rise=1 td=10000p >> measures.txt
meas tran cell_sn_a_1_rise trig v(a) val=$&half rise=1 td=15000p targ v(cell_sn) val=$&half fall=1 td=15000p >> measures.txt
meas tran kit_sn_a_1_rise trig v(a) val=$&half rise=1 td=15000p targ v(kit_sn) val=$&half fall=1 td=15000p >> measures.txt
meas tran cell_sn_b_1_fall trig v(b) val=$&half fall=1 td=20000p targ v(cell_sn) val=$&half rise=1 td=20000p >> measures.txt
meas tran kit_sn_b_1_fall trig v(b) val=$&half fall=1 td=20000p targ v(kit_sn) val=$&half rise=1 td=20000p >> measures.txt
meas tran cell_sn_b_1_rise trig v(b) val=$&half rise=1 td=25000p targ v(cell_sn) val=$&half fall=1 td=25000p >> measures.txt
meas tran kit_sn_b_1_rise trig v(b) val=$&half rise=1 td=25000p targ v(kit_sn) val=$&half fall=1 td=25000p >> measures.txt
meas tran cell_sn_a_1_fall trig v(a) val=$&half fall=1 td=30000p targ v(cell_sn) val=$&half rise=1 td=30000p >> measures.txt
meas tran kit_sn_a_1_fall trig v(a) val=$&half fall=1 td=30000p targ v(kit_sn) val=$&half rise=1 td=30000p >> measures.txt
meas tran cell_cp_b_0_fall trig v(b) val=$&half fall=1 td=35000p targ v(cell_cp) val=$&half fall=1 td=35000p >> measures.txt
meas tran kit_cp_b_0_fall trig v(b) val=$&half fall=1 td=35000p targ v(kit_cp) val=$&half fall=1 td=35000p >> measures.txt
meas tran cell_sn_b_0_fall trig v(b) val=$&half fall=1 td=35000p targ v(cell_sn) val=$&half fall=1 td=35000p >> measures.txt
meas tran kit_sn_b_0_fall trig v(b) val=$&half fall=1 td=35000p targ v(kit_sn) val=$&half fall=1 td=35000p >> measures.txt

* supply energy over the whole sequence
let cell_power = -v(vpwr_cell) * i(vcell)
let kit_power = -v(vpwr_kit) * i(vkit)
meas tran cell_energy integ cell_power from=0 to=40000p >> measures.txt
meas tran kit_energy integ kit_power from=0 to=40000p >> measures.txt
.endc

.end

* -- fa_x1.sp: FA_X1 beside its kit reference, every arc and energy ----------
* Written by benches/generate.py (make benches); do not edit it by hand.

* ------------------------------------------------------------
* supplies, one for the cell and one for the reference
* ------------------------------------------------------------
vcell vpwr_cell 0 {vdd}
vkit  vpwr_kit  0 {vdd}

* ------------------------------------------------------------
* inputs: 24 steps of 5 ns, each changing one input
* ------------------------------------------------------------
* 50 ps ramps from 20% to 80% of vdd, 83.33 ps from rail to rail
va    a    0 pwl(
+ 0 0  50p 0  133.3333p {vdd}  5050p {vdd}  5133.3333p 0  15050p 0
+ 15133.3333p {vdd}  20050p {vdd}  20133.3333p 0  35050p 0  35133.3333p {vdd}  40050p {vdd}
+ 40133.3333p 0  50050p 0  50133.3333p {vdd}  95050p {vdd}  95133.3333p 0)
vb    b    0 pwl(
+ 0 0  10050p 0  10133.3333p {vdd}  25050p {vdd}  25133.3333p 0  45050p 0
+ 45133.3333p {vdd}  55050p {vdd}  55133.3333p 0  60050p 0  60133.3333p {vdd}  70050p {vdd}
+ 70133.3333p 0  85050p 0  85133.3333p {vdd}  110050p {vdd}  110133.3333p 0)
vcin  cin  0 pwl(
+ 0 0  30050p 0  30133.3333p {vdd}  65050p {vdd}  65133.3333p 0  75050p 0
+ 75133.3333p {vdd}  80050p {vdd}  80133.3333p 0  90050p 0  90133.3333p {vdd}  100050p {vdd}
+ 100133.3333p 0  105050p 0  105133.3333p {vdd}  115050p {vdd}  115133.3333p 0)

* ------------------------------------------------------------
* FA_X1, 5 fF on each output
* ------------------------------------------------------------
*     A B CIN VGND VNB VPB VPWR COUT SUM
xcell a b cin 0 0 vpwr_cell vpwr_cell cell_cout cell_sum FA_X1
ccell_cout cell_cout 0 5f
ccell_sum cell_sum 0 5f

* ------------------------------------------------------------
* kit reference (sky130_fd_sc_hd__fa_1), 5 fF on each output
* ------------------------------------------------------------
xkit_fa a b cin 0 0 vpwr_kit vpwr_kit kit_cout kit_sum sky130_fd_sc_hd__fa_1
ckit_cout kit_cout 0 5f
ckit_sum kit_sum 0 5f

.control
set num_threads=1
tran 20p 120000p
let half = v(vpwr_cell)[0] / 2

* delays, 50% to 50%, one measure an arc and circuit
meas tran cell_sum_a_00_rise trig v(a) val=$&half rise=1 td=0p targ v(cell_sum) val=$&half rise=1 td=0p > measures.txt
meas tran kit_sum_a_00_rise trig v(a) val=$&half rise=1 td=0p targ v(kit_sum) val=$&half rise=1 td=0p >> measures.txt
meas tran cell_sum_a_00_fall trig v(a) val=$&half fall=1 td=5000p targ v(cell_sum) val=$&half fall=1 td=5000p >> measures.txt
meas tran kit_sum_a_00_fall trig v(a) val=$&half fall=1 td=5000p targ v(kit_sum) val=$&half fall=1 td=5000p >> measures.txt
meas tran cell_sum_b_00_rise trig v(b) val=$&half rise=1 td=10000p targ v(cell_sum) val=$&half rise=1 td=10000p >> measures.txt
meas tran kit_sum_b_00_rise trig v(b) val=$&half rise=1 td=10000p targ v(kit_sum) val=$&half rise=1 td=10000p >> measures.txt
meas tran cell_cout_a_10_rise trig v(a) val=$&half rise=1 td=15000p targ v(cell_cout) val=$&half rise=1 td=15000p >> measures.txt
meas tran kit_cout_a_10_rise trig v(a) val=$&half rise=1 td=15000p targ v(kit_cout) val=$&half rise=1 td=15000p >> measures.txt
meas tran cell_sum_a_10_rise trig v(a) val=$&half rise=1 td=15000p targ v(cell_sum) val=$&half fall=1 td=15000p >> measures.txt
meas tran kit_sum_a_10_rise trig v(a) val=$&half rise=1 td=15000p targ v(kit_sum) val=$&half fall=1 td=15000p >> measures.txt
meas tran cell_cout_a_10_fall trig v(a) val=$&half fall=1 td=20000p targ v(cell_cout) val=$&half fall=1 td=20000p >> measures.txt
meas tran kit_cout_a_10_fall trig v(a) val=$&half fall=1 td=20000p targ v(kit_cout) val=$&half fall=1 td=20000p >> measures.txt
meas tran cell_sum_a_10_fall trig v(a) val=$&half fall=1 td=20000p targ v(cell_sum) val=$&half rise=1 td=20000p >> measures.txt
meas tran kit_sum_a_10_fall trig v(a) val=$&half fall=1 td=20000p targ v(kit_sum) val=$&half rise=1 td=20000p >> measures.txt
meas tran cell_sum_b_00_fall trig v(b) val=$&half fall=1 td=25000p targ v(cell_sum) val=$&half fall=1 td=25000p >> measures.txt
meas tran kit_sum_b_00_fall trig v(b) val=$&half fall=1 td=25000p targ v(kit_sum) val=$&half fall=1 td=25000p >> measures.txt
meas tran cell_sum_cin_00_rise trig v(cin) val=$&half rise=1 td=30000p targ v(cell_sum) val=$&half rise=1 td=30000p >> measures.txt
meas tran kit_sum_cin_00_rise trig v(cin) val=$&half rise=1 td=30000p targ v(kit_sum) val=$&half rise=1 td=30000p >> measures.txt
meas tran cell_cout_a_01_rise trig v(a) val=$&half rise=1 td=35000p targ v(cell_cout) val=$&half rise=1 td=35000p >> measures.txt
meas tran kit_cout_a_01_rise trig v(a) val=$&half rise=1 td=35000p targ v(kit_cout) val=$&half rise=1 td=35000p >> measures.txt
meas tran cell_sum_a_01_rise trig v(a) val=$&half rise=1 td=35000p targ v(cell_sum) val=$&half fall=1 td=35000p >> measures.txt
meas tran kit_sum_a_01_rise trig v(a) val=$&half rise=1 td=35000p targ v(kit_sum) val=$&half fall=1 td=35000p >> measures.txt
meas tran cell_cout_a_01_fall trig v(a) val=$&half fall=1 td=40000p targ v(cell_cout) val=$&half fall=1 td=40000p >> measures.txt
meas tran kit_cout_a_01_fall trig v(a) val=$&half fall=1 td=40000p targ v(kit_cout) val=$&half fall=1 td=40000p >> measures.txt
meas tran cell_sum_a_01_fall trig v(a) val=$&half fall=1 td=40000p targ v(cell_sum) val=$&half rise=1 td=40000p >> measures.txt
meas tran kit_sum_a_01_fall trig v(a) val=$&half fall=1 td=40000p targ v(kit_sum) val=$&half rise=1 td=40000p >> measures.txt
meas tran cell_cout_b_01_rise trig v(b) val=$&half rise=1 td=45000p targ v(cell_cout) val=$&half rise=1 td=45000p >> measures.txt
meas tran kit_cout_b_01_rise trig v(b) val=$&half rise=1 td=45000p targ v(kit_cout) val=$&half rise=1 td=45000p >> measures.txt
meas tran cell_sum_b_01_rise trig v(b) val=$&half rise=1 td=45000p targ v(cell_sum) val=$&half fall=1 td=45000p >> measures.txt
meas tran kit_sum_b_01_rise trig v(b) val=$&half rise=1 td=45000p targ v(kit_sum) val=$&half fall=1 td=45000p >> measures.txt
meas tran cell_sum_a_11_rise trig v(a) val=$&half rise=1 td=50000p targ v(cell_sum) val=$&half rise=1 td=50000p >> measures.txt
meas tran kit_sum_a_11_rise trig v(a) val=$&half rise=1 td=50000p targ v(kit_sum) val=$&half rise=1 td=50000p >> measures.txt
meas tran cell_sum_b_11_fall trig v(b) val=$&half fall=1 td=55000p targ v(cell_sum) val=$&half fall=1 td=55000p >> measures.txt
meas tran kit_sum_b_11_fall trig v(b) val=$&half fall=1 td=55000p targ v(kit_sum) val=$&half fall=1 td=55000p >> measures.txt
meas tran cell_sum_b_11_rise trig v(b) val=$&half rise=1 td=60000p targ v(cell_sum) val=$&half rise=1 td=60000p >> measures.txt
meas tran kit_sum_b_11_rise trig v(b) val=$&half rise=1 td=60000p targ v(kit_sum) val=$&half rise=1 td=60000p >> measures.txt
meas tran cell_sum_cin_11_fall trig v(cin) val=$&half fall=1 td=65000p targ v(cell_sum) val=$&half fall=1 td=65000p >> measures.txt
meas tran kit_sum_cin_11_fall trig v(cin) val=$&half fall=1 td=65000p targ v(kit_sum) val=$&half fall=1 td=65000p >> measures.txt
meas tran cell_cout_b_10_fall trig v(b) val=$&half fall=1 td=70000p targ v(cell_cout) val=$&half fall=1 td=70000p >> measures.txt
meas tran kit_cout_b_10_fall trig v(b) val=$&half fall=1 td=70000p targ v(kit_cout) val=$&half fall=1 td=70000p >> measures.txt
meas tran cell_sum_b_10_fall trig v(b) val=$&half fall=1 td=70000p targ v(cell_sum) val=$&half rise=1 td=70000p >> measures.txt
meas tran kit_sum_b_10_fall trig v(b) val=$&half fall=1 td=70000p targ v(kit_sum) val=$&half rise=1 td=70000p >> measures.txt
meas tran cell_cout_cin_10_rise trig v(cin) val=$&half rise=1 td=75000p targ v(cell_cout) val=$&half rise=1 td=75000p >> measures.txt
meas tran kit_cout_cin_10_rise trig v(cin) val=$&half rise=1 td=75000p targ v(kit_cout) val=$&half rise=1 td=75000p >> measures.txt
meas tran cell_sum_cin_10_rise trig v(cin) val=$&half rise=1 td=75000p targ v(cell_sum) val=$&half fall=1 td=75000p >> measures.txt
meas tran kit_sum_cin_10_rise trig v(cin) val=$&half rise=1 td=75000p targ v(kit_sum) val=$&half fall=1 td=75000p >> measures.txt
meas tran cell_cout_cin_10_fall trig v(cin) val=$&half fall=1 td=80000p targ v(cell_cout) val=$&half fall=1 td=80000p >> measures.txt
meas tran kit_cout_cin_10_fall trig v(cin) val=$&half fall=1 td=80000p targ v(kit_cout) val=$&half fall=1 td=80000p >> measures.txt
meas tran cell_sum_cin_10_fall trig v(cin) val=$&half fall=1 td=80000p targ v(cell_sum) val=$&half rise=1 td=80000p >> measures.txt
meas tran kit_sum_cin_10_fall trig v(cin) val=$&half fall=1 td=80000p targ v(kit_sum) val=$&half rise=1 td=80000p >> measures.txt
meas tran cell_cout_b_10_rise trig v(b) val=$&half rise=1 td=85000p targ v(cell_cout) val=$&half rise=1 td=85000p >> measures.txt
meas tran kit_cout_b_10_rise trig v(b) val=$&half rise=1 td=85000p targ v(kit_cout) val=$&half rise=1 td=85000p >> measures.txt
meas tran cell_sum_b_10_rise trig v(b) val=$&half rise=1 td=85000p targ v(cell_sum) val=$&half fall=1 td=85000p >> measures.txt
meas tran kit_sum_b_10_rise trig v(b) val=$&half rise=1 td=85000p targ v(kit_sum) val=$&half fall=1 td=85000p >> measures.txt
meas tran cell_sum_cin_11_rise trig v(cin) val=$&half rise=1 td=90000p targ v(cell_sum) val=$&half rise=1 td=90000p >> measures.txt
meas tran kit_sum_cin_11_rise trig v(cin) val=$&half rise=1 td=90000p targ v(kit_sum) val=$&half rise=1 td=90000p >> measures.txt
meas tran cell_sum_a_11_fall trig v(a) val=$&half fall=1 td=95000p targ v(cell_sum) val=$&half fall=1 td=95000p >> measures.txt
meas tran kit_sum_a_11_fall trig v(a) val=$&half fall=1 td=95000p targ v(kit_sum) val=$&half fall=1 td=95000p >> measures.txt
meas tran cell_cout_cin_01_fall trig v(cin) val=$&half fall=1 td=100000p targ v(cell_cout) val=$&half fall=1 td=100000p >> measures.txt
meas tran kit_cout_cin_01_fall trig v(cin) val=$&half fall=1 td=100000p targ v(kit_cout) val=$&half fall=1 td=100000p >> measures.txt
meas tran cell_sum_cin_01_fall trig v(cin) val=$&half fall=1 td=100000p targ v(cell_sum) val=$&half rise=1 td=100000p >> measures.txt
meas tran kit_sum_cin_01_fall trig v(cin) val=$&half fall=1 td=100000p targ v(kit_sum) val=$&half rise=1 td=100000p >> measures.txt
meas tran cell_cout_cin_01_rise trig v(cin) val=$&half rise=1 td=105000p targ v(cell_cout) val=$&half rise=1 td=105000p >> measures.txt
meas tran kit_cout_cin_01_rise trig v(cin) val=$&half rise=1 td=105000p targ v(kit_cout) val=$&half rise=1 td=105000p >> measures.txt
meas tran cell_sum_cin_01_rise trig v(cin) val=$&half rise=1 td=105000p targ v(cell_sum) val=$&half fall=1 td=105000p >> measures.txt
meas tran kit_sum_cin_01_rise trig v(cin) val=$&half rise=1 td=105000p targ v(kit_sum) val=$&half fall=1 td=105000p >> measures.txt
meas tran cell_cout_b_01_fall trig v(b) val=$&half fall=1 td=110000p targ v(cell_cout) val=$&half fall=1 td=110000p >> measures.txt
meas tran kit_cout_b_01_fall trig v(b) val=$&half fall=1 td=110000p targ v(kit_cout) val=$&half fall=1 td=110000p >> measures.txt
meas tran cell_sum_b_01_fall trig v(b) val=$&half fall=1 td=110000p targ v(cell_sum) val=$&half rise=1 td=110000p >> measures.txt
meas tran kit_sum_b_01_fall trig v(b) val=$&half fall=1 td=110000p targ v(kit_sum) val=$&half rise=1 td=110000p >> measures.txt
meas tran cell_sum_cin_00_fall trig v(cin) val=$&half fall=1 td=115000p targ v(cell_sum) val=$&half fall=1 td=115000p >> measures.txt
meas tran kit_sum_cin_00_fall trig v(cin) val=$&half fall=1 td=115000p targ v(kit_sum) val=$&half fall=1 td=115000p >> measures.txt

* supply energy over the whole sequence
let cell_power = -v(vpwr_cell) * i(vcell)
let kit_power = -v(vpwr_kit) * i(vkit)
meas tran cell_energy integ cell_power from=0 to=120000p >> measures.txt
meas tran kit_energy integ kit_power from=0 to=120000p >> measures.txt
.endc

.end

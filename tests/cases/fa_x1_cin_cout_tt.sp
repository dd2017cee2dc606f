* -- fa_x1_cin_cout_tt.sp: FA_X1 CIN->COUT rise_power at tt, second simulation --
* COUT rising with CIN at 0.01 ns and no load, side states (A B) 01 and 10.

* The test writes a copy with $PDK_ROOT replaced, because ngspice does not
* expand environment variables in .lib.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../extracted/FA_X1.spice
.temp 25
.option method=gear

* ------------------------------------------------------------
* supplies, side level and CIN ramps
* ------------------------------------------------------------
* One supply per instance, so that each integral holds one side state. The
* side inputs are held by their own source, as the ramps are, and draw
* nothing from the supplies.
vdd01 vpwr_01 0 1.8
vdd10 vpwr_10 0 1.8
vhi   hi      0 1.8

* 20% to 80% in 0.01 ns, so 0 to 100% in 16.6667 ps, from the operating point
vc01  cin_01  0 pwl(0 0 16.6667p 1.8)
vc10  cin_10  0 pwl(0 0 16.6667p 1.8)

* ------------------------------------------------------------
* COUT rise, one unloaded FA_X1 per side state (A B)
* ------------------------------------------------------------
*     A  B  CIN    VGND VNB VPB     VPWR    COUT    SUM
x01   0  hi cin_01 0    0   vpwr_01 vpwr_01 cout_01 sum_01 FA_X1
x10   hi 0  cin_10 0    0   vpwr_10 vpwr_10 cout_10 sum_10 FA_X1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p 2n 0 1p

* supply currents, then every net of both instances
wrdata cin_cout.txt i(vdd01) i(vdd10) v(hi)
+ v(cin_01) v(cout_01) v(sum_01) v(vpwr_01)
+ v(x01.cb) v(x01.sb) v(x01.n1) v(x01.n2) v(x01.n3) v(x01.n4) v(x01.n5)
+ v(x01.p1) v(x01.p2) v(x01.p3) v(x01.p4) v(x01.p5)
+ v(cin_10) v(cout_10) v(sum_10) v(vpwr_10)
+ v(x10.cb) v(x10.sb) v(x10.n1) v(x10.n2) v(x10.n3) v(x10.n4) v(x10.n5)
+ v(x10.p1) v(x10.p2) v(x10.p3) v(x10.p4) v(x10.p5)
.endc

.end

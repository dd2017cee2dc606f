* -- fa_x1_cin_sum_tt.sp: FA_X1 CIN->SUM cell_rise at tt, second simulation ---
* SUM rising with CIN at 1.5 ns and 23.0561 fF, both side states (A B) 00, 11.

* The test writes a copy with $PDK_ROOT replaced, because ngspice does not
* expand environment variables in .lib.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../extracted/FA_X1.spice
.temp 25
.option method=gear

* ------------------------------------------------------------
* supply, side level and CIN ramps
* ------------------------------------------------------------
* 20% to 80% in 1.5 ns, so 0 to 100% in 2.5 ns, from the operating point
vdd  vpwr   0 1.8
vhi  hi     0 1.8
vc00 cin_00 0 pwl(0 0 2.5n 1.8)
vc11 cin_11 0 pwl(0 0 2.5n 1.8)

* ------------------------------------------------------------
* positive unate SUM rise, one FA_X1 per side state (A B)
* ------------------------------------------------------------
*     A  B  CIN    VGND VNB VPB  VPWR COUT    SUM
x00   0  0  cin_00 0    0   vpwr vpwr cout_00 sum_00 FA_X1
x11   hi hi cin_11 0    0   vpwr vpwr cout_11 sum_11 FA_X1

* table load on both outputs
cs00  sum_00  0 23.0561f
cc00  cout_00 0 23.0561f
cs11  sum_11  0 23.0561f
cc11  cout_11 0 23.0561f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p 4n 0 1p
wrdata cin_sum.txt v(cin_00) v(sum_00) v(cin_11) v(sum_11)
.endc

.end

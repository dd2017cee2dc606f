* -- fa_x1_b_sum_tt.sp: FA_X1 B to SUM delays at tt, second simulation -----
* The test writes a copy with $PDK_ROOT replaced, because ngspice does not
* expand environment variables in .lib.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/FA_X1/FA_X1.spice
.temp 25

* ------------------------------------------------------------
* supply and B ramps, 0 to 100% in 0.1 ns
* ------------------------------------------------------------
vdd    vpwr   0 1.8
vbrise b_rise 0 pwl(0 0   0.1n 0   0.2n 1.8)
vbfall b_fall 0 pwl(0 1.8 0.1n 1.8 0.2n 0)

* ------------------------------------------------------------
* slowest SUM rise at 5 fF, one FA_X1 per side state (A CIN)
* ------------------------------------------------------------
*      A    B      CIN  VGND VNB VPB  VPWR COUT    SUM
x00    0    b_rise 0    0    0   vpwr vpwr cout_00 sum_00 FA_X1
x11    vpwr b_rise vpwr 0    0   vpwr vpwr cout_11 sum_11 FA_X1
x01    0    b_fall vpwr 0    0   vpwr vpwr cout_01 sum_01 FA_X1
x10    vpwr b_fall 0    0    0   vpwr vpwr cout_10 sum_10 FA_X1

c00    sum_00 0 5f
c11    sum_11 0 5f
c01    sum_01 0 5f
c10    sum_10 0 5f

* ------------------------------------------------------------
* B->SUM positive unate at 0.5 fF, SUM follows B
* ------------------------------------------------------------
*      A    B      CIN  VGND VNB VPB  VPWR COUT     SUM
xr00   0    b_rise 0    0    0   vpwr vpwr cout_r00 sum_r00 FA_X1
xr11   vpwr b_rise vpwr 0    0   vpwr vpwr cout_r11 sum_r11 FA_X1
xf00   0    b_fall 0    0    0   vpwr vpwr cout_f00 sum_f00 FA_X1
xf11   vpwr b_fall vpwr 0    0   vpwr vpwr cout_f11 sum_f11 FA_X1

cr00   sum_r00 0 0.5f
cr11   sum_r11 0 0.5f
cf00   sum_f00 0 0.5f
cf11   sum_f11 0 0.5f

.control
set num_threads=1
tran 1p 1.5n

* slowest SUM rise
meas tran delay_00 trig v(b_rise) val=0.9 rise=1 targ v(sum_00) val=0.9 rise=1
meas tran delay_11 trig v(b_rise) val=0.9 rise=1 targ v(sum_11) val=0.9 rise=1
meas tran delay_01 trig v(b_fall) val=0.9 fall=1 targ v(sum_01) val=0.9 rise=1
meas tran delay_10 trig v(b_fall) val=0.9 fall=1 targ v(sum_10) val=0.9 rise=1

meas tran start_00 find v(sum_00) at=0.05n
meas tran start_11 find v(sum_11) at=0.05n
meas tran start_01 find v(sum_01) at=0.05n
meas tran start_10 find v(sum_10) at=0.05n

meas tran end_00 find v(sum_00) at=1.4n
meas tran end_11 find v(sum_11) at=1.4n
meas tran end_01 find v(sum_01) at=1.4n
meas tran end_10 find v(sum_10) at=1.4n

echo "ARC 00 rise $&delay_00 $&start_00 $&end_00"
echo "ARC 11 rise $&delay_11 $&start_11 $&end_11"
echo "ARC 01 fall $&delay_01 $&start_01 $&end_01"
echo "ARC 10 fall $&delay_10 $&start_10 $&end_10"

* positive unate
meas tran delay_r00 trig v(b_rise) val=0.9 rise=1 targ v(sum_r00) val=0.9 rise=1
meas tran delay_r11 trig v(b_rise) val=0.9 rise=1 targ v(sum_r11) val=0.9 rise=1
meas tran delay_f00 trig v(b_fall) val=0.9 fall=1 targ v(sum_f00) val=0.9 fall=1
meas tran delay_f11 trig v(b_fall) val=0.9 fall=1 targ v(sum_f11) val=0.9 fall=1

meas tran start_r00 find v(sum_r00) at=0.05n
meas tran start_r11 find v(sum_r11) at=0.05n
meas tran start_f00 find v(sum_f00) at=0.05n
meas tran start_f11 find v(sum_f11) at=0.05n

meas tran end_r00 find v(sum_r00) at=1.4n
meas tran end_r11 find v(sum_r11) at=1.4n
meas tran end_f00 find v(sum_f00) at=1.4n
meas tran end_f11 find v(sum_f11) at=1.4n

echo "POS 00 rise $&delay_r00 $&start_r00 $&end_r00"
echo "POS 11 rise $&delay_r11 $&start_r11 $&end_r11"
echo "POS 00 fall $&delay_f00 $&start_f00 $&end_f00"
echo "POS 11 fall $&delay_f11 $&start_f11 $&end_f11"
.endc

.end

* -- srba_x1p_b_tt.sp: SRBA_X1P B to SN and CP at tt, second simulation -----
* The test writes a copy with $PDK_ROOT replaced, because ngspice does not
* expand environment variables in .lib.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/SRBA_X1P/SRBA_X1P.spice
.temp 25

* ------------------------------------------------------------
* supply, A held, B ramp 0 to 100% in 16.667 ps (0.01 ns 20-80%)
* ------------------------------------------------------------
vdd   vpwr 0 1.8
va    a    0 dc 0
vb    b    0 pwl(0 0   50p 0   66.667p 1.8)

* ------------------------------------------------------------
* SRBA_X1P, both outputs at 0.5 fF
* ------------------------------------------------------------
*     A B VGND VNB VPB  VPWR CP SN
xdut  a b 0    0   vpwr vpwr cp sn SRBA_X1P

ccp   cp 0 0.5f
csn   sn 0 0.5f

.control
set num_threads=1

* A run's meas results live in that run's own plot, so each run echoes them
* before the next tran. Every tran starts from its own operating point.

* A low, B rise
tran 1p 1n
meas tran sn_0r       trig v(b) val=0.9 rise=1 targ v(sn) val=0.9 rise=1
meas tran cp_0r       trig v(b) val=0.9 rise=1 targ v(cp) val=0.9 rise=1
meas tran sn_start_0r find v(sn) at=40p
meas tran cp_start_0r find v(cp) at=40p
meas tran sn_end_0r   find v(sn) at=0.9n
meas tran cp_end_0r   find v(cp) at=0.9n
echo "ARC 0 rise SN $&sn_0r $&sn_start_0r $&sn_end_0r"
echo "ARC 0 rise CP $&cp_0r $&cp_start_0r $&cp_end_0r"

* A low, B fall
alter @vb[pwl] = [ 0 1.8 50p 1.8 66.667p 0 ]
tran 1p 1n
meas tran sn_0f       trig v(b) val=0.9 fall=1 targ v(sn) val=0.9 fall=1
meas tran cp_0f       trig v(b) val=0.9 fall=1 targ v(cp) val=0.9 fall=1
meas tran sn_start_0f find v(sn) at=40p
meas tran cp_start_0f find v(cp) at=40p
meas tran sn_end_0f   find v(sn) at=0.9n
meas tran cp_end_0f   find v(cp) at=0.9n
echo "ARC 0 fall SN $&sn_0f $&sn_start_0f $&sn_end_0f"
echo "ARC 0 fall CP $&cp_0f $&cp_start_0f $&cp_end_0f"

* A high, B rise, CP held high
alter va dc = 1.8
alter @vb[pwl] = [ 0 0 50p 0 66.667p 1.8 ]
tran 1p 1n
meas tran sn_1r       trig v(b) val=0.9 rise=1 targ v(sn) val=0.9 fall=1
meas tran sn_start_1r find v(sn) at=40p
meas tran sn_end_1r   find v(sn) at=0.9n
meas tran cp_min_1r   min  v(cp)
meas tran cp_max_1r   max  v(cp)
echo "ARC 1 rise SN $&sn_1r $&sn_start_1r $&sn_end_1r"
echo "HOLD 1 rise CP $&cp_min_1r $&cp_max_1r"

* A high, B fall, CP held high
alter @vb[pwl] = [ 0 1.8 50p 1.8 66.667p 0 ]
tran 1p 1n
meas tran sn_1f       trig v(b) val=0.9 fall=1 targ v(sn) val=0.9 rise=1
meas tran sn_start_1f find v(sn) at=40p
meas tran sn_end_1f   find v(sn) at=0.9n
meas tran cp_min_1f   min  v(cp)
meas tran cp_max_1f   max  v(cp)
echo "ARC 1 fall SN $&sn_1f $&sn_start_1f $&sn_end_1f"
echo "HOLD 1 fall CP $&cp_min_1f $&cp_max_1f"
.endc

.end

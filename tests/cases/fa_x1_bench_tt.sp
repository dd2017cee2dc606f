* -- fa_x1_bench_tt.sp: FA_X1 and fa_1 bench arcs at tt, second simulation ---
* The test writes a copy with $PDK_ROOT replaced, because ngspice does not
* expand environment variables in .lib.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../extracted/FA_X1.spice
.include ../../extracted/sky130_fd_sc_hd__fa_1.spice
.temp 25

* ------------------------------------------------------------
* supply and ramps, 50 ps from 20% to 80%, 0 to 100% in 83.33 ps
* ------------------------------------------------------------
vdd    vpwr     0 1.8
vafall a_fall   0 pwl(0 1.8 0.1n 1.8 0.1833333n 0)
vbrise b_rise   0 pwl(0 0   0.1n 0   0.1833333n 1.8)
vbfall b_fall   0 pwl(0 1.8 0.1n 1.8 0.1833333n 0)
vcrise cin_rise 0 pwl(0 0   0.1n 0   0.1833333n 1.8)
vcfall cin_fall 0 pwl(0 1.8 0.1n 1.8 0.1833333n 0)

* ------------------------------------------------------------
* FA_X1 slowest arc: B falls with A CIN = 10, SUM rises
* ------------------------------------------------------------
*      A      B      CIN      VGND VNB VPB  VPWR COUT      SUM
xb10f  vpwr   b_fall 0        0    0   vpwr vpwr cout_b10f sum_b10f FA_X1

* ------------------------------------------------------------
* FA_X1 B->SUM positive unate, side states (A CIN) 00 and 11
* ------------------------------------------------------------
*      A      B      CIN      VGND VNB VPB  VPWR COUT      SUM
xb00r  0      b_rise 0        0    0   vpwr vpwr cout_b00r sum_b00r FA_X1
xb11r  vpwr   b_rise vpwr     0    0   vpwr vpwr cout_b11r sum_b11r FA_X1
xb00f  0      b_fall 0        0    0   vpwr vpwr cout_b00f sum_b00f FA_X1
xb11f  vpwr   b_fall vpwr     0    0   vpwr vpwr cout_b11f sum_b11f FA_X1

* ------------------------------------------------------------
* FA_X1 CIN to SUM and COUT, every side state (A B) and edge
* ------------------------------------------------------------
*      A      B      CIN      VGND VNB VPB  VPWR COUT      SUM
xc00r  0      0      cin_rise 0    0   vpwr vpwr cout_c00r sum_c00r FA_X1
xc01r  0      vpwr   cin_rise 0    0   vpwr vpwr cout_c01r sum_c01r FA_X1
xc10r  vpwr   0      cin_rise 0    0   vpwr vpwr cout_c10r sum_c10r FA_X1
xc11r  vpwr   vpwr   cin_rise 0    0   vpwr vpwr cout_c11r sum_c11r FA_X1
xc00f  0      0      cin_fall 0    0   vpwr vpwr cout_c00f sum_c00f FA_X1
xc01f  0      vpwr   cin_fall 0    0   vpwr vpwr cout_c01f sum_c01f FA_X1
xc10f  vpwr   0      cin_fall 0    0   vpwr vpwr cout_c10f sum_c10f FA_X1
xc11f  vpwr   vpwr   cin_fall 0    0   vpwr vpwr cout_c11f sum_c11f FA_X1

* ------------------------------------------------------------
* fa_1 slowest arc: A falls with B CIN = 01, SUM rises
* ------------------------------------------------------------
*      A      B      CIN      VGND VNB VPB  VPWR COUT      SUM
xk01f  a_fall 0      vpwr     0    0   vpwr vpwr cout_k01f sum_k01f sky130_fd_sc_hd__fa_1

* ------------------------------------------------------------
* 5 fF on every output, as in the bench
* ------------------------------------------------------------
ccout_b10f cout_b10f 0 5f
csum_b10f  sum_b10f  0 5f
ccout_b00r cout_b00r 0 5f
csum_b00r  sum_b00r  0 5f
ccout_b11r cout_b11r 0 5f
csum_b11r  sum_b11r  0 5f
ccout_b00f cout_b00f 0 5f
csum_b00f  sum_b00f  0 5f
ccout_b11f cout_b11f 0 5f
csum_b11f  sum_b11f  0 5f
ccout_c00r cout_c00r 0 5f
csum_c00r  sum_c00r  0 5f
ccout_c01r cout_c01r 0 5f
csum_c01r  sum_c01r  0 5f
ccout_c10r cout_c10r 0 5f
csum_c10r  sum_c10r  0 5f
ccout_c11r cout_c11r 0 5f
csum_c11r  sum_c11r  0 5f
ccout_c00f cout_c00f 0 5f
csum_c00f  sum_c00f  0 5f
ccout_c01f cout_c01f 0 5f
csum_c01f  sum_c01f  0 5f
ccout_c10f cout_c10f 0 5f
csum_c10f  sum_c10f  0 5f
ccout_c11f cout_c11f 0 5f
csum_c11f  sum_c11f  0 5f
ccout_k01f cout_k01f 0 5f
csum_k01f  sum_k01f  0 5f

.control
set num_threads=1
tran 1p 1.5n

* slowest arcs
meas tran d_b10f trig v(b_fall) val=0.9 fall=1 targ v(sum_b10f) val=0.9 rise=1
meas tran d_k01f trig v(a_fall) val=0.9 fall=1 targ v(sum_k01f) val=0.9 rise=1
echo "ARC cell SUM B 10 fall $&d_b10f"
echo "ARC kit SUM A 01 fall $&d_k01f"

* B->SUM positive unate
meas tran d_b00r trig v(b_rise) val=0.9 rise=1 targ v(sum_b00r) val=0.9 rise=1
meas tran d_b11r trig v(b_rise) val=0.9 rise=1 targ v(sum_b11r) val=0.9 rise=1
meas tran d_b00f trig v(b_fall) val=0.9 fall=1 targ v(sum_b00f) val=0.9 fall=1
meas tran d_b11f trig v(b_fall) val=0.9 fall=1 targ v(sum_b11f) val=0.9 fall=1
echo "ARC cell SUM B 00 rise $&d_b00r"
echo "ARC cell SUM B 11 rise $&d_b11r"
echo "ARC cell SUM B 00 fall $&d_b00f"
echo "ARC cell SUM B 11 fall $&d_b11f"

* CIN to SUM
meas tran s_c00r trig v(cin_rise) val=0.9 rise=1 targ v(sum_c00r) val=0.9 rise=1
meas tran s_c01r trig v(cin_rise) val=0.9 rise=1 targ v(sum_c01r) val=0.9 fall=1
meas tran s_c10r trig v(cin_rise) val=0.9 rise=1 targ v(sum_c10r) val=0.9 fall=1
meas tran s_c11r trig v(cin_rise) val=0.9 rise=1 targ v(sum_c11r) val=0.9 rise=1
meas tran s_c00f trig v(cin_fall) val=0.9 fall=1 targ v(sum_c00f) val=0.9 fall=1
meas tran s_c01f trig v(cin_fall) val=0.9 fall=1 targ v(sum_c01f) val=0.9 rise=1
meas tran s_c10f trig v(cin_fall) val=0.9 fall=1 targ v(sum_c10f) val=0.9 rise=1
meas tran s_c11f trig v(cin_fall) val=0.9 fall=1 targ v(sum_c11f) val=0.9 fall=1
echo "ARC cell SUM CIN 00 rise $&s_c00r"
echo "ARC cell SUM CIN 01 rise $&s_c01r"
echo "ARC cell SUM CIN 10 rise $&s_c10r"
echo "ARC cell SUM CIN 11 rise $&s_c11r"
echo "ARC cell SUM CIN 00 fall $&s_c00f"
echo "ARC cell SUM CIN 01 fall $&s_c01f"
echo "ARC cell SUM CIN 10 fall $&s_c10f"
echo "ARC cell SUM CIN 11 fall $&s_c11f"

* CIN to COUT, which follows CIN where A and B differ
meas tran c_c01r trig v(cin_rise) val=0.9 rise=1 targ v(cout_c01r) val=0.9 rise=1
meas tran c_c10r trig v(cin_rise) val=0.9 rise=1 targ v(cout_c10r) val=0.9 rise=1
meas tran c_c01f trig v(cin_fall) val=0.9 fall=1 targ v(cout_c01f) val=0.9 fall=1
meas tran c_c10f trig v(cin_fall) val=0.9 fall=1 targ v(cout_c10f) val=0.9 fall=1
echo "ARC cell COUT CIN 01 rise $&c_c01r"
echo "ARC cell COUT CIN 10 rise $&c_c10r"
echo "ARC cell COUT CIN 01 fall $&c_c01f"
echo "ARC cell COUT CIN 10 fall $&c_c10f"
.endc

.end

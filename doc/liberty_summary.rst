.. liberty_summary.rst: written by lib/summary.py from arith__tt_025C_1v80.lib, arith__ss_100C_1v60.lib

.. list-table::
   :header-rows: 1

   * - Cell
     - Corner
     - Pin capacitance (fF)
     - Slowest delay at 50 ps and 5 fF (ps)
     - Ratio at 50 ps and 5 fF
     - Ratio over the balance region
     - Leakage, least, mean and greatest (nW)
   * - FA_X1
     - tt_025C_1v80
     - A 11.07, B 10.68, CIN 7.80
     - 527 (B->SUM neg)
     - 0.88 to 1.03
     - 0.86 to 1.07
     - 0.0087, 0.0099, 0.0117
   * - FA_X1
     - ss_100C_1v60
     - A 10.91, B 10.55, CIN 7.72
     - 861 (B->SUM neg)
     - 0.96 to 1.15
     - 0.94 to 1.16
     - 0.0305, 0.0349, 0.0450
   * - CMP42_X1
     - tt_025C_1v80
     - X1 11.08, X2 10.68, X3 7.80, X4 11.12, CIN 11.02
     - 1082 (X2->SUM pos)
     - 0.88 to 1.06
     - 0.86 to 1.07
     - 0.0174, 0.0197, 0.0234
   * - CMP42_X1
     - ss_100C_1v60
     - X1 10.91, X2 10.55, X3 7.72, X4 10.96, CIN 10.89
     - 1760 (X2->SUM pos)
     - 0.96 to 1.15
     - 0.94 to 1.16
     - 0.0610, 0.0697, 0.0900
   * - SRBA_X1P
     - tt_025C_1v80
     - A 6.35, B 7.89
     - 314 (A->SN pos)
     - 0.90 to 1.17
     - 0.85 to 1.21
     - 0.0010, 0.0042, 0.0085
   * - SRBA_X1P
     - ss_100C_1v60
     - A 6.26, B 7.80
     - 495 (A->SN pos)
     - 0.98 to 1.06
     - 0.87 to 1.17
     - 0.0200, 0.0284, 0.0363
   * - RBA_X1
     - tt_025C_1v80
     - AP 11.12, AN 2.06, BP 11.02, BN 2.13, HIN 11.04
     - 1115 (AN->SN pos)
     - 0.94 to 1.16
     - 0.89 to 1.18
     - 0.0124, 0.0172, 0.0206
   * - RBA_X1
     - ss_100C_1v60
     - AP 10.96, AN 2.02, BP 10.90, BN 2.09, HIN 10.92
     - 1806 (AN->SN pos)
     - 0.93 to 1.16
     - 0.90 to 1.21
     - 0.0624, 0.0726, 0.0943

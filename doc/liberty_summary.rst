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
     - X1 5.21, X2 4.11, X3 4.43, X4 5.25, CIN 2.44
     - 879 (X3->SUM neg)
     - 0.85 to 1.22
     - 0.84 to 1.24
     - 0.0334, 0.0364, 0.0392
   * - CMP42_X1
     - ss_100C_1v60
     - X1 5.14, X2 4.03, X3 4.35, X4 5.18, CIN 2.40
     - 1395 (X3->SUM neg)
     - 0.86 to 1.18
     - 0.86 to 1.19
     - 0.0747, 0.0908, 0.1090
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
     - AP 5.25, AN 4.50, BP 4.43, BN 5.08, HIN 2.44
     - 904 (BP->SN neg)
     - 0.84 to 1.19
     - 0.83 to 1.23
     - 0.0285, 0.0377, 0.0470
   * - RBA_X1
     - ss_100C_1v60
     - AP 5.18, AN 4.43, BP 4.34, BN 5.03, HIN 2.40
     - 1476 (BP->SN neg)
     - 0.87 to 1.18
     - 0.86 to 1.20
     - 0.0790, 0.0922, 0.1056

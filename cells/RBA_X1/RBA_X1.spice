* ------------------------------------------------------------
* RBA_X1.spice: redundant-binary adder digit, written by hand
* ------------------------------------------------------------
* The fast 4:2 compressor of CMP42_X1 with X1 = AP, X2 = BP, X3 = !AN,
* X4 = !BN and CIN = HIN. The third level forms SUM itself, so its inverter
* drives SN. AN, BN and HIN are restored by a second inverter wherever a
* multiplexer takes them as data, so every pin drives only gates.

.subckt RBA_X1 AP AN BP BN HIN VGND VNB VPB VPWR CP HOUT SN

* ------------------------------------------------------------
* input inverters: apb, bpb, anb, bnb, hinb, and anbb, bnbb, hinbb restored
* ------------------------------------------------------------
xn1  apb   AP    VGND  VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xp1  apb   AP    VPWR  VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xn2  bpb   BP    VGND  VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xp2  bpb   BP    VPWR  VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xn3  anb   AN    VGND  VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xp3  anb   AN    VPWR  VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xn4  bnb   BN    VGND  VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xp4  bnb   BN    VPWR  VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xn5  hinb  HIN   VGND  VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.25
xp5  hinb  HIN   VPWR  VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xn6  hinbb hinb  VGND  VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xp6  hinbb hinb  VPWR  VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xn7  anbb  anb   VGND  VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xp7  anbb  anb   VPWR  VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xn8  bnbb  bnb   VGND  VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xp8  bnbb  bnb   VPWR  VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15

* ------------------------------------------------------------
* first level: a = AP ^ BP and ab = !a
* ------------------------------------------------------------
xn11 a     apb   n11   VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xn12 n11   bpb   VGND  VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xn13 a     AP    n12   VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xn14 n12   BP    VGND  VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xp11 p11   AP    VPWR  VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xp12 p11   BP    VPWR  VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xp13 a     apb   p11   VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xp14 a     bpb   p11   VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15

xn15 ab    apb   n13   VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xn16 n13   BP    VGND  VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xn17 ab    bpb   n14   VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xn18 n14   AP    VGND  VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xp15 p12   AP    VPWR  VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xp16 p12   bpb   VPWR  VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xp17 ab    apb   p12   VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xp18 ab    BP    p12   VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15

* ------------------------------------------------------------
* first level: b = !AN ^ !BN and bb = !b
* ------------------------------------------------------------
xn21 b     AN    n21   VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xn22 n21   BN    VGND  VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xn23 b     anb   n22   VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xn24 n22   bnb   VGND  VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xp21 p21   AN    VPWR  VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xp22 p21   BN    VPWR  VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xp23 b     anb   p21   VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xp24 b     bnb   p21   VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15

xn25 bb    bnb   n23   VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xn26 n23   AN    VGND  VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xn27 bb    anb   n24   VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xn28 n24   BN    VGND  VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xp25 p22   anb   VPWR  VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xp26 p22   BN    VPWR  VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xp27 bb    AN    p22   VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xp28 bb    bnb   p22   VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15

* ------------------------------------------------------------
* second level: t = a ? bb : b and tb = !t
* ------------------------------------------------------------
xn31 t     a     bb    VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xp31 t     ab    bb    VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xn32 t     ab    b     VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xp32 t     a     b     VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15

xn33 tb    a     b     VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xp33 tb    ab    b     VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xn34 tb    ab    bb    VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xp34 tb    a     bb    VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15

* ------------------------------------------------------------
* third level: sum = !SN, cpb = !CP, houtb = !HOUT
* ------------------------------------------------------------
xn41 sum   t     hinb  VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xp41 sum   tb    hinb  VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xn42 sum   tb    hinbb VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xp42 sum   t     hinbb VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15

xn43 cpb   t     hinb  VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xp43 cpb   tb    hinb  VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xn44 cpb   tb    bnbb  VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xp44 cpb   t     bnbb  VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15

xn45 houtb a     anbb  VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xp45 houtb ab    anbb  VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xn46 houtb ab    apb   VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xp46 houtb a     apb   VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15

* ------------------------------------------------------------
* output inverters
* ------------------------------------------------------------
xn51 SN    sum   VGND  VNB sky130_fd_pr__nfet_01v8     w=0.55 l=0.15
xp51 SN    sum   VPWR  VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
xp52 SN    sum   VPWR  VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
xn53 CP    cpb   VGND  VNB sky130_fd_pr__nfet_01v8     w=0.55 l=0.15
xp53 CP    cpb   VPWR  VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
xp54 CP    cpb   VPWR  VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
xn55 HOUT  houtb VGND  VNB sky130_fd_pr__nfet_01v8     w=0.55 l=0.15
xp55 HOUT  houtb VPWR  VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
xp56 HOUT  houtb VPWR  VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15

.ends RBA_X1

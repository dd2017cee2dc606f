* ------------------------------------------------------------
* CMP42_X1.spice: fast 4:2 compressor, written by hand
* ------------------------------------------------------------
* Three exclusive-or levels: a and b from and-or-invert gates with their
* complements from inverters, t from a transmission-gate multiplexer that
* selects b or its complement by a, and the outputs from multiplexers
* selected by t and a. Every pin drives only gates, and every multiplexer
* output is restored by an inverter or by the one multiplexer that it
* selects. Series devices of a stack put the later input nearest the output,
* except in the b gate, where x4b and X4 come nearest b so that the layout
* keeps x4b beside the carryb multiplexer.

.subckt CMP42_X1 X1 X2 X3 X4 CIN VGND VNB VPB VPWR CARRY COUT SUM

* ------------------------------------------------------------
* input inverters: x1b to x4b, cinb, and cinbb = CIN restored
* ------------------------------------------------------------
xn1  x1b   X1    VGND  VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xp1  x1b   X1    VPWR  VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xn2  x2b   X2    VGND  VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xp2  x2b   X2    VPWR  VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xn3  x3b   X3    VGND  VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.25
xp3  x3b   X3    VPWR  VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xn4  x4b   X4    VGND  VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xp4  x4b   X4    VPWR  VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xn5  cinb  CIN   VGND  VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.25
xp5  cinb  CIN   VPWR  VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xn6  cinbb cinb  VGND  VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xp6  cinbb cinb  VPWR  VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15

* ------------------------------------------------------------
* first level: a = X1 ^ X2, and ab = !a from an inverter
* ------------------------------------------------------------
xn11 a     x1b   n11   VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xn12 n11   x2b   VGND  VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xn13 a     X1    n12   VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xn14 n12   X2    VGND  VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xp11 p11   X1    VPWR  VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xp12 p11   X2    VPWR  VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xp13 a     x1b   p11   VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xp14 a     x2b   p11   VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15

xn15 ab    a     VGND  VNB sky130_fd_pr__nfet_01v8     w=0.55 l=0.15
xp15 ab    a     VPWR  VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15

* ------------------------------------------------------------
* first level: b = X3 ^ X4, and bb = !b from an inverter
* ------------------------------------------------------------
xn21 b     x4b   n21   VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xn22 n21   x3b   VGND  VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xn23 b     X4    n22   VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xn24 n22   X3    VGND  VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xp21 p21   X3    VPWR  VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xp22 p21   X4    VPWR  VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xp23 b     x3b   p21   VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xp24 b     x4b   p21   VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15

xn25 bb    b     VGND  VNB sky130_fd_pr__nfet_01v8     w=0.55 l=0.15
xp25 bb    b     VPWR  VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15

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
* third level: sumb = !SUM, carryb = !CARRY, coutb = !COUT
* ------------------------------------------------------------
xn41 sumb  t     cinbb VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xp41 sumb  tb    cinbb VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xn42 sumb  tb    cinb  VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xp42 sumb  t     cinb  VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15

xn43 carryb t    cinb  VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xp43 carryb tb   cinb  VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xn44 carryb tb   x4b   VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xp44 carryb t    x4b   VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15

xn45 coutb a     x3b   VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xp45 coutb ab    x3b   VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xn46 coutb ab    x1b   VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xp46 coutb a     x1b   VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15

* ------------------------------------------------------------
* output inverters
* ------------------------------------------------------------
xn51 SUM   sumb  VGND  VNB sky130_fd_pr__nfet_01v8     w=0.55 l=0.15
xp51 SUM   sumb  VPWR  VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
xp52 SUM   sumb  VPWR  VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
xn53 CARRY carryb VGND VNB sky130_fd_pr__nfet_01v8     w=0.55 l=0.15
xp53 CARRY carryb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
xp54 CARRY carryb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
xn55 COUT  coutb VGND  VNB sky130_fd_pr__nfet_01v8     w=0.55 l=0.15
xp55 COUT  coutb VPWR  VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
xp56 COUT  coutb VPWR  VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15

.ends CMP42_X1

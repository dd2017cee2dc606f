* ------------------------------------------------------------
* CMP42_X1.spice: 4:2 compressor from two mirror adders, written by hand
* ------------------------------------------------------------
* The second adder takes s1 = X1 ^ X2 ^ X3 on the inputs nearest its outputs,
* which the first adder's CIN takes, because s1 is the last input to settle.
* Its carry maj(s1, X4, CIN) equals t ? CIN : X4 with t = s1 ^ X4.

.subckt CMP42_X1 X1 X2 X3 X4 CIN VGND VNB VPB VPWR CARRY COUT SUM

* ------------------------------------------------------------
* first carry stage: c1b = !maj(X1, X2, X3)
* ------------------------------------------------------------
xn1  n2   X1   VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.35
xn2  n2   X2   VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.35
xn3  c1b  X3   n2   VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.35
xn4  c1b  X2   n1   VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.35
xn5  n1   X1   VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.35
xp1  p2   X1   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xp2  p2   X2   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xp3  c1b  X3   p2   VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xp4  c1b  X2   p1   VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xp5  p1   X1   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15

* ------------------------------------------------------------
* first sum stage: s1b = !(X1 ^ X2 ^ X3)
* ------------------------------------------------------------
xn6  s1b  c1b  n3   VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.35
xn7  n3   X1   VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.35
xn8  n3   X2   VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.35
xn9  n3   X3   VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.35
xn10 s1b  X3   n4   VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.35
xn11 n4   X2   n5   VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.35
xn12 n5   X1   VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.35
xp6  s1b  c1b  p3   VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xp7  p3   X1   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xp8  p3   X2   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xp9  p3   X3   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xp10 s1b  X3   p4   VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xp11 p4   X2   p5   VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xp12 p5   X1   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15

* ------------------------------------------------------------
* first adder's inverters: COUT and s1
* ------------------------------------------------------------
xn13 COUT c1b  VGND VNB sky130_fd_pr__nfet_01v8     w=0.55 l=0.15
xp13 COUT c1b  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
xp14 COUT c1b  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
xn15 s1   s1b  VGND VNB sky130_fd_pr__nfet_01v8     w=0.55 l=0.15
xp15 s1   s1b  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
xp16 s1   s1b  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15

* ------------------------------------------------------------
* second carry stage: c2b = !maj(X4, CIN, s1)
* ------------------------------------------------------------
xn21 n7   X4   VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.35
xn22 n7   CIN  VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.35
xn23 c2b  s1   n7   VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.35
xn24 c2b  CIN  n6   VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.35
xn25 n6   X4   VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.35
xp21 p7   X4   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xp22 p7   CIN  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xp23 c2b  s1   p7   VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xp24 c2b  CIN  p6   VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xp25 p6   X4   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15

* ------------------------------------------------------------
* second sum stage: s2b = !(X4 ^ CIN ^ s1)
* ------------------------------------------------------------
xn26 s2b  c2b  n8   VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.35
xn27 n8   X4   VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.35
xn28 n8   CIN  VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.35
xn29 n8   s1   VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.35
xn30 s2b  s1   n9   VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.35
xn31 n9   CIN  n10  VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.35
xn32 n10  X4   VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.35
xp26 s2b  c2b  p8   VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xp27 p8   X4   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xp28 p8   CIN  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xp29 p8   s1   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xp30 s2b  s1   p9   VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xp31 p9   CIN  p10  VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xp32 p10  X4   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15

* ------------------------------------------------------------
* second adder's inverters: CARRY and SUM
* ------------------------------------------------------------
xn33 CARRY c2b VGND VNB sky130_fd_pr__nfet_01v8     w=0.55 l=0.15
xp33 CARRY c2b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
xp34 CARRY c2b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
xn35 SUM  s2b  VGND VNB sky130_fd_pr__nfet_01v8     w=0.55 l=0.15
xp35 SUM  s2b  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
xp36 SUM  s2b  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15

.ends CMP42_X1

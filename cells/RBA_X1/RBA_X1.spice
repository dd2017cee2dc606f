* ------------------------------------------------------------
* RBA_X1.spice: redundant-binary adder digit, written by hand
* ------------------------------------------------------------
* The 4:2 compressor of CMP42_X1 with AN and BN inverted at the inputs and
* SUM inverted at the output. The second sum stage drives SN itself, because
* its node is already !(t ^ HIN), so the digit needs no SUM inverter.
* anb takes the first adder's CIN devices, nearest its outputs, because the
* inverter makes it the later of that adder's inputs.

.subckt RBA_X1 AP AN BP BN HIN VGND VNB VPB VPWR CP HOUT SN

* ------------------------------------------------------------
* input inverters: anb = !AN, bnb = !BN
* ------------------------------------------------------------
xn41 anb  AN   VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xp41 anb  AN   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xn42 bnb  BN   VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xp42 bnb  BN   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15

* ------------------------------------------------------------
* first carry stage: c1b = !maj(AP, BP, anb)
* ------------------------------------------------------------
xn1  n2   AP   VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.35
xn2  n2   BP   VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.35
xn3  c1b  anb  n2   VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.35
xn4  c1b  BP   n1   VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.35
xn5  n1   AP   VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.35
xp1  p2   AP   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xp2  p2   BP   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xp3  c1b  anb  p2   VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xp4  c1b  BP   p1   VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xp5  p1   AP   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15

* ------------------------------------------------------------
* first sum stage: s1b = !(AP ^ BP ^ anb)
* ------------------------------------------------------------
xn6  s1b  c1b  n3   VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.35
xn7  n3   AP   VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.35
xn8  n3   BP   VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.35
xn9  n3   anb  VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.35
xn10 s1b  anb  n4   VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.35
xn11 n4   BP   n5   VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.35
xn12 n5   AP   VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.35
xp6  s1b  c1b  p3   VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xp7  p3   AP   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xp8  p3   BP   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xp9  p3   anb  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xp10 s1b  anb  p4   VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xp11 p4   BP   p5   VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xp12 p5   AP   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15

* ------------------------------------------------------------
* first adder's inverters: HOUT and s1
* ------------------------------------------------------------
xn13 HOUT c1b  VGND VNB sky130_fd_pr__nfet_01v8     w=0.55 l=0.15
xp13 HOUT c1b  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
xp14 HOUT c1b  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
xn15 s1   s1b  VGND VNB sky130_fd_pr__nfet_01v8     w=0.55 l=0.15
xp15 s1   s1b  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
xp16 s1   s1b  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15

* ------------------------------------------------------------
* second carry stage: c2b = !maj(bnb, HIN, s1)
* ------------------------------------------------------------
xn21 n7   bnb  VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.35
xn22 n7   HIN  VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.35
xn23 c2b  s1   n7   VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.35
xn24 c2b  HIN  n6   VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.35
xn25 n6   bnb  VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.35
xp21 p7   bnb  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xp22 p7   HIN  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xp23 c2b  s1   p7   VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xp24 c2b  HIN  p6   VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xp25 p6   bnb  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15

* ------------------------------------------------------------
* second sum stage: SN = !(bnb ^ HIN ^ s1) = !(t ^ HIN)
* ------------------------------------------------------------
xn26 SN   c2b  n8   VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.35
xn27 n8   bnb  VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.35
xn28 n8   HIN  VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.35
xn29 n8   s1   VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.35
xn30 SN   s1   n9   VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.35
xn31 n9   HIN  n10  VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.35
xn32 n10  bnb  VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.35
xp26 SN   c2b  p8   VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xp27 p8   bnb  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xp28 p8   HIN  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xp29 p8   s1   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xp30 SN   s1   p9   VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xp31 p9   HIN  p10  VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xp32 p10  bnb  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15

* ------------------------------------------------------------
* second adder's carry inverter: CP
* ------------------------------------------------------------
* One finger of each, both long, so that CP has the drive of the SN stage
* and the two outputs slow down alike under load.
xn33 CP   c2b  VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.65
xp33 CP   c2b  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.25

.ends RBA_X1

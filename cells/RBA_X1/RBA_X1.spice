* ------------------------------------------------------------
* RBA_X1.spice: redundant-binary adder digit, written by hand
* ------------------------------------------------------------
* The fast 4:2 compressor of CMP42_X1 with X1 = AP, X2 = !AN, X3 = BP,
* X4 = !BN and CIN = HIN. COUT = maj(X1, X2, X3) then selects between the
* inverters of AP and BP, so AN needs no restoring inverter. The third level
* forms the sum itself, so its inverter drives SN. BN is restored by a
* second inverter for the CP multiplexer's data, so every pin drives only
* gates. The nfet stacks of the a and b gates put AP and BN next to their
* outputs, which the layout's order of gates needs.

.subckt RBA_X1 AP AN BP BN HIN VGND VNB VPB VPWR CP HOUT SN

* ------------------------------------------------------------
* input inverters: apb, anb, bpb, bnb, hinb, and hinbb and bnbb restored
* ------------------------------------------------------------
xn1  apb    AP    VGND  VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xp1  apb    AP    VPWR  VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xn2  anb    AN    VGND  VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xp2  anb    AN    VPWR  VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xn3  bpb    BP    VGND  VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.25
xp3  bpb    BP    VPWR  VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xn4  bnb    BN    VGND  VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xp4  bnb    BN    VPWR  VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xn5  hinb   HIN   VGND  VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.25
xp5  hinb   HIN   VPWR  VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xn6  hinbb  hinb  VGND  VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xp6  hinbb  hinb  VPWR  VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xn7  bnbb   bnb   VGND  VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xp7  bnbb   bnb   VPWR  VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15

* ------------------------------------------------------------
* first level: a = AP ^ anb, and ab = !a from an inverter
* ------------------------------------------------------------
xn11 a      apb   n11   VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xn12 n11    AN    VGND  VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xn13 a      AP    n12   VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xn14 n12    anb   VGND  VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xp11 p11    AP    VPWR  VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xp12 p11    anb   VPWR  VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xp13 a      apb   p11   VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xp14 a      AN    p11   VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15

xn15 ab     a     VGND  VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xp15 ab     a     VPWR  VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15

* ------------------------------------------------------------
* first level: b = BP ^ bnb, and bb = !b from an inverter
* ------------------------------------------------------------
xn21 b      BN    n21   VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xn22 n21    bpb   VGND  VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xn23 b      bnb   n22   VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xn24 n22    BP    VGND  VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xp21 p21    BP    VPWR  VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xp22 p21    bnb   VPWR  VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xp23 b      bpb   p21   VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xp24 b      BN    p21   VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15

xn25 bb     b     VGND  VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xp25 bb     b     VPWR  VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15

* ------------------------------------------------------------
* second level: t = a ? bb : b and tb = !t
* ------------------------------------------------------------
xn31 t      a     bb    VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xp31 t      ab    bb    VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xn32 t      ab    b     VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xp32 t      a     b     VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15

xn33 tb     a     b     VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xp33 tb     ab    b     VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xn34 tb     ab    bb    VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xp34 tb     a     bb    VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15

* ------------------------------------------------------------
* third level: sum = !SN, cpb = !CP, houtb = !HOUT
* ------------------------------------------------------------
xn41 sum    t     hinb  VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xp41 sum    tb    hinb  VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xn42 sum    tb    hinbb VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xp42 sum    t     hinbb VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15

xn43 cpb    t     hinb  VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xp43 cpb    tb    hinb  VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xn44 cpb    tb    bnbb  VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xp44 cpb    t     bnbb  VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15

xn45 houtb  a     bpb   VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xp45 houtb  ab    bpb   VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xn46 houtb  ab    apb   VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xp46 houtb  a     apb   VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15

* ------------------------------------------------------------
* output inverters
* ------------------------------------------------------------
xn51 SN     sum   VGND  VNB sky130_fd_pr__nfet_01v8     w=0.55 l=0.15
xp51 SN     sum   VPWR  VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
xp52 SN     sum   VPWR  VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
xn53 CP     cpb   VGND  VNB sky130_fd_pr__nfet_01v8     w=0.55 l=0.15
xp53 CP     cpb   VPWR  VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
xp54 CP     cpb   VPWR  VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
xn55 HOUT   houtb VGND  VNB sky130_fd_pr__nfet_01v8     w=0.55 l=0.15
xp55 HOUT   houtb VPWR  VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
xp56 HOUT   houtb VPWR  VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15

.ends RBA_X1

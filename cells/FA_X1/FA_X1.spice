* ------------------------------------------------------------
* FA_X1.spice: mirror full adder schematic, written by hand
* ------------------------------------------------------------
* A pfet finger can be at most 1.0 um tall in this row, so the mirror-stage nfets
* take a 0.35 um channel to match their pull-down to a single 1.0 um pfet finger.

.subckt FA_X1 A B CIN VGND VNB VPB VPWR COUT SUM

* ------------------------------------------------------------
* carry stage: cb = !maj(A, B, CIN)
* ------------------------------------------------------------
xn1  n2   A    VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.35
xn2  n2   B    VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.35
xn3  cb   CIN  n2   VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.35
xn4  cb   B    n1   VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.35
xn5  n1   A    VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.35
xp1  p2   A    VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xp2  p2   B    VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xp3  cb   CIN  p2   VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xp4  cb   B    p1   VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xp5  p1   A    VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15

* ------------------------------------------------------------
* sum stage: sb = !(A ^ B ^ CIN)
* ------------------------------------------------------------
xn6  sb   cb   n3   VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.35
xn7  n3   A    VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.35
xn8  n3   B    VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.35
xn9  n3   CIN  VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.35
xn10 sb   CIN  n4   VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.35
xn11 n4   B    n5   VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.35
xn12 n5   A    VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.35
xp6  sb   cb   p3   VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xp7  p3   A    VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xp8  p3   B    VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xp9  p3   CIN  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xp10 sb   CIN  p4   VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xp11 p4   B    p5   VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xp12 p5   A    VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15

* ------------------------------------------------------------
* output inverters
* ------------------------------------------------------------
xn13 COUT cb   VGND VNB sky130_fd_pr__nfet_01v8     w=0.55 l=0.15
xp13 COUT cb   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
xp14 COUT cb   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
xn15 SUM  sb   VGND VNB sky130_fd_pr__nfet_01v8     w=0.55 l=0.15
xp15 SUM  sb   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
xp16 SUM  sb   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15

.ends FA_X1

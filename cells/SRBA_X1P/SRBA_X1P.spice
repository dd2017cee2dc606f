* ------------------------------------------------------------
* SRBA_X1P.spice: simplified redundant-binary digit, written by hand
* ------------------------------------------------------------
* SN leaves an and-or-invert gate and CP an inverter, so the inverter is sized
* to the gate's drive and both outputs slow down alike under load. The single
* nfets of the nr stage work against two pfets in series and take a longer
* channel.

.subckt SRBA_X1P A B VGND VNB VPB VPWR CP SN

* ------------------------------------------------------------
* shared stage: nr = !(A | B)
* ------------------------------------------------------------
xn1  nr   A    VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.65
xn2  nr   B    VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.65
xp1  p1   A    VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xp2  nr   B    p1   VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15

* ------------------------------------------------------------
* SN = !(A & B | nr) = A ^ B, two pfet fingers a device
* ------------------------------------------------------------
xn3  SN   A    n1   VNB sky130_fd_pr__nfet_01v8     w=0.58 l=0.15
xn4  n1   B    VGND VNB sky130_fd_pr__nfet_01v8     w=0.58 l=0.15
xn5  SN   nr   VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.25
xp3  p2   A    VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xp4  p2   A    VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xp5  p2   B    VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xp6  p2   B    VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xp7  SN   nr   p2   VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
xp8  SN   nr   p2   VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15

* ------------------------------------------------------------
* CP = !nr = A | B
* ------------------------------------------------------------
xn6  CP   nr   VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.25
xp9  CP   nr   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15

.ends SRBA_X1P

* bad input (tests/cases): what xschem 3.4.7 writes for schematic_broken_w/ -- MNA 'W=?' and a stray line.
* LVS against it must fail (netgen alone says 'Circuits match uniquely').
.subckt kuplet__dcvs_and2_1 A B VGND VNB VPB VPWR X Y
*.PININFO A:I B:I VGND:B VNB:B VPB:B VPWR:B X:O Y:O
XMNA A_N A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=?
Xnf=1 m=1
XMPA VPWR A A_N VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.840 nf=1 m=1
XMNB B_N B VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.520 nf=1 m=1
XMPB VPWR B B_N VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.840 nf=1 m=1
XMN1 Q A n1 VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.650 nf=1 m=1
XMN2 n1 B VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.650 nf=1 m=1
XMN3 QB A_N VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.650 nf=1 m=1
XMN4 QB B_N VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.650 nf=1 m=1
XMP1 VPWR QB Q VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.640 nf=1 m=1
XMP2 VPWR Q QB VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.640 nf=1 m=1
XMNX X Q VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.650 nf=1 m=1
XMPX VPWR Q X VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.000 nf=1 m=1
XMNY Y QB VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.650 nf=1 m=1
XMPY VPWR QB Y VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.000 nf=1 m=1
.ends

* LVS finger check (tests/faults.tcl lvs-fingers): the schematic netlist, nfet W 0.84 total in
* nf=2 fingers (the sky130 xschem convention: W is the total width).
.subckt fingers_inv A VGND VNB VPB VPWR X
XMN X A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.840 nf=2 m=1
XMP X A VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.470 nf=1 m=1
.ends

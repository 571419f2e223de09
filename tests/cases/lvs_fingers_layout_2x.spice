* LVS finger check (tests/faults.tcl lvs-fingers): a hand-made "layout" netlist, as Magic extracts
* an inverter whose nfet is painted as two gate columns of W 0.42 sharing the VGND diffusion.
.subckt fingers_inv A VGND VNB VPB VPWR X
X0 X A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1134 pd=1.38 as=0.1134 ps=1.38 w=0.42 l=0.15
X1 VGND A X VNB sky130_fd_pr__nfet_01v8 ad=0.1134 pd=1.38 as=0.1134 ps=1.38 w=0.42 l=0.15
X2 X A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1269 pd=1.48 as=0.1269 ps=1.48 w=0.47 l=0.15
.ends

* LVS finger check (tests/faults.tcl lvs-fingers): a hand-made "layout" netlist, the same inverter
* with its nfet painted as one gate column of W 0.84.
.subckt fingers_inv A VGND VNB VPB VPWR X
X0 X A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.2268 pd=2.22 as=0.2268 ps=2.22 w=0.84 l=0.15
X2 X A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1269 pd=1.48 as=0.1269 ps=1.48 w=0.47 l=0.15
.ends

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bad input (tests/cases): MNA width expression broken, W="tcleval([kuplet::wtotal MNA)"} 0 -100 0 0 0.4 0.4 {}
T {netlist with: make netlist (sources tcl/kuplet.tcl and loads the sizing table first)} 0 -60 0 0 0.3 0.3 {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=B}
C {devices/iopin.sym} -200 80 0 0 {name=p3 lab=VGND}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=VNB}
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=VPB}
C {devices/iopin.sym} -200 200 0 0 {name=p6 lab=VPWR}
C {devices/opin.sym} -200 240 0 0 {name=p7 lab=X}
C {devices/opin.sym} -200 280 0 0 {name=p8 lab=Y}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MNA
L=0.15
W="tcleval([kuplet::wtotal MNA)"
nf="tcleval([kuplet::nf MNA])"
mult=1
model="tcleval([kuplet::model MNA])"
spiceprefix=X
}
C {devices/lab_pin.sym} 20 370 0 1 {name=l1 sig_type=std_logic lab=A_N}
C {devices/lab_pin.sym} -20 400 0 0 {name=l2 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 20 430 0 1 {name=l3 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 20 400 0 1 {name=l4 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 200 0 0 {name=MPA
L=0.15
W="tcleval([kuplet::wtotal MPA])"
nf="tcleval([kuplet::nf MPA])"
mult=1
model="tcleval([kuplet::model MPA])"
spiceprefix=X
}
C {devices/lab_pin.sym} 20 170 0 1 {name=l5 sig_type=std_logic lab=A_N}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 20 230 0 1 {name=l7 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 20 200 0 1 {name=l8 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MNB
L=0.15
W="tcleval([kuplet::wtotal MNB])"
nf="tcleval([kuplet::nf MNB])"
mult=1
model="tcleval([kuplet::model MNB])"
spiceprefix=X
}
C {devices/lab_pin.sym} 220 370 0 1 {name=l9 sig_type=std_logic lab=B_N}
C {devices/lab_pin.sym} 180 400 0 0 {name=l10 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 220 430 0 1 {name=l11 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 220 400 0 1 {name=l12 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 200 0 0 {name=MPB
L=0.15
W="tcleval([kuplet::wtotal MPB])"
nf="tcleval([kuplet::nf MPB])"
mult=1
model="tcleval([kuplet::model MPB])"
spiceprefix=X
}
C {devices/lab_pin.sym} 220 170 0 1 {name=l13 sig_type=std_logic lab=B_N}
C {devices/lab_pin.sym} 180 200 0 0 {name=l14 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 220 230 0 1 {name=l15 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 220 200 0 1 {name=l16 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MN1
L=0.15
W="tcleval([kuplet::wtotal MN1])"
nf="tcleval([kuplet::nf MN1])"
mult=1
model="tcleval([kuplet::model MN1])"
spiceprefix=X
}
C {devices/lab_pin.sym} 420 370 0 1 {name=l17 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 380 400 0 0 {name=l18 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 420 430 0 1 {name=l19 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 420 400 0 1 {name=l20 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 400 520 0 0 {name=MN2
L=0.15
W="tcleval([kuplet::wtotal MN2])"
nf="tcleval([kuplet::nf MN2])"
mult=1
model="tcleval([kuplet::model MN2])"
spiceprefix=X
}
C {devices/lab_pin.sym} 420 490 0 1 {name=l21 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 380 520 0 0 {name=l22 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 420 550 0 1 {name=l23 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 420 520 0 1 {name=l24 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MN3
L=0.15
W="tcleval([kuplet::wtotal MN3])"
nf="tcleval([kuplet::nf MN3])"
mult=1
model="tcleval([kuplet::model MN3])"
spiceprefix=X
}
C {devices/lab_pin.sym} 620 370 0 1 {name=l25 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 580 400 0 0 {name=l26 sig_type=std_logic lab=A_N}
C {devices/lab_pin.sym} 620 430 0 1 {name=l27 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 620 400 0 1 {name=l28 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MN4
L=0.15
W="tcleval([kuplet::wtotal MN4])"
nf="tcleval([kuplet::nf MN4])"
mult=1
model="tcleval([kuplet::model MN4])"
spiceprefix=X
}
C {devices/lab_pin.sym} 820 370 0 1 {name=l29 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 780 400 0 0 {name=l30 sig_type=std_logic lab=B_N}
C {devices/lab_pin.sym} 820 430 0 1 {name=l31 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 820 400 0 1 {name=l32 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 200 0 0 {name=MP1
L=0.15
W="tcleval([kuplet::wtotal MP1])"
nf="tcleval([kuplet::nf MP1])"
mult=1
model="tcleval([kuplet::model MP1])"
spiceprefix=X
}
C {devices/lab_pin.sym} 420 170 0 1 {name=l33 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 380 200 0 0 {name=l34 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 420 230 0 1 {name=l35 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 420 200 0 1 {name=l36 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 700 200 0 0 {name=MP2
L=0.15
W="tcleval([kuplet::wtotal MP2])"
nf="tcleval([kuplet::nf MP2])"
mult=1
model="tcleval([kuplet::model MP2])"
spiceprefix=X
}
C {devices/lab_pin.sym} 720 170 0 1 {name=l37 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 680 200 0 0 {name=l38 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 720 230 0 1 {name=l39 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 720 200 0 1 {name=l40 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=MNX
L=0.15
W="tcleval([kuplet::wtotal MNX])"
nf="tcleval([kuplet::nf MNX])"
mult=1
model="tcleval([kuplet::model MNX])"
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 370 0 1 {name=l41 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 980 400 0 0 {name=l42 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l43 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l44 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 200 0 0 {name=MPX
L=0.15
W="tcleval([kuplet::wtotal MPX])"
nf="tcleval([kuplet::nf MPX])"
mult=1
model="tcleval([kuplet::model MPX])"
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l45 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 980 200 0 0 {name=l46 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l47 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l48 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MNY
L=0.15
W="tcleval([kuplet::wtotal MNY])"
nf="tcleval([kuplet::nf MNY])"
mult=1
model="tcleval([kuplet::model MNY])"
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l49 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l50 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l51 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l52 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 200 0 0 {name=MPY
L=0.15
W="tcleval([kuplet::wtotal MPY])"
nf="tcleval([kuplet::nf MPY])"
mult=1
model="tcleval([kuplet::model MPY])"
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l53 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l54 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l55 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l56 sig_type=std_logic lab=VPB}

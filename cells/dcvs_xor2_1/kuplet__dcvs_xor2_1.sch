v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kuplet__dcvs_xor2_1: pass-gate DCVS XOR2 / XNOR2, X = A ^ B, Y = !X. Widths, models and finger counts come from sizing.tsv: W is the total width (table W per finger x nf), nf the fingers, mult 1 (sky130 xschem convention)} 0 -100 0 0 0.4 0.4 {}
T {inverters make AN = !A, AT = !AN, BN = !B (no input pin drives a diffusion); nfets gated by BN pass AN into Q and AT into QB, gated by B pass AT into Q and AN into QB; the cross-coupled pfet_01v8_hvt pair MPQ/MPR restores the high node; X = !Q, Y = !QB. netlist with: make netlist} 0 -60 0 0 0.3 0.3 {}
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
W="tcleval([kuplet::wtotal MNA])"
nf="tcleval([kuplet::nf MNA])"
mult=1
model="tcleval([kuplet::model MNA])"
spiceprefix=X
}
C {devices/lab_pin.sym} 20 370 0 1 {name=l1 sig_type=std_logic lab=AN}
C {devices/lab_pin.sym} -20 400 0 0 {name=l2 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 20 430 0 1 {name=l3 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 20 400 0 1 {name=l4 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 150 200 0 0 {name=MPA
L=0.15
W="tcleval([kuplet::wtotal MPA])"
nf="tcleval([kuplet::nf MPA])"
mult=1
model="tcleval([kuplet::model MPA])"
spiceprefix=X
}
C {devices/lab_pin.sym} 170 170 0 1 {name=l5 sig_type=std_logic lab=AN}
C {devices/lab_pin.sym} 130 200 0 0 {name=l6 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 170 230 0 1 {name=l7 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 170 200 0 1 {name=l8 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=MNB
L=0.15
W="tcleval([kuplet::wtotal MNB])"
nf="tcleval([kuplet::nf MNB])"
mult=1
model="tcleval([kuplet::model MNB])"
spiceprefix=X
}
C {devices/lab_pin.sym} 320 370 0 1 {name=l9 sig_type=std_logic lab=BN}
C {devices/lab_pin.sym} 280 400 0 0 {name=l10 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 320 430 0 1 {name=l11 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 320 400 0 1 {name=l12 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 450 200 0 0 {name=MPB
L=0.15
W="tcleval([kuplet::wtotal MPB])"
nf="tcleval([kuplet::nf MPB])"
mult=1
model="tcleval([kuplet::model MPB])"
spiceprefix=X
}
C {devices/lab_pin.sym} 470 170 0 1 {name=l13 sig_type=std_logic lab=BN}
C {devices/lab_pin.sym} 430 200 0 0 {name=l14 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 470 230 0 1 {name=l15 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 470 200 0 1 {name=l16 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MNAT
L=0.15
W="tcleval([kuplet::wtotal MNAT])"
nf="tcleval([kuplet::nf MNAT])"
mult=1
model="tcleval([kuplet::model MNAT])"
spiceprefix=X
}
C {devices/lab_pin.sym} 620 370 0 1 {name=l17 sig_type=std_logic lab=AT}
C {devices/lab_pin.sym} 580 400 0 0 {name=l18 sig_type=std_logic lab=AN}
C {devices/lab_pin.sym} 620 430 0 1 {name=l19 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 620 400 0 1 {name=l20 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 750 200 0 0 {name=MPAT
L=0.15
W="tcleval([kuplet::wtotal MPAT])"
nf="tcleval([kuplet::nf MPAT])"
mult=1
model="tcleval([kuplet::model MPAT])"
spiceprefix=X
}
C {devices/lab_pin.sym} 770 170 0 1 {name=l21 sig_type=std_logic lab=AT}
C {devices/lab_pin.sym} 730 200 0 0 {name=l22 sig_type=std_logic lab=AN}
C {devices/lab_pin.sym} 770 230 0 1 {name=l23 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 770 200 0 1 {name=l24 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=MNQ0
L=0.15
W="tcleval([kuplet::wtotal MNQ0])"
nf="tcleval([kuplet::nf MNQ0])"
mult=1
model="tcleval([kuplet::model MNQ0])"
spiceprefix=X
}
C {devices/lab_pin.sym} 920 370 0 1 {name=l25 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 880 400 0 0 {name=l26 sig_type=std_logic lab=BN}
C {devices/lab_pin.sym} 920 430 0 1 {name=l27 sig_type=std_logic lab=AN}
C {devices/lab_pin.sym} 920 400 0 1 {name=l28 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1050 400 0 0 {name=MNQ1
L=0.15
W="tcleval([kuplet::wtotal MNQ1])"
nf="tcleval([kuplet::nf MNQ1])"
mult=1
model="tcleval([kuplet::model MNQ1])"
spiceprefix=X
}
C {devices/lab_pin.sym} 1070 370 0 1 {name=l29 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1030 400 0 0 {name=l30 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1070 430 0 1 {name=l31 sig_type=std_logic lab=AT}
C {devices/lab_pin.sym} 1070 400 0 1 {name=l32 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MNR0
L=0.15
W="tcleval([kuplet::wtotal MNR0])"
nf="tcleval([kuplet::nf MNR0])"
mult=1
model="tcleval([kuplet::model MNR0])"
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l33 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l34 sig_type=std_logic lab=BN}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l35 sig_type=std_logic lab=AT}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l36 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1350 400 0 0 {name=MNR1
L=0.15
W="tcleval([kuplet::wtotal MNR1])"
nf="tcleval([kuplet::nf MNR1])"
mult=1
model="tcleval([kuplet::model MNR1])"
spiceprefix=X
}
C {devices/lab_pin.sym} 1370 370 0 1 {name=l37 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1330 400 0 0 {name=l38 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1370 430 0 1 {name=l39 sig_type=std_logic lab=AN}
C {devices/lab_pin.sym} 1370 400 0 1 {name=l40 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1500 200 0 0 {name=MPQ
L=0.15
W="tcleval([kuplet::wtotal MPQ])"
nf="tcleval([kuplet::nf MPQ])"
mult=1
model="tcleval([kuplet::model MPQ])"
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 170 0 1 {name=l41 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l42 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l43 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l44 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1650 200 0 0 {name=MPR
L=0.15
W="tcleval([kuplet::wtotal MPR])"
nf="tcleval([kuplet::nf MPR])"
mult=1
model="tcleval([kuplet::model MPR])"
spiceprefix=X
}
C {devices/lab_pin.sym} 1670 170 0 1 {name=l45 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1630 200 0 0 {name=l46 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1670 230 0 1 {name=l47 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1670 200 0 1 {name=l48 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=MNX
L=0.15
W="tcleval([kuplet::wtotal MNX])"
nf="tcleval([kuplet::nf MNX])"
mult=1
model="tcleval([kuplet::model MNX])"
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 370 0 1 {name=l49 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l50 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1820 430 0 1 {name=l51 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1820 400 0 1 {name=l52 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1950 200 0 0 {name=MPX
L=0.15
W="tcleval([kuplet::wtotal MPX])"
nf="tcleval([kuplet::nf MPX])"
mult=1
model="tcleval([kuplet::model MPX])"
spiceprefix=X
}
C {devices/lab_pin.sym} 1970 170 0 1 {name=l53 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1930 200 0 0 {name=l54 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1970 230 0 1 {name=l55 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1970 200 0 1 {name=l56 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 2100 400 0 0 {name=MNY
L=0.15
W="tcleval([kuplet::wtotal MNY])"
nf="tcleval([kuplet::nf MNY])"
mult=1
model="tcleval([kuplet::model MNY])"
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 370 0 1 {name=l57 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 2080 400 0 0 {name=l58 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 2120 430 0 1 {name=l59 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 2120 400 0 1 {name=l60 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2250 200 0 0 {name=MPY
L=0.15
W="tcleval([kuplet::wtotal MPY])"
nf="tcleval([kuplet::nf MPY])"
mult=1
model="tcleval([kuplet::model MPY])"
spiceprefix=X
}
C {devices/lab_pin.sym} 2270 170 0 1 {name=l61 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 2230 200 0 0 {name=l62 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 2270 230 0 1 {name=l63 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 2270 200 0 1 {name=l64 sig_type=std_logic lab=VPB}

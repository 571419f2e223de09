v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kuplet__dcvs_mux2_1: pass-gate DCVS MUX2 / MUX2I, X = S ? A1 : A0, Y = !X. Widths, models and finger counts come from sizing.tsv: W is the total width (table W per finger x nf), nf the fingers, mult 1 (sky130 xschem convention)} 0 -100 0 0 0.4 0.4 {}
T {inverters make S_N (SN), A0N, A1N and from them A0T, A1T; nfets gated by SN and S pass A0N/A1N into Q and A0T/A1T into QB; the cross-coupled pfet_01v8_hvt pair MPQ/MPR restores the high node; X = !Q, Y = !QB. netlist with: make netlist} 0 -60 0 0 0.3 0.3 {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=A0}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=A1}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=S}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=VGND}
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=VNB}
C {devices/iopin.sym} -200 200 0 0 {name=p6 lab=VPB}
C {devices/iopin.sym} -200 240 0 0 {name=p7 lab=VPWR}
C {devices/opin.sym} -200 280 0 0 {name=p8 lab=X}
C {devices/opin.sym} -200 320 0 0 {name=p9 lab=Y}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MNS
L=0.15
W="tcleval([kuplet::wtotal MNS])"
nf="tcleval([kuplet::nf MNS])"
mult=1
model="tcleval([kuplet::model MNS])"
spiceprefix=X
}
C {devices/lab_pin.sym} 20 370 0 1 {name=l1 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} -20 400 0 0 {name=l2 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 20 430 0 1 {name=l3 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 20 400 0 1 {name=l4 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 150 200 0 0 {name=MPS
L=0.15
W="tcleval([kuplet::wtotal MPS])"
nf="tcleval([kuplet::nf MPS])"
mult=1
model="tcleval([kuplet::model MPS])"
spiceprefix=X
}
C {devices/lab_pin.sym} 170 170 0 1 {name=l5 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 130 200 0 0 {name=l6 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 170 230 0 1 {name=l7 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 170 200 0 1 {name=l8 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=MN0
L=0.15
W="tcleval([kuplet::wtotal MN0])"
nf="tcleval([kuplet::nf MN0])"
mult=1
model="tcleval([kuplet::model MN0])"
spiceprefix=X
}
C {devices/lab_pin.sym} 320 370 0 1 {name=l9 sig_type=std_logic lab=A0N}
C {devices/lab_pin.sym} 280 400 0 0 {name=l10 sig_type=std_logic lab=A0}
C {devices/lab_pin.sym} 320 430 0 1 {name=l11 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 320 400 0 1 {name=l12 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 450 200 0 0 {name=MP0
L=0.15
W="tcleval([kuplet::wtotal MP0])"
nf="tcleval([kuplet::nf MP0])"
mult=1
model="tcleval([kuplet::model MP0])"
spiceprefix=X
}
C {devices/lab_pin.sym} 470 170 0 1 {name=l13 sig_type=std_logic lab=A0N}
C {devices/lab_pin.sym} 430 200 0 0 {name=l14 sig_type=std_logic lab=A0}
C {devices/lab_pin.sym} 470 230 0 1 {name=l15 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 470 200 0 1 {name=l16 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MN1
L=0.15
W="tcleval([kuplet::wtotal MN1])"
nf="tcleval([kuplet::nf MN1])"
mult=1
model="tcleval([kuplet::model MN1])"
spiceprefix=X
}
C {devices/lab_pin.sym} 620 370 0 1 {name=l17 sig_type=std_logic lab=A1N}
C {devices/lab_pin.sym} 580 400 0 0 {name=l18 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 620 430 0 1 {name=l19 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 620 400 0 1 {name=l20 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 750 200 0 0 {name=MP1
L=0.15
W="tcleval([kuplet::wtotal MP1])"
nf="tcleval([kuplet::nf MP1])"
mult=1
model="tcleval([kuplet::model MP1])"
spiceprefix=X
}
C {devices/lab_pin.sym} 770 170 0 1 {name=l21 sig_type=std_logic lab=A1N}
C {devices/lab_pin.sym} 730 200 0 0 {name=l22 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 770 230 0 1 {name=l23 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 770 200 0 1 {name=l24 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=MN0T
L=0.15
W="tcleval([kuplet::wtotal MN0T])"
nf="tcleval([kuplet::nf MN0T])"
mult=1
model="tcleval([kuplet::model MN0T])"
spiceprefix=X
}
C {devices/lab_pin.sym} 920 370 0 1 {name=l25 sig_type=std_logic lab=A0T}
C {devices/lab_pin.sym} 880 400 0 0 {name=l26 sig_type=std_logic lab=A0N}
C {devices/lab_pin.sym} 920 430 0 1 {name=l27 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 920 400 0 1 {name=l28 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1050 200 0 0 {name=MP0T
L=0.15
W="tcleval([kuplet::wtotal MP0T])"
nf="tcleval([kuplet::nf MP0T])"
mult=1
model="tcleval([kuplet::model MP0T])"
spiceprefix=X
}
C {devices/lab_pin.sym} 1070 170 0 1 {name=l29 sig_type=std_logic lab=A0T}
C {devices/lab_pin.sym} 1030 200 0 0 {name=l30 sig_type=std_logic lab=A0N}
C {devices/lab_pin.sym} 1070 230 0 1 {name=l31 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1070 200 0 1 {name=l32 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MN1T
L=0.15
W="tcleval([kuplet::wtotal MN1T])"
nf="tcleval([kuplet::nf MN1T])"
mult=1
model="tcleval([kuplet::model MN1T])"
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l33 sig_type=std_logic lab=A1T}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l34 sig_type=std_logic lab=A1N}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l35 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l36 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1350 200 0 0 {name=MP1T
L=0.15
W="tcleval([kuplet::wtotal MP1T])"
nf="tcleval([kuplet::nf MP1T])"
mult=1
model="tcleval([kuplet::model MP1T])"
spiceprefix=X
}
C {devices/lab_pin.sym} 1370 170 0 1 {name=l37 sig_type=std_logic lab=A1T}
C {devices/lab_pin.sym} 1330 200 0 0 {name=l38 sig_type=std_logic lab=A1N}
C {devices/lab_pin.sym} 1370 230 0 1 {name=l39 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1370 200 0 1 {name=l40 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=MNQ0
L=0.15
W="tcleval([kuplet::wtotal MNQ0])"
nf="tcleval([kuplet::nf MNQ0])"
mult=1
model="tcleval([kuplet::model MNQ0])"
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 370 0 1 {name=l41 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l42 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 1520 430 0 1 {name=l43 sig_type=std_logic lab=A0N}
C {devices/lab_pin.sym} 1520 400 0 1 {name=l44 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1650 400 0 0 {name=MNQ1
L=0.15
W="tcleval([kuplet::wtotal MNQ1])"
nf="tcleval([kuplet::nf MNQ1])"
mult=1
model="tcleval([kuplet::model MNQ1])"
spiceprefix=X
}
C {devices/lab_pin.sym} 1670 370 0 1 {name=l45 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1630 400 0 0 {name=l46 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 1670 430 0 1 {name=l47 sig_type=std_logic lab=A1N}
C {devices/lab_pin.sym} 1670 400 0 1 {name=l48 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=MNR0
L=0.15
W="tcleval([kuplet::wtotal MNR0])"
nf="tcleval([kuplet::nf MNR0])"
mult=1
model="tcleval([kuplet::model MNR0])"
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 370 0 1 {name=l49 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l50 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 1820 430 0 1 {name=l51 sig_type=std_logic lab=A0T}
C {devices/lab_pin.sym} 1820 400 0 1 {name=l52 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1950 400 0 0 {name=MNR1
L=0.15
W="tcleval([kuplet::wtotal MNR1])"
nf="tcleval([kuplet::nf MNR1])"
mult=1
model="tcleval([kuplet::model MNR1])"
spiceprefix=X
}
C {devices/lab_pin.sym} 1970 370 0 1 {name=l53 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1930 400 0 0 {name=l54 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 1970 430 0 1 {name=l55 sig_type=std_logic lab=A1T}
C {devices/lab_pin.sym} 1970 400 0 1 {name=l56 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2100 200 0 0 {name=MPQ
L=0.15
W="tcleval([kuplet::wtotal MPQ])"
nf="tcleval([kuplet::nf MPQ])"
mult=1
model="tcleval([kuplet::model MPQ])"
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 170 0 1 {name=l57 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 2080 200 0 0 {name=l58 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 2120 230 0 1 {name=l59 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 2120 200 0 1 {name=l60 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2250 200 0 0 {name=MPR
L=0.15
W="tcleval([kuplet::wtotal MPR])"
nf="tcleval([kuplet::nf MPR])"
mult=1
model="tcleval([kuplet::model MPR])"
spiceprefix=X
}
C {devices/lab_pin.sym} 2270 170 0 1 {name=l61 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 2230 200 0 0 {name=l62 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 2270 230 0 1 {name=l63 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 2270 200 0 1 {name=l64 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 2400 400 0 0 {name=MNX
L=0.15
W="tcleval([kuplet::wtotal MNX])"
nf="tcleval([kuplet::nf MNX])"
mult=1
model="tcleval([kuplet::model MNX])"
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 370 0 1 {name=l65 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 2380 400 0 0 {name=l66 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 2420 430 0 1 {name=l67 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 2420 400 0 1 {name=l68 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2550 200 0 0 {name=MPX
L=0.15
W="tcleval([kuplet::wtotal MPX])"
nf="tcleval([kuplet::nf MPX])"
mult=1
model="tcleval([kuplet::model MPX])"
spiceprefix=X
}
C {devices/lab_pin.sym} 2570 170 0 1 {name=l69 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 2530 200 0 0 {name=l70 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 2570 230 0 1 {name=l71 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 2570 200 0 1 {name=l72 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 2700 400 0 0 {name=MNY
L=0.15
W="tcleval([kuplet::wtotal MNY])"
nf="tcleval([kuplet::nf MNY])"
mult=1
model="tcleval([kuplet::model MNY])"
spiceprefix=X
}
C {devices/lab_pin.sym} 2720 370 0 1 {name=l73 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 2680 400 0 0 {name=l74 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 2720 430 0 1 {name=l75 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 2720 400 0 1 {name=l76 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2850 200 0 0 {name=MPY
L=0.15
W="tcleval([kuplet::wtotal MPY])"
nf="tcleval([kuplet::nf MPY])"
mult=1
model="tcleval([kuplet::model MPY])"
spiceprefix=X
}
C {devices/lab_pin.sym} 2870 170 0 1 {name=l77 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 2830 200 0 0 {name=l78 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 2870 230 0 1 {name=l79 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 2870 200 0 1 {name=l80 sig_type=std_logic lab=VPB}

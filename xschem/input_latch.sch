v {xschem version=3.4.5 file_version=1.2
* made by xschem/place.py
}
G {}
K {}
V {}
S {}
E {}
T {input_latch - transparent input latch with reset (made by xschem/place.py)} -400 -560 0 0 0.4 0.4 {}
C {ipin.sym} -100 0 0 0 {name=p0 lab=D}
C {ipin.sym} -400 -460 0 0 {name=p1 lab=G}
C {ipin.sym} -400 -440 0 0 {name=p2 lab=GB}
C {ipin.sym} -400 -420 0 0 {name=p3 lab=RST}
C {opin.sym} 2040 10 0 0 {name=p4 lab=Q}
C {opin.sym} 1600 -460 0 0 {name=p5 lab=QB}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=VDDP}
C {iopin.sym} -400 -380 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 -360 0 0 {name=p8 lab=VSS}
C {inv.sym} 0 0 0 0 {name=XIN wn=0.42 wp=0.84 l=0.15 nf=1}
N 0 -40 0 -60 {lab=VDDP}
C {lab_pin.sym} 0 -60 3 0 {name=l1 sig_type=std_logic lab=VDDP}
N 20 -40 20 -60 {lab=VDD}
C {lab_pin.sym} 20 -60 0 1 {name=l2 sig_type=std_logic lab=VDD}
N 0 40 0 60 {lab=VSS}
C {lab_pin.sym} 0 60 3 0 {name=l3 sig_type=std_logic lab=VSS}
T {input stage, small pin load} -40 70 0 0 0.15 0.15 {}
N -100 0 -40 0 {lab=D}
C {lab_pin.sym} 40 0 0 1 {name=l4 sig_type=std_logic lab=din1}
C {inv.sym} 200 0 0 0 {name=XID0 wn=0.42 wp=0.42 l=0.15 nf=1}
N 200 -40 200 -60 {lab=VDDP}
C {lab_pin.sym} 200 -60 3 0 {name=l5 sig_type=std_logic lab=VDDP}
N 220 -40 220 -60 {lab=VDD}
C {lab_pin.sym} 220 -60 0 1 {name=l6 sig_type=std_logic lab=VDD}
N 200 40 200 60 {lab=VSS}
C {lab_pin.sym} 200 60 3 0 {name=l7 sig_type=std_logic lab=VSS}
T {delays D past the latch closing, negative hold} 160 70 0 0 0.15 0.15 {}
N 40 0 160 0 {lab=din1}
C {lab_pin.sym} 240 0 0 1 {name=l8 sig_type=std_logic lab=ID0}
C {inv.sym} 400 0 0 0 {name=XID1 wn=0.42 wp=0.42 l=0.15 nf=1}
N 400 -40 400 -60 {lab=VDDP}
C {lab_pin.sym} 400 -60 3 0 {name=l9 sig_type=std_logic lab=VDDP}
N 420 -40 420 -60 {lab=VDD}
C {lab_pin.sym} 420 -60 0 1 {name=l10 sig_type=std_logic lab=VDD}
N 400 40 400 60 {lab=VSS}
C {lab_pin.sym} 400 60 3 0 {name=l11 sig_type=std_logic lab=VSS}
N 240 0 360 0 {lab=ID0}
C {lab_pin.sym} 440 0 0 1 {name=l12 sig_type=std_logic lab=ID1}
C {inv.sym} 600 0 0 0 {name=XID2 wn=0.42 wp=0.42 l=0.15 nf=1}
N 600 -40 600 -60 {lab=VDDP}
C {lab_pin.sym} 600 -60 3 0 {name=l13 sig_type=std_logic lab=VDDP}
N 620 -40 620 -60 {lab=VDD}
C {lab_pin.sym} 620 -60 0 1 {name=l14 sig_type=std_logic lab=VDD}
N 600 40 600 60 {lab=VSS}
C {lab_pin.sym} 600 60 3 0 {name=l15 sig_type=std_logic lab=VSS}
N 440 0 560 0 {lab=ID1}
C {lab_pin.sym} 640 0 0 1 {name=l16 sig_type=std_logic lab=ID2}
C {inv.sym} 800 0 0 0 {name=XID3 wn=0.42 wp=0.42 l=0.15 nf=1}
N 800 -40 800 -60 {lab=VDDP}
C {lab_pin.sym} 800 -60 3 0 {name=l17 sig_type=std_logic lab=VDDP}
N 820 -40 820 -60 {lab=VDD}
C {lab_pin.sym} 820 -60 0 1 {name=l18 sig_type=std_logic lab=VDD}
N 800 40 800 60 {lab=VSS}
C {lab_pin.sym} 800 60 3 0 {name=l19 sig_type=std_logic lab=VSS}
N 640 0 760 0 {lab=ID2}
C {lab_pin.sym} 840 0 0 1 {name=l20 sig_type=std_logic lab=din}
C {sky130_fd_pr/pfet_01v8.sym} 1180 -80 0 0 {name=MPT L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1160 -80 1140 -80 {lab=GB}
C {lab_pin.sym} 1140 -80 0 0 {name=l21 sig_type=std_logic lab=GB}
N 1200 -80 1220 -80 {lab=VDD}
C {lab_pin.sym} 1220 -80 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1180 80 0 0 {name=MNT L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1160 80 1140 80 {lab=G}
C {lab_pin.sym} 1140 80 0 0 {name=l23 sig_type=std_logic lab=G}
N 1200 80 1220 80 {lab=VSS}
C {lab_pin.sym} 1220 80 0 1 {name=l24 sig_type=std_logic lab=VSS}
N 1200 -50 1200 0 {lab=x}
N 1200 0 1200 50 {lab=x}
N 1200 -110 1120 -110 {lab=din}
N 1120 -110 1120 0 {lab=din}
N 1200 110 1120 110 {lab=din}
N 1120 110 1120 0 {lab=din}
T {transmission gate} 1240 -20 0 0 0.15 0.15 {}
N 840 0 1120 0 {lab=din}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -200 0 0 {name=MPF1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1300 -230 1300 -250 {lab=VDDP}
C {lab_pin.sym} 1300 -250 3 0 {name=l25 sig_type=std_logic lab=VDDP}
N 1300 -200 1320 -200 {lab=VDD}
C {lab_pin.sym} 1320 -200 0 1 {name=l26 sig_type=std_logic lab=VDD}
N 1260 -200 1240 -200 {lab=y}
C {lab_pin.sym} 1240 -200 0 0 {name=l27 sig_type=std_logic lab=y}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -100 0 0 {name=MPF2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1300 -100 1320 -100 {lab=VDD}
C {lab_pin.sym} 1320 -100 0 1 {name=l28 sig_type=std_logic lab=VDD}
N 1260 -100 1240 -100 {lab=G}
C {lab_pin.sym} 1240 -100 0 0 {name=l29 sig_type=std_logic lab=G}
C {sky130_fd_pr/nfet_01v8.sym} 1280 100 0 0 {name=MNF2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1300 100 1320 100 {lab=VSS}
C {lab_pin.sym} 1320 100 0 1 {name=l30 sig_type=std_logic lab=VSS}
N 1260 100 1240 100 {lab=GB}
C {lab_pin.sym} 1240 100 0 0 {name=l31 sig_type=std_logic lab=GB}
C {sky130_fd_pr/nfet_01v8.sym} 1280 200 0 0 {name=MNF1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1300 230 1300 250 {lab=VSS}
C {lab_pin.sym} 1300 250 3 0 {name=l32 sig_type=std_logic lab=VSS}
N 1300 200 1320 200 {lab=VSS}
C {lab_pin.sym} 1320 200 0 1 {name=l33 sig_type=std_logic lab=VSS}
N 1260 200 1240 200 {lab=y}
C {lab_pin.sym} 1240 200 0 0 {name=l34 sig_type=std_logic lab=y}
N 1300 -170 1300 -130 {lab=f1}
N 1300 130 1300 170 {lab=f2}
C {lab_pin.sym} 1300 -170 0 1 {name=l35 sig_type=std_logic lab=f1}
C {lab_pin.sym} 1300 130 0 1 {name=l36 sig_type=std_logic lab=f2}
N 1300 -70 1300 0 {lab=x}
N 1300 0 1300 70 {lab=x}
N 1200 0 1300 0 {lab=x}
C {lab_pin.sym} 1300 0 0 1 {name=l37 sig_type=std_logic lab=x}
T {MPF1, MPF2, MNF2, MNF1: keeper, on only when closed} 1340 220 0 0 0.15 0.15 {}
C {nor2.sym} 1500 10 0 0 {name=XS wn=0.42 wp=0.84}
N 1500 -30 1500 -50 {lab=VDDP}
C {lab_pin.sym} 1500 -50 3 0 {name=l38 sig_type=std_logic lab=VDDP}
N 1520 -30 1520 -50 {lab=VDD}
C {lab_pin.sym} 1520 -50 0 1 {name=l39 sig_type=std_logic lab=VDD}
N 1500 50 1500 70 {lab=VSS}
C {lab_pin.sym} 1500 70 3 0 {name=l40 sig_type=std_logic lab=VSS}
N 1460 20 1440 20 {lab=RST}
C {lab_pin.sym} 1440 20 0 0 {name=l41 sig_type=std_logic lab=RST}
T {storage NOR, RST forces Q low} 1460 80 0 0 0.15 0.15 {}
N 1300 0 1460 0 {lab=x}
C {lab_pin.sym} 1540 10 0 1 {name=l42 sig_type=std_logic lab=y}
C {inv.sym} 1700 10 0 0 {name=XB wn=0.42 wp=0.84 l=0.15 nf=1}
N 1700 -30 1700 -50 {lab=VDDP}
C {lab_pin.sym} 1700 -50 3 0 {name=l43 sig_type=std_logic lab=VDDP}
N 1720 -30 1720 -50 {lab=VDD}
C {lab_pin.sym} 1720 -50 0 1 {name=l44 sig_type=std_logic lab=VDD}
N 1700 50 1700 70 {lab=VSS}
C {lab_pin.sym} 1700 70 3 0 {name=l45 sig_type=std_logic lab=VSS}
T {drives two decoder gates} 1660 80 0 0 0.15 0.15 {}
N 1540 10 1660 10 {lab=y}
C {lab_pin.sym} 1740 10 0 1 {name=l46 sig_type=std_logic lab=QB}
C {inv.sym} 1900 10 0 0 {name=XO wn=0.42 wp=0.84 l=0.15 nf=1}
N 1900 -30 1900 -50 {lab=VDDP}
C {lab_pin.sym} 1900 -50 3 0 {name=l47 sig_type=std_logic lab=VDDP}
N 1920 -30 1920 -50 {lab=VDD}
C {lab_pin.sym} 1920 -50 0 1 {name=l48 sig_type=std_logic lab=VDD}
N 1900 50 1900 70 {lab=VSS}
C {lab_pin.sym} 1900 70 3 0 {name=l49 sig_type=std_logic lab=VSS}
T {drives two decoder gates} 1860 80 0 0 0.15 0.15 {}
N 1740 10 1860 10 {lab=QB}
C {lab_pin.sym} 1940 10 0 1 {name=l50 sig_type=std_logic lab=Q}
N 1940 10 2040 10 {lab=Q}

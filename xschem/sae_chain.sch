v {xschem version=3.4.5 file_version=1.2
* made by xschem/place.py
}
G {}
K {}
V {}
S {}
E {}
T {sae_chain - word-line window, ISO and SAE timing (made by xschem/place.py)} -400 -560 0 0 0.4 0.4 {}
C {ipin.sym} -100 0 0 0 {name=p0 lab=RCLK}
C {ipin.sym} -100 200 0 0 {name=p1 lab=MODE}
C {opin.sym} 1800 200 0 0 {name=p2 lab=RD_N}
C {opin.sym} 1240 570 0 0 {name=p3 lab=ISO}
C {opin.sym} 400 800 0 0 {name=p4 lab=SAE}
C {iopin.sym} -400 -460 0 0 {name=p5 lab=VDDP}
C {iopin.sym} -400 -440 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -420 0 0 {name=p7 lab=VSS}
C {inv.sym} 0 0 0 0 {name=XF0 wn=0.42 wp=0.42 l=0.15 nf=1}
N 0 -40 0 -60 {lab=VDDP}
C {lab_pin.sym} 0 -60 3 0 {name=l1 sig_type=std_logic lab=VDDP}
N 20 -40 20 -60 {lab=VDD}
C {lab_pin.sym} 20 -60 0 1 {name=l2 sig_type=std_logic lab=VDD}
N 0 40 0 60 {lab=VSS}
C {lab_pin.sym} 0 60 3 0 {name=l3 sig_type=std_logic lab=VSS}
T {FAST window: the word line's 10-90% rise under a third of it at sf_cold} -40 70 0 0 0.15 0.15 {}
N -100 0 -40 0 {lab=RCLK}
C {lab_pin.sym} 40 0 0 1 {name=l4 sig_type=std_logic lab=F0}
C {inv.sym} 200 0 0 0 {name=XF1 wn=0.42 wp=0.42 l=0.15 nf=1}
N 200 -40 200 -60 {lab=VDDP}
C {lab_pin.sym} 200 -60 3 0 {name=l5 sig_type=std_logic lab=VDDP}
N 220 -40 220 -60 {lab=VDD}
C {lab_pin.sym} 220 -60 0 1 {name=l6 sig_type=std_logic lab=VDD}
N 200 40 200 60 {lab=VSS}
C {lab_pin.sym} 200 60 3 0 {name=l7 sig_type=std_logic lab=VSS}
N 40 0 160 0 {lab=F0}
C {lab_pin.sym} 240 0 0 1 {name=l8 sig_type=std_logic lab=fast}
C {nand2.sym} 400 10 0 0 {name=XHF wn=0.42 wp=0.42}
N 400 -30 400 -50 {lab=VDDP}
C {lab_pin.sym} 400 -50 3 0 {name=l9 sig_type=std_logic lab=VDDP}
N 420 -30 420 -50 {lab=VDD}
C {lab_pin.sym} 420 -50 0 1 {name=l10 sig_type=std_logic lab=VDD}
N 400 50 400 70 {lab=VSS}
C {lab_pin.sym} 400 70 3 0 {name=l11 sig_type=std_logic lab=VSS}
N 360 20 340 20 {lab=MODE}
C {lab_pin.sym} 340 20 0 0 {name=l12 sig_type=std_logic lab=MODE}
T {FAST release} 360 80 0 0 0.15 0.15 {}
N 240 0 360 0 {lab=fast}
C {lab_pin.sym} 440 10 0 1 {name=l13 sig_type=std_logic lab=hold_fast}
C {inv.sym} 0 200 0 0 {name=XM wn=0.42 wp=0.42 l=0.15 nf=1}
N 0 160 0 140 {lab=VDDP}
C {lab_pin.sym} 0 140 3 0 {name=l14 sig_type=std_logic lab=VDDP}
N 20 160 20 140 {lab=VDD}
C {lab_pin.sym} 20 140 0 1 {name=l15 sig_type=std_logic lab=VDD}
N 0 240 0 260 {lab=VSS}
C {lab_pin.sym} 0 260 3 0 {name=l16 sig_type=std_logic lab=VSS}
T {mode select} -40 270 0 0 0.15 0.15 {}
N -100 200 -40 200 {lab=MODE}
C {lab_pin.sym} 40 200 0 1 {name=l17 sig_type=std_logic lab=modeb}
C {nand2.sym} 0 400 0 0 {name=XSI wn=0.42 wp=0.42}
N 0 360 0 340 {lab=VDDP}
C {lab_pin.sym} 0 340 3 0 {name=l18 sig_type=std_logic lab=VDDP}
N 20 360 20 340 {lab=VDD}
C {lab_pin.sym} 20 340 0 1 {name=l19 sig_type=std_logic lab=VDD}
N 0 440 0 460 {lab=VSS}
C {lab_pin.sym} 0 460 3 0 {name=l20 sig_type=std_logic lab=VSS}
N -40 390 -60 390 {lab=fast}
C {lab_pin.sym} -60 390 0 0 {name=l21 sig_type=std_logic lab=fast}
N -40 410 -60 410 {lab=modeb}
C {lab_pin.sym} -60 410 0 0 {name=l22 sig_type=std_logic lab=modeb}
T {SAFE extension idle in FAST reads} -40 470 0 0 0.15 0.15 {}
C {lab_pin.sym} 40 400 0 1 {name=l23 sig_type=std_logic lab=safe_in}
C {inv.sym} 200 400 0 0 {name=XS0 wn=0.42 wp=0.42 l=0.15 nf=1}
N 200 360 200 340 {lab=VDDP}
C {lab_pin.sym} 200 340 3 0 {name=l24 sig_type=std_logic lab=VDDP}
N 220 360 220 340 {lab=VDD}
C {lab_pin.sym} 220 340 0 1 {name=l25 sig_type=std_logic lab=VDD}
N 200 440 200 460 {lab=VSS}
C {lab_pin.sym} 200 460 3 0 {name=l26 sig_type=std_logic lab=VSS}
T {SAFE pulse more than twice FAST} 160 470 0 0 0.15 0.15 {}
N 40 400 160 400 {lab=safe_in}
C {lab_pin.sym} 240 400 0 1 {name=l27 sig_type=std_logic lab=S0}
C {inv.sym} 400 400 0 0 {name=XS1 wn=0.42 wp=0.42 l=0.15 nf=1}
N 400 360 400 340 {lab=VDDP}
C {lab_pin.sym} 400 340 3 0 {name=l28 sig_type=std_logic lab=VDDP}
N 420 360 420 340 {lab=VDD}
C {lab_pin.sym} 420 340 0 1 {name=l29 sig_type=std_logic lab=VDD}
N 400 440 400 460 {lab=VSS}
C {lab_pin.sym} 400 460 3 0 {name=l30 sig_type=std_logic lab=VSS}
N 240 400 360 400 {lab=S0}
C {lab_pin.sym} 440 400 0 1 {name=l31 sig_type=std_logic lab=S1}
C {inv.sym} 600 400 0 0 {name=XS2 wn=0.42 wp=0.42 l=0.15 nf=1}
N 600 360 600 340 {lab=VDDP}
C {lab_pin.sym} 600 340 3 0 {name=l32 sig_type=std_logic lab=VDDP}
N 620 360 620 340 {lab=VDD}
C {lab_pin.sym} 620 340 0 1 {name=l33 sig_type=std_logic lab=VDD}
N 600 440 600 460 {lab=VSS}
C {lab_pin.sym} 600 460 3 0 {name=l34 sig_type=std_logic lab=VSS}
N 440 400 560 400 {lab=S1}
C {lab_pin.sym} 640 400 0 1 {name=l35 sig_type=std_logic lab=S2}
C {inv.sym} 800 400 0 0 {name=XS3 wn=0.42 wp=0.42 l=0.15 nf=1}
N 800 360 800 340 {lab=VDDP}
C {lab_pin.sym} 800 340 3 0 {name=l36 sig_type=std_logic lab=VDDP}
N 820 360 820 340 {lab=VDD}
C {lab_pin.sym} 820 340 0 1 {name=l37 sig_type=std_logic lab=VDD}
N 800 440 800 460 {lab=VSS}
C {lab_pin.sym} 800 460 3 0 {name=l38 sig_type=std_logic lab=VSS}
N 640 400 760 400 {lab=S2}
C {lab_pin.sym} 840 400 0 1 {name=l39 sig_type=std_logic lab=S3}
C {inv.sym} 1000 400 0 0 {name=XS4 wn=0.42 wp=0.42 l=0.15 nf=1}
N 1000 360 1000 340 {lab=VDDP}
C {lab_pin.sym} 1000 340 3 0 {name=l40 sig_type=std_logic lab=VDDP}
N 1020 360 1020 340 {lab=VDD}
C {lab_pin.sym} 1020 340 0 1 {name=l41 sig_type=std_logic lab=VDD}
N 1000 440 1000 460 {lab=VSS}
C {lab_pin.sym} 1000 460 3 0 {name=l42 sig_type=std_logic lab=VSS}
N 840 400 960 400 {lab=S3}
C {lab_pin.sym} 1040 400 0 1 {name=l43 sig_type=std_logic lab=safe}
C {nand2.sym} 1200 410 0 0 {name=XHS wn=0.42 wp=0.42}
N 1200 370 1200 350 {lab=VDDP}
C {lab_pin.sym} 1200 350 3 0 {name=l44 sig_type=std_logic lab=VDDP}
N 1220 370 1220 350 {lab=VDD}
C {lab_pin.sym} 1220 350 0 1 {name=l45 sig_type=std_logic lab=VDD}
N 1200 450 1200 470 {lab=VSS}
C {lab_pin.sym} 1200 470 3 0 {name=l46 sig_type=std_logic lab=VSS}
N 1160 420 1140 420 {lab=modeb}
C {lab_pin.sym} 1140 420 0 0 {name=l47 sig_type=std_logic lab=modeb}
T {SAFE release} 1160 480 0 0 0.15 0.15 {}
N 1040 400 1160 400 {lab=safe}
C {lab_pin.sym} 1240 410 0 1 {name=l48 sig_type=std_logic lab=hold_safe}
C {nand3.sym} 1600 200 0 0 {name=XW wn=6 wp=6}
N 1600 160 1600 140 {lab=VDDP}
C {lab_pin.sym} 1600 140 3 0 {name=l49 sig_type=std_logic lab=VDDP}
N 1620 160 1620 140 {lab=VDD}
C {lab_pin.sym} 1620 140 0 1 {name=l50 sig_type=std_logic lab=VDD}
N 1600 240 1600 260 {lab=VSS}
C {lab_pin.sym} 1600 260 3 0 {name=l51 sig_type=std_logic lab=VSS}
N 1560 180 1540 180 {lab=RCLK}
C {lab_pin.sym} 1540 180 0 0 {name=l52 sig_type=std_logic lab=RCLK}
N 1560 200 1540 200 {lab=hold_fast}
C {lab_pin.sym} 1540 200 0 0 {name=l53 sig_type=std_logic lab=hold_fast}
N 1560 220 1540 220 {lab=hold_safe}
C {lab_pin.sym} 1540 220 0 0 {name=l54 sig_type=std_logic lab=hold_safe}
T {square window edges into the 10/12 um ACLK gate} 1560 270 0 0 0.15 0.15 {}
C {lab_pin.sym} 1640 200 0 1 {name=l55 sig_type=std_logic lab=RD_N}
N 1640 200 1800 200 {lab=RD_N}
C {nand2.sym} 0 600 0 0 {name=XR wn=0.42 wp=0.42}
N 0 560 0 540 {lab=VDDP}
C {lab_pin.sym} 0 540 3 0 {name=l56 sig_type=std_logic lab=VDDP}
N 20 560 20 540 {lab=VDD}
C {lab_pin.sym} 20 540 0 1 {name=l57 sig_type=std_logic lab=VDD}
N 0 640 0 660 {lab=VSS}
C {lab_pin.sym} 0 660 3 0 {name=l58 sig_type=std_logic lab=VSS}
N -40 590 -60 590 {lab=hold_fast}
C {lab_pin.sym} -60 590 0 0 {name=l59 sig_type=std_logic lab=hold_fast}
N -40 610 -60 610 {lab=hold_safe}
C {lab_pin.sym} -60 610 0 0 {name=l60 sig_type=std_logic lab=hold_safe}
T {word line released} -40 670 0 0 0.15 0.15 {}
C {lab_pin.sym} 40 600 0 1 {name=l61 sig_type=std_logic lab=released}
C {inv.sym} 200 600 0 0 {name=XD0 wn=0.42 wp=0.42 l=0.15 nf=1}
N 200 560 200 540 {lab=VDDP}
C {lab_pin.sym} 200 540 3 0 {name=l62 sig_type=std_logic lab=VDDP}
N 220 560 220 540 {lab=VDD}
C {lab_pin.sym} 220 540 0 1 {name=l63 sig_type=std_logic lab=VDD}
N 200 640 200 660 {lab=VSS}
C {lab_pin.sym} 200 660 3 0 {name=l64 sig_type=std_logic lab=VSS}
T {word line falls, sense nodes settle} 160 670 0 0 0.15 0.15 {}
N 40 600 160 600 {lab=released}
C {lab_pin.sym} 240 600 0 1 {name=l65 sig_type=std_logic lab=D0}
C {inv.sym} 400 600 0 0 {name=XD1 wn=0.42 wp=0.42 l=0.15 nf=1}
N 400 560 400 540 {lab=VDDP}
C {lab_pin.sym} 400 540 3 0 {name=l66 sig_type=std_logic lab=VDDP}
N 420 560 420 540 {lab=VDD}
C {lab_pin.sym} 420 540 0 1 {name=l67 sig_type=std_logic lab=VDD}
N 400 640 400 660 {lab=VSS}
C {lab_pin.sym} 400 660 3 0 {name=l68 sig_type=std_logic lab=VSS}
N 240 600 360 600 {lab=D0}
C {lab_pin.sym} 440 600 0 1 {name=l69 sig_type=std_logic lab=settled_f}
C {nand2.sym} 600 610 0 0 {name=XIF wn=0.42 wp=0.42}
N 600 570 600 550 {lab=VDDP}
C {lab_pin.sym} 600 550 3 0 {name=l70 sig_type=std_logic lab=VDDP}
N 620 570 620 550 {lab=VDD}
C {lab_pin.sym} 620 550 0 1 {name=l71 sig_type=std_logic lab=VDD}
N 600 650 600 670 {lab=VSS}
C {lab_pin.sym} 600 670 3 0 {name=l72 sig_type=std_logic lab=VSS}
N 560 620 540 620 {lab=MODE}
C {lab_pin.sym} 540 620 0 0 {name=l73 sig_type=std_logic lab=MODE}
T {FAST: ISO once the split is there} 560 680 0 0 0.15 0.15 {}
N 440 600 560 600 {lab=settled_f}
C {lab_pin.sym} 640 610 0 1 {name=l74 sig_type=std_logic lab=iso_fast_n}
C {nand2.sym} 800 620 0 0 {name=XIJ wn=0.42 wp=0.42}
N 800 580 800 560 {lab=VDDP}
C {lab_pin.sym} 800 560 3 0 {name=l75 sig_type=std_logic lab=VDDP}
N 820 580 820 560 {lab=VDD}
C {lab_pin.sym} 820 560 0 1 {name=l76 sig_type=std_logic lab=VDD}
N 800 660 800 680 {lab=VSS}
C {lab_pin.sym} 800 680 3 0 {name=l77 sig_type=std_logic lab=VSS}
N 760 630 740 630 {lab=iso_safe_n}
C {lab_pin.sym} 740 630 0 0 {name=l78 sig_type=std_logic lab=iso_safe_n}
T {ISO from the selected tap} 760 690 0 0 0.15 0.15 {}
N 640 610 760 610 {lab=iso_fast_n}
C {lab_pin.sym} 840 620 0 1 {name=l79 sig_type=std_logic lab=settled}
C {nor2.sym} 1000 630 0 0 {name=XI wn=0.42 wp=0.84}
N 1000 590 1000 570 {lab=VDDP}
C {lab_pin.sym} 1000 570 3 0 {name=l80 sig_type=std_logic lab=VDDP}
N 1020 590 1020 570 {lab=VDD}
C {lab_pin.sym} 1020 570 0 1 {name=l81 sig_type=std_logic lab=VDD}
N 1000 670 1000 690 {lab=VSS}
C {lab_pin.sym} 1000 690 3 0 {name=l82 sig_type=std_logic lab=VSS}
N 960 640 940 640 {lab=SAE}
C {lab_pin.sym} 940 640 0 0 {name=l83 sig_type=std_logic lab=SAE}
T {ISO holds until SAE has fallen} 960 700 0 0 0.15 0.15 {}
N 840 620 960 620 {lab=settled}
C {lab_pin.sym} 1040 630 0 1 {name=l84 sig_type=std_logic lab=isob}
C {inv.sym} 1200 630 0 0 {name=XIB wn=0.84 wp=1.68 l=0.15 nf=1}
N 1200 590 1200 570 {lab=VDDP}
C {lab_pin.sym} 1200 570 3 0 {name=l85 sig_type=std_logic lab=VDDP}
N 1220 590 1220 570 {lab=VDD}
C {lab_pin.sym} 1220 570 0 1 {name=l86 sig_type=std_logic lab=VDD}
N 1200 670 1200 690 {lab=VSS}
C {lab_pin.sym} 1200 690 3 0 {name=l87 sig_type=std_logic lab=VSS}
T {drives 32 pass gates of 0.6 um and wire} 1160 700 0 0 0.15 0.15 {}
N 1040 630 1160 630 {lab=isob}
C {lab_pin.sym} 1240 630 0 1 {name=l88 sig_type=std_logic lab=ISO}
C {inv.sym} 1400 630 0 0 {name=XID0 wn=0.42 wp=0.42 l=0.15 nf=1}
N 1400 590 1400 570 {lab=VDDP}
C {lab_pin.sym} 1400 570 3 0 {name=l89 sig_type=std_logic lab=VDDP}
N 1420 590 1420 570 {lab=VDD}
C {lab_pin.sym} 1420 570 0 1 {name=l90 sig_type=std_logic lab=VDD}
N 1400 670 1400 690 {lab=VSS}
C {lab_pin.sym} 1400 690 3 0 {name=l91 sig_type=std_logic lab=VSS}
T {SAE waits for ISO at the line end} 1360 700 0 0 0.15 0.15 {}
N 1240 630 1360 630 {lab=ISO}
C {lab_pin.sym} 1440 630 0 1 {name=l92 sig_type=std_logic lab=ID0}
C {inv.sym} 1600 630 0 0 {name=XID1 wn=0.42 wp=0.42 l=0.15 nf=1}
N 1600 590 1600 570 {lab=VDDP}
C {lab_pin.sym} 1600 570 3 0 {name=l93 sig_type=std_logic lab=VDDP}
N 1620 590 1620 570 {lab=VDD}
C {lab_pin.sym} 1620 570 0 1 {name=l94 sig_type=std_logic lab=VDD}
N 1600 670 1600 690 {lab=VSS}
C {lab_pin.sym} 1600 690 3 0 {name=l95 sig_type=std_logic lab=VSS}
N 1440 630 1560 630 {lab=ID0}
C {lab_pin.sym} 1640 630 0 1 {name=l96 sig_type=std_logic lab=iso_late}
N 1240 630 1240 570 {lab=ISO}
C {nand2.sym} 0 1000 0 0 {name=XIS wn=0.42 wp=0.42}
N 0 960 0 940 {lab=VDDP}
C {lab_pin.sym} 0 940 3 0 {name=l97 sig_type=std_logic lab=VDDP}
N 20 960 20 940 {lab=VDD}
C {lab_pin.sym} 20 940 0 1 {name=l98 sig_type=std_logic lab=VDD}
N 0 1040 0 1060 {lab=VSS}
C {lab_pin.sym} 0 1060 3 0 {name=l99 sig_type=std_logic lab=VSS}
N -40 990 -60 990 {lab=settled_f}
C {lab_pin.sym} -60 990 0 0 {name=l100 sig_type=std_logic lab=settled_f}
N -40 1010 -60 1010 {lab=modeb}
C {lab_pin.sym} -60 1010 0 0 {name=l101 sig_type=std_logic lab=modeb}
T {SAFE ISO extension, idle in FAST reads} -40 1070 0 0 0.15 0.15 {}
C {lab_pin.sym} 40 1000 0 1 {name=l102 sig_type=std_logic lab=iso_safe_in}
C {inv.sym} 200 1000 0 0 {name=XIS0 wn=0.42 wp=0.42 l=0.15 nf=1}
N 200 960 200 940 {lab=VDDP}
C {lab_pin.sym} 200 940 3 0 {name=l103 sig_type=std_logic lab=VDDP}
N 220 960 220 940 {lab=VDD}
C {lab_pin.sym} 220 940 0 1 {name=l104 sig_type=std_logic lab=VDD}
N 200 1040 200 1060 {lab=VSS}
C {lab_pin.sym} 200 1060 3 0 {name=l105 sig_type=std_logic lab=VSS}
T {SAFE sense nodes settle nearer the isolation ceiling} 160 1070 0 0 0.15 0.15 {}
N 40 1000 160 1000 {lab=iso_safe_in}
C {lab_pin.sym} 240 1000 0 1 {name=l106 sig_type=std_logic lab=IS0}
C {inv.sym} 400 1000 0 0 {name=XIS1 wn=0.42 wp=0.42 l=0.15 nf=1}
N 400 960 400 940 {lab=VDDP}
C {lab_pin.sym} 400 940 3 0 {name=l107 sig_type=std_logic lab=VDDP}
N 420 960 420 940 {lab=VDD}
C {lab_pin.sym} 420 940 0 1 {name=l108 sig_type=std_logic lab=VDD}
N 400 1040 400 1060 {lab=VSS}
C {lab_pin.sym} 400 1060 3 0 {name=l109 sig_type=std_logic lab=VSS}
N 240 1000 360 1000 {lab=IS0}
C {lab_pin.sym} 440 1000 0 1 {name=l110 sig_type=std_logic lab=IS1}
C {inv.sym} 600 1000 0 0 {name=XIS2 wn=0.42 wp=0.42 l=0.15 nf=1}
N 600 960 600 940 {lab=VDDP}
C {lab_pin.sym} 600 940 3 0 {name=l111 sig_type=std_logic lab=VDDP}
N 620 960 620 940 {lab=VDD}
C {lab_pin.sym} 620 940 0 1 {name=l112 sig_type=std_logic lab=VDD}
N 600 1040 600 1060 {lab=VSS}
C {lab_pin.sym} 600 1060 3 0 {name=l113 sig_type=std_logic lab=VSS}
N 440 1000 560 1000 {lab=IS1}
C {lab_pin.sym} 640 1000 0 1 {name=l114 sig_type=std_logic lab=IS2}
C {inv.sym} 800 1000 0 0 {name=XIS3 wn=0.42 wp=0.42 l=0.15 nf=1}
N 800 960 800 940 {lab=VDDP}
C {lab_pin.sym} 800 940 3 0 {name=l115 sig_type=std_logic lab=VDDP}
N 820 960 820 940 {lab=VDD}
C {lab_pin.sym} 820 940 0 1 {name=l116 sig_type=std_logic lab=VDD}
N 800 1040 800 1060 {lab=VSS}
C {lab_pin.sym} 800 1060 3 0 {name=l117 sig_type=std_logic lab=VSS}
N 640 1000 760 1000 {lab=IS2}
C {lab_pin.sym} 840 1000 0 1 {name=l118 sig_type=std_logic lab=IS3}
C {inv.sym} 1000 1000 0 0 {name=XIS4 wn=0.42 wp=0.42 l=0.15 nf=1}
N 1000 960 1000 940 {lab=VDDP}
C {lab_pin.sym} 1000 940 3 0 {name=l119 sig_type=std_logic lab=VDDP}
N 1020 960 1020 940 {lab=VDD}
C {lab_pin.sym} 1020 940 0 1 {name=l120 sig_type=std_logic lab=VDD}
N 1000 1040 1000 1060 {lab=VSS}
C {lab_pin.sym} 1000 1060 3 0 {name=l121 sig_type=std_logic lab=VSS}
N 840 1000 960 1000 {lab=IS3}
C {lab_pin.sym} 1040 1000 0 1 {name=l122 sig_type=std_logic lab=IS4}
C {inv.sym} 1200 1000 0 0 {name=XIS5 wn=0.42 wp=0.42 l=0.15 nf=1}
N 1200 960 1200 940 {lab=VDDP}
C {lab_pin.sym} 1200 940 3 0 {name=l123 sig_type=std_logic lab=VDDP}
N 1220 960 1220 940 {lab=VDD}
C {lab_pin.sym} 1220 940 0 1 {name=l124 sig_type=std_logic lab=VDD}
N 1200 1040 1200 1060 {lab=VSS}
C {lab_pin.sym} 1200 1060 3 0 {name=l125 sig_type=std_logic lab=VSS}
N 1040 1000 1160 1000 {lab=IS4}
C {lab_pin.sym} 1240 1000 0 1 {name=l126 sig_type=std_logic lab=iso_safe_n}
C {nand2.sym} 0 800 0 0 {name=XE wn=0.84 wp=0.84}
N 0 760 0 740 {lab=VDDP}
C {lab_pin.sym} 0 740 3 0 {name=l127 sig_type=std_logic lab=VDDP}
N 20 760 20 740 {lab=VDD}
C {lab_pin.sym} 20 740 0 1 {name=l128 sig_type=std_logic lab=VDD}
N 0 840 0 860 {lab=VSS}
C {lab_pin.sym} 0 860 3 0 {name=l129 sig_type=std_logic lab=VSS}
N -40 790 -60 790 {lab=released}
C {lab_pin.sym} -60 790 0 0 {name=l130 sig_type=std_logic lab=released}
N -40 810 -60 810 {lab=iso_late}
C {lab_pin.sym} -60 810 0 0 {name=l131 sig_type=std_logic lab=iso_late}
T {SAE falls first with RCLK} -40 870 0 0 0.15 0.15 {}
C {lab_pin.sym} 40 800 0 1 {name=l132 sig_type=std_logic lab=saeb}
C {inv.sym} 200 800 0 0 {name=XEB wn=0.84 wp=1.68 l=0.15 nf=1}
N 200 760 200 740 {lab=VDDP}
C {lab_pin.sym} 200 740 3 0 {name=l133 sig_type=std_logic lab=VDDP}
N 220 760 220 740 {lab=VDD}
C {lab_pin.sym} 220 740 0 1 {name=l134 sig_type=std_logic lab=VDD}
N 200 840 200 860 {lab=VSS}
C {lab_pin.sym} 200 860 3 0 {name=l135 sig_type=std_logic lab=VSS}
T {drives 16 tails and latch feet} 160 870 0 0 0.15 0.15 {}
N 40 800 160 800 {lab=saeb}
C {lab_pin.sym} 240 800 0 1 {name=l136 sig_type=std_logic lab=SAE}
N 240 800 400 800 {lab=SAE}

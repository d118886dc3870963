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
C {opin.sym} 1640 550 0 0 {name=p3 lab=ISO}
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
C {lab_pin.sym} 440 600 0 1 {name=l69 sig_type=std_logic lab=D1}
C {inv.sym} 600 600 0 0 {name=XD2 wn=0.42 wp=0.42 l=0.15 nf=1}
N 600 560 600 540 {lab=VDDP}
C {lab_pin.sym} 600 540 3 0 {name=l70 sig_type=std_logic lab=VDDP}
N 620 560 620 540 {lab=VDD}
C {lab_pin.sym} 620 540 0 1 {name=l71 sig_type=std_logic lab=VDD}
N 600 640 600 660 {lab=VSS}
C {lab_pin.sym} 600 660 3 0 {name=l72 sig_type=std_logic lab=VSS}
N 440 600 560 600 {lab=D1}
C {lab_pin.sym} 640 600 0 1 {name=l73 sig_type=std_logic lab=D2}
C {inv.sym} 800 600 0 0 {name=XD3 wn=0.42 wp=0.42 l=0.15 nf=1}
N 800 560 800 540 {lab=VDDP}
C {lab_pin.sym} 800 540 3 0 {name=l74 sig_type=std_logic lab=VDDP}
N 820 560 820 540 {lab=VDD}
C {lab_pin.sym} 820 540 0 1 {name=l75 sig_type=std_logic lab=VDD}
N 800 640 800 660 {lab=VSS}
C {lab_pin.sym} 800 660 3 0 {name=l76 sig_type=std_logic lab=VSS}
N 640 600 760 600 {lab=D2}
C {lab_pin.sym} 840 600 0 1 {name=l77 sig_type=std_logic lab=D3}
C {inv.sym} 1000 600 0 0 {name=XD4 wn=0.42 wp=0.42 l=0.15 nf=1}
N 1000 560 1000 540 {lab=VDDP}
C {lab_pin.sym} 1000 540 3 0 {name=l78 sig_type=std_logic lab=VDDP}
N 1020 560 1020 540 {lab=VDD}
C {lab_pin.sym} 1020 540 0 1 {name=l79 sig_type=std_logic lab=VDD}
N 1000 640 1000 660 {lab=VSS}
C {lab_pin.sym} 1000 660 3 0 {name=l80 sig_type=std_logic lab=VSS}
N 840 600 960 600 {lab=D3}
C {lab_pin.sym} 1040 600 0 1 {name=l81 sig_type=std_logic lab=D4}
C {inv.sym} 1200 600 0 0 {name=XD5 wn=0.42 wp=0.42 l=0.15 nf=1}
N 1200 560 1200 540 {lab=VDDP}
C {lab_pin.sym} 1200 540 3 0 {name=l82 sig_type=std_logic lab=VDDP}
N 1220 560 1220 540 {lab=VDD}
C {lab_pin.sym} 1220 540 0 1 {name=l83 sig_type=std_logic lab=VDD}
N 1200 640 1200 660 {lab=VSS}
C {lab_pin.sym} 1200 660 3 0 {name=l84 sig_type=std_logic lab=VSS}
N 1040 600 1160 600 {lab=D4}
C {lab_pin.sym} 1240 600 0 1 {name=l85 sig_type=std_logic lab=settled}
C {nor2.sym} 1400 610 0 0 {name=XI wn=0.42 wp=0.84}
N 1400 570 1400 550 {lab=VDDP}
C {lab_pin.sym} 1400 550 3 0 {name=l86 sig_type=std_logic lab=VDDP}
N 1420 570 1420 550 {lab=VDD}
C {lab_pin.sym} 1420 550 0 1 {name=l87 sig_type=std_logic lab=VDD}
N 1400 650 1400 670 {lab=VSS}
C {lab_pin.sym} 1400 670 3 0 {name=l88 sig_type=std_logic lab=VSS}
N 1360 620 1340 620 {lab=SAE}
C {lab_pin.sym} 1340 620 0 0 {name=l89 sig_type=std_logic lab=SAE}
T {ISO holds until SAE has fallen} 1360 680 0 0 0.15 0.15 {}
N 1240 600 1360 600 {lab=settled}
C {lab_pin.sym} 1440 610 0 1 {name=l90 sig_type=std_logic lab=isob}
C {inv.sym} 1600 610 0 0 {name=XIB wn=0.84 wp=1.68 l=0.15 nf=1}
N 1600 570 1600 550 {lab=VDDP}
C {lab_pin.sym} 1600 550 3 0 {name=l91 sig_type=std_logic lab=VDDP}
N 1620 570 1620 550 {lab=VDD}
C {lab_pin.sym} 1620 550 0 1 {name=l92 sig_type=std_logic lab=VDD}
N 1600 650 1600 670 {lab=VSS}
C {lab_pin.sym} 1600 670 3 0 {name=l93 sig_type=std_logic lab=VSS}
T {drives 32 pass gates of 0.6 um and wire} 1560 680 0 0 0.15 0.15 {}
N 1440 610 1560 610 {lab=isob}
C {lab_pin.sym} 1640 610 0 1 {name=l94 sig_type=std_logic lab=ISO}
C {inv.sym} 1800 610 0 0 {name=XID0 wn=0.42 wp=0.42 l=0.15 nf=1}
N 1800 570 1800 550 {lab=VDDP}
C {lab_pin.sym} 1800 550 3 0 {name=l95 sig_type=std_logic lab=VDDP}
N 1820 570 1820 550 {lab=VDD}
C {lab_pin.sym} 1820 550 0 1 {name=l96 sig_type=std_logic lab=VDD}
N 1800 650 1800 670 {lab=VSS}
C {lab_pin.sym} 1800 670 3 0 {name=l97 sig_type=std_logic lab=VSS}
T {SAE waits for ISO at the line end} 1760 680 0 0 0.15 0.15 {}
N 1640 610 1760 610 {lab=ISO}
C {lab_pin.sym} 1840 610 0 1 {name=l98 sig_type=std_logic lab=ID0}
C {inv.sym} 2000 610 0 0 {name=XID1 wn=0.42 wp=0.42 l=0.15 nf=1}
N 2000 570 2000 550 {lab=VDDP}
C {lab_pin.sym} 2000 550 3 0 {name=l99 sig_type=std_logic lab=VDDP}
N 2020 570 2020 550 {lab=VDD}
C {lab_pin.sym} 2020 550 0 1 {name=l100 sig_type=std_logic lab=VDD}
N 2000 650 2000 670 {lab=VSS}
C {lab_pin.sym} 2000 670 3 0 {name=l101 sig_type=std_logic lab=VSS}
N 1840 610 1960 610 {lab=ID0}
C {lab_pin.sym} 2040 610 0 1 {name=l102 sig_type=std_logic lab=iso_late}
N 1640 610 1640 550 {lab=ISO}
C {nand2.sym} 0 800 0 0 {name=XE wn=0.84 wp=0.84}
N 0 760 0 740 {lab=VDDP}
C {lab_pin.sym} 0 740 3 0 {name=l103 sig_type=std_logic lab=VDDP}
N 20 760 20 740 {lab=VDD}
C {lab_pin.sym} 20 740 0 1 {name=l104 sig_type=std_logic lab=VDD}
N 0 840 0 860 {lab=VSS}
C {lab_pin.sym} 0 860 3 0 {name=l105 sig_type=std_logic lab=VSS}
N -40 790 -60 790 {lab=released}
C {lab_pin.sym} -60 790 0 0 {name=l106 sig_type=std_logic lab=released}
N -40 810 -60 810 {lab=iso_late}
C {lab_pin.sym} -60 810 0 0 {name=l107 sig_type=std_logic lab=iso_late}
T {SAE falls first with RCLK} -40 870 0 0 0.15 0.15 {}
C {lab_pin.sym} 40 800 0 1 {name=l108 sig_type=std_logic lab=saeb}
C {inv.sym} 200 800 0 0 {name=XEB wn=0.84 wp=1.68 l=0.15 nf=1}
N 200 760 200 740 {lab=VDDP}
C {lab_pin.sym} 200 740 3 0 {name=l109 sig_type=std_logic lab=VDDP}
N 220 760 220 740 {lab=VDD}
C {lab_pin.sym} 220 740 0 1 {name=l110 sig_type=std_logic lab=VDD}
N 200 840 200 860 {lab=VSS}
C {lab_pin.sym} 200 860 3 0 {name=l111 sig_type=std_logic lab=VSS}
T {drives 16 tails and latch feet} 160 870 0 0 0.15 0.15 {}
N 40 800 160 800 {lab=saeb}
C {lab_pin.sym} 240 800 0 1 {name=l112 sig_type=std_logic lab=SAE}
N 240 800 400 800 {lab=SAE}

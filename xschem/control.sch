v {xschem version=3.4.5 file_version=1.2
* made by xschem/place.py
}
G {}
K {}
V {}
S {}
E {}
T {control - clock gate, access clocks, precharge and latch gates (made by xschem/place.py)} -400 -560 0 0 0.4 0.4 {}
C {ipin.sym} -100 0 0 0 {name=p0 lab=CLK}
C {ipin.sym} -400 -460 0 0 {name=p1 lab=EN}
C {ipin.sym} -400 -440 0 0 {name=p2 lab=WE}
C {ipin.sym} -400 -420 0 0 {name=p3 lab=WEB}
C {ipin.sym} -400 -400 0 0 {name=p4 lab=RD_N}
C {opin.sym} 800 20 0 0 {name=p5 lab=RCLK}
C {opin.sym} 800 200 0 0 {name=p6 lab=WCLK}
C {opin.sym} 800 400 0 0 {name=p7 lab=ACLK}
C {opin.sym} 440 520 0 0 {name=p8 lab=PCH_N}
C {opin.sym} 400 900 0 0 {name=p9 lab=G}
C {opin.sym} 40 820 0 0 {name=p10 lab=GB}
C {opin.sym} 1200 1300 0 0 {name=p11 lab=GD}
C {opin.sym} 1200 900 0 0 {name=p12 lab=GDB}
C {iopin.sym} -400 -380 0 0 {name=p13 lab=VDDP}
C {iopin.sym} -400 -360 0 0 {name=p14 lab=VDD}
C {iopin.sym} -400 -340 0 0 {name=p15 lab=VSS}
C {inv.sym} 0 0 0 0 {name=XC wn=1.5 wp=3 l=0.15 nf=1}
N 0 -40 0 -60 {lab=VDDP}
C {lab_pin.sym} 0 -60 3 0 {name=l1 sig_type=std_logic lab=VDDP}
N 20 -40 20 -60 {lab=VDD}
C {lab_pin.sym} 20 -60 0 1 {name=l2 sig_type=std_logic lab=VDD}
N 0 40 0 60 {lab=VSS}
C {lab_pin.sym} 0 60 3 0 {name=l3 sig_type=std_logic lab=VSS}
T {short path closes the latches} -40 70 0 0 0.15 0.15 {}
N -100 0 -40 0 {lab=CLK}
C {lab_pin.sym} 40 0 0 1 {name=l4 sig_type=std_logic lab=clkn}
C {inv.sym} 200 0 0 0 {name=XC2 wn=0.84 wp=1.68 l=0.15 nf=1}
N 200 -40 200 -60 {lab=VDDP}
C {lab_pin.sym} 200 -60 3 0 {name=l5 sig_type=std_logic lab=VDDP}
N 220 -40 220 -60 {lab=VDD}
C {lab_pin.sym} 220 -60 0 1 {name=l6 sig_type=std_logic lab=VDD}
N 200 40 200 60 {lab=VSS}
C {lab_pin.sym} 200 60 3 0 {name=l7 sig_type=std_logic lab=VSS}
T {gating clock} 160 70 0 0 0.15 0.15 {}
N 40 0 160 0 {lab=clkn}
C {lab_pin.sym} 240 0 0 1 {name=l8 sig_type=std_logic lab=clki}
C {nand3.sym} 400 20 0 0 {name=XR wn=0.84 wp=0.84}
N 400 -20 400 -40 {lab=VDDP}
C {lab_pin.sym} 400 -40 3 0 {name=l9 sig_type=std_logic lab=VDDP}
N 420 -20 420 -40 {lab=VDD}
C {lab_pin.sym} 420 -40 0 1 {name=l10 sig_type=std_logic lab=VDD}
N 400 60 400 80 {lab=VSS}
C {lab_pin.sym} 400 80 3 0 {name=l11 sig_type=std_logic lab=VSS}
N 360 20 340 20 {lab=EN}
C {lab_pin.sym} 340 20 0 0 {name=l12 sig_type=std_logic lab=EN}
N 360 40 340 40 {lab=WEB}
C {lab_pin.sym} 340 40 0 0 {name=l13 sig_type=std_logic lab=WEB}
T {read clock gate} 360 90 0 0 0.15 0.15 {}
N 240 0 360 0 {lab=clki}
C {lab_pin.sym} 440 20 0 1 {name=l14 sig_type=std_logic lab=rclk_n}
C {inv.sym} 600 20 0 0 {name=XRB wn=0.84 wp=1.68 l=0.15 nf=1}
N 600 -20 600 -40 {lab=VDDP}
C {lab_pin.sym} 600 -40 3 0 {name=l15 sig_type=std_logic lab=VDDP}
N 620 -20 620 -40 {lab=VDD}
C {lab_pin.sym} 620 -40 0 1 {name=l16 sig_type=std_logic lab=VDD}
N 600 60 600 80 {lab=VSS}
C {lab_pin.sym} 600 80 3 0 {name=l17 sig_type=std_logic lab=VSS}
T {drives the SAE chain} 560 90 0 0 0.15 0.15 {}
N 440 20 560 20 {lab=rclk_n}
C {lab_pin.sym} 640 20 0 1 {name=l18 sig_type=std_logic lab=RCLK}
N 640 20 800 20 {lab=RCLK}
C {nand3.sym} 400 200 0 0 {name=XW wn=1.5 wp=1}
N 400 160 400 140 {lab=VDDP}
C {lab_pin.sym} 400 140 3 0 {name=l19 sig_type=std_logic lab=VDDP}
N 420 160 420 140 {lab=VDD}
C {lab_pin.sym} 420 140 0 1 {name=l20 sig_type=std_logic lab=VDD}
N 400 240 400 260 {lab=VSS}
C {lab_pin.sym} 400 260 3 0 {name=l21 sig_type=std_logic lab=VSS}
N 360 180 340 180 {lab=clki}
C {lab_pin.sym} 340 180 0 0 {name=l22 sig_type=std_logic lab=clki}
N 360 200 340 200 {lab=EN}
C {lab_pin.sym} 340 200 0 0 {name=l23 sig_type=std_logic lab=EN}
N 360 220 340 220 {lab=WE}
C {lab_pin.sym} 340 220 0 0 {name=l24 sig_type=std_logic lab=WE}
T {write clock gate} 360 270 0 0 0.15 0.15 {}
C {lab_pin.sym} 440 200 0 1 {name=l25 sig_type=std_logic lab=wclk_n}
C {inv.sym} 600 200 0 0 {name=XWB wn=3 wp=6 l=0.15 nf=2}
N 600 160 600 140 {lab=VDDP}
C {lab_pin.sym} 600 140 3 0 {name=l26 sig_type=std_logic lab=VDDP}
N 620 160 620 140 {lab=VDD}
C {lab_pin.sym} 620 140 0 1 {name=l27 sig_type=std_logic lab=VDD}
N 600 240 600 260 {lab=VSS}
C {lab_pin.sym} 600 260 3 0 {name=l28 sig_type=std_logic lab=VSS}
T {drives 16 write drivers} 560 270 0 0 0.15 0.15 {}
N 440 200 560 200 {lab=wclk_n}
C {lab_pin.sym} 640 200 0 1 {name=l29 sig_type=std_logic lab=WCLK}
N 640 200 800 200 {lab=WCLK}
C {nand2.sym} 400 400 0 0 {name=XA wn=10 wp=12}
N 400 360 400 340 {lab=VDDP}
C {lab_pin.sym} 400 340 3 0 {name=l30 sig_type=std_logic lab=VDDP}
N 420 360 420 340 {lab=VDD}
C {lab_pin.sym} 420 340 0 1 {name=l31 sig_type=std_logic lab=VDD}
N 400 440 400 460 {lab=VSS}
C {lab_pin.sym} 400 460 3 0 {name=l32 sig_type=std_logic lab=VSS}
N 360 390 340 390 {lab=RD_N}
C {lab_pin.sym} 340 390 0 0 {name=l33 sig_type=std_logic lab=RD_N}
N 360 410 340 410 {lab=wclk_n}
C {lab_pin.sym} 340 410 0 0 {name=l34 sig_type=std_logic lab=wclk_n}
T {sharp edges into the four 8/10 um gated predecoder gates} 360 470 0 0 0.15 0.15 {}
C {lab_pin.sym} 440 400 0 1 {name=l35 sig_type=std_logic lab=ACLK}
N 440 400 800 400 {lab=ACLK}
C {nand2.sym} 0 600 0 0 {name=XP1 wn=0.84 wp=0.84}
N 0 560 0 540 {lab=VDDP}
C {lab_pin.sym} 0 540 3 0 {name=l36 sig_type=std_logic lab=VDDP}
N 20 560 20 540 {lab=VDD}
C {lab_pin.sym} 20 540 0 1 {name=l37 sig_type=std_logic lab=VDD}
N 0 640 0 660 {lab=VSS}
C {lab_pin.sym} 0 660 3 0 {name=l38 sig_type=std_logic lab=VSS}
N -40 590 -60 590 {lab=rclk_n}
C {lab_pin.sym} -60 590 0 0 {name=l39 sig_type=std_logic lab=rclk_n}
N -40 610 -60 610 {lab=wclk_n}
C {lab_pin.sym} -60 610 0 0 {name=l40 sig_type=std_logic lab=wclk_n}
T {precharge off in any access} -40 670 0 0 0.15 0.15 {}
C {lab_pin.sym} 40 600 0 1 {name=l41 sig_type=std_logic lab=busy}
C {inv.sym} 200 600 0 0 {name=XP2 wn=0.84 wp=1.68 l=0.15 nf=1}
N 200 560 200 540 {lab=VDDP}
C {lab_pin.sym} 200 540 3 0 {name=l42 sig_type=std_logic lab=VDDP}
N 220 560 220 540 {lab=VDD}
C {lab_pin.sym} 220 540 0 1 {name=l43 sig_type=std_logic lab=VDD}
N 200 640 200 660 {lab=VSS}
C {lab_pin.sym} 200 660 3 0 {name=l44 sig_type=std_logic lab=VSS}
T {precharge buffer} 160 670 0 0 0.15 0.15 {}
N 40 600 160 600 {lab=busy}
C {lab_pin.sym} 240 600 0 1 {name=l45 sig_type=std_logic lab=idle}
C {inv.sym} 400 600 0 0 {name=XP3 wn=1.5 wp=3 l=0.15 nf=2}
N 400 560 400 540 {lab=VDDP}
C {lab_pin.sym} 400 540 3 0 {name=l46 sig_type=std_logic lab=VDDP}
N 420 560 420 540 {lab=VDD}
C {lab_pin.sym} 420 540 0 1 {name=l47 sig_type=std_logic lab=VDD}
N 400 640 400 660 {lab=VSS}
C {lab_pin.sym} 400 660 3 0 {name=l48 sig_type=std_logic lab=VSS}
T {drives 16 precharge cells ahead of the word line} 360 670 0 0 0.15 0.15 {}
N 240 600 360 600 {lab=idle}
C {lab_pin.sym} 440 600 0 1 {name=l49 sig_type=std_logic lab=PCH_N}
C {inv.sym} 600 600 0 0 {name=XH0 wn=0.42 wp=0.42 l=0.15 nf=1}
N 600 560 600 540 {lab=VDDP}
C {lab_pin.sym} 600 540 3 0 {name=l50 sig_type=std_logic lab=VDDP}
N 620 560 620 540 {lab=VDD}
C {lab_pin.sym} 620 540 0 1 {name=l51 sig_type=std_logic lab=VDD}
N 600 640 600 660 {lab=VSS}
C {lab_pin.sym} 600 660 3 0 {name=l52 sig_type=std_logic lab=VSS}
T {outlasts the word line fall} 560 670 0 0 0.15 0.15 {}
N 440 600 560 600 {lab=PCH_N}
C {lab_pin.sym} 640 600 0 1 {name=l53 sig_type=std_logic lab=H0}
C {inv.sym} 800 600 0 0 {name=XH1 wn=0.42 wp=0.42 l=0.15 nf=1}
N 800 560 800 540 {lab=VDDP}
C {lab_pin.sym} 800 540 3 0 {name=l54 sig_type=std_logic lab=VDDP}
N 820 560 820 540 {lab=VDD}
C {lab_pin.sym} 820 540 0 1 {name=l55 sig_type=std_logic lab=VDD}
N 800 640 800 660 {lab=VSS}
C {lab_pin.sym} 800 660 3 0 {name=l56 sig_type=std_logic lab=VSS}
N 640 600 760 600 {lab=H0}
C {lab_pin.sym} 840 600 0 1 {name=l57 sig_type=std_logic lab=H1}
C {inv.sym} 1000 600 0 0 {name=XH2 wn=0.42 wp=0.42 l=0.15 nf=1}
N 1000 560 1000 540 {lab=VDDP}
C {lab_pin.sym} 1000 540 3 0 {name=l58 sig_type=std_logic lab=VDDP}
N 1020 560 1020 540 {lab=VDD}
C {lab_pin.sym} 1020 540 0 1 {name=l59 sig_type=std_logic lab=VDD}
N 1000 640 1000 660 {lab=VSS}
C {lab_pin.sym} 1000 660 3 0 {name=l60 sig_type=std_logic lab=VSS}
N 840 600 960 600 {lab=H1}
C {lab_pin.sym} 1040 600 0 1 {name=l61 sig_type=std_logic lab=H2}
C {inv.sym} 1200 600 0 0 {name=XH3 wn=0.42 wp=0.42 l=0.15 nf=1}
N 1200 560 1200 540 {lab=VDDP}
C {lab_pin.sym} 1200 540 3 0 {name=l62 sig_type=std_logic lab=VDDP}
N 1220 560 1220 540 {lab=VDD}
C {lab_pin.sym} 1220 540 0 1 {name=l63 sig_type=std_logic lab=VDD}
N 1200 640 1200 660 {lab=VSS}
C {lab_pin.sym} 1200 660 3 0 {name=l64 sig_type=std_logic lab=VSS}
N 1040 600 1160 600 {lab=H2}
C {lab_pin.sym} 1240 600 0 1 {name=l65 sig_type=std_logic lab=busy_late}
C {inv.sym} 1400 600 0 0 {name=XH4 wn=0.42 wp=0.42 l=0.15 nf=1}
N 1400 560 1400 540 {lab=VDDP}
C {lab_pin.sym} 1400 540 3 0 {name=l66 sig_type=std_logic lab=VDDP}
N 1420 560 1420 540 {lab=VDD}
C {lab_pin.sym} 1420 540 0 1 {name=l67 sig_type=std_logic lab=VDD}
N 1400 640 1400 660 {lab=VSS}
C {lab_pin.sym} 1400 660 3 0 {name=l68 sig_type=std_logic lab=VSS}
T {latch reopen} 1360 670 0 0 0.15 0.15 {}
N 1240 600 1360 600 {lab=busy_late}
C {lab_pin.sym} 1440 600 0 1 {name=l69 sig_type=std_logic lab=done}
N 440 600 440 520 {lab=PCH_N}
C {nand2.sym} 0 900 0 0 {name=XG wn=3 wp=3}
N 0 860 0 840 {lab=VDDP}
C {lab_pin.sym} 0 840 3 0 {name=l70 sig_type=std_logic lab=VDDP}
N 20 860 20 840 {lab=VDD}
C {lab_pin.sym} 20 840 0 1 {name=l71 sig_type=std_logic lab=VDD}
N 0 940 0 960 {lab=VSS}
C {lab_pin.sym} 0 960 3 0 {name=l72 sig_type=std_logic lab=VSS}
N -40 890 -60 890 {lab=clkn}
C {lab_pin.sym} -60 890 0 0 {name=l73 sig_type=std_logic lab=clkn}
N -40 910 -60 910 {lab=done}
C {lab_pin.sym} -60 910 0 0 {name=l74 sig_type=std_logic lab=done}
T {closes 22 latches in writes, six in reads} -40 970 0 0 0.15 0.15 {}
C {lab_pin.sym} 40 900 0 1 {name=l75 sig_type=std_logic lab=GB}
C {inv.sym} 200 900 0 0 {name=XGI wn=2 wp=4 l=0.15 nf=1}
N 200 860 200 840 {lab=VDDP}
C {lab_pin.sym} 200 840 3 0 {name=l76 sig_type=std_logic lab=VDDP}
N 220 860 220 840 {lab=VDD}
C {lab_pin.sym} 220 840 0 1 {name=l77 sig_type=std_logic lab=VDD}
N 200 940 200 960 {lab=VSS}
C {lab_pin.sym} 200 960 3 0 {name=l78 sig_type=std_logic lab=VSS}
T {closes 22 latches in writes, six in reads} 160 970 0 0 0.15 0.15 {}
N 40 900 160 900 {lab=GB}
C {lab_pin.sym} 240 900 0 1 {name=l79 sig_type=std_logic lab=G}
N 240 900 400 900 {lab=G}
N 40 900 40 820 {lab=GB}
C {sky130_fd_pr/pfet_01v8.sym} 980 820 0 0 {name=MPGT L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 960 820 940 820 {lab=WEB}
C {lab_pin.sym} 940 820 0 0 {name=l80 sig_type=std_logic lab=WEB}
N 1000 820 1020 820 {lab=VDD}
C {lab_pin.sym} 1020 820 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 980 980 0 0 {name=MNGT L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 960 980 940 980 {lab=WE}
C {lab_pin.sym} 940 980 0 0 {name=l82 sig_type=std_logic lab=WE}
N 1000 980 1020 980 {lab=VSS}
C {lab_pin.sym} 1020 980 0 1 {name=l83 sig_type=std_logic lab=VSS}
N 1000 850 1000 900 {lab=GDB}
N 1000 900 1000 950 {lab=GDB}
N 1000 790 920 790 {lab=GB}
N 920 790 920 900 {lab=GB}
N 1000 1010 920 1010 {lab=GB}
N 920 1010 920 900 {lab=GB}
T {GB passed to the data latches in writes} 1040 880 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 900 0 0 {name=l84 sig_type=std_logic lab=GB}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1000 0 0 {name=MNGO L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1060 1000 1040 1000 {lab=WEB}
C {lab_pin.sym} 1040 1000 0 0 {name=l85 sig_type=std_logic lab=WEB}
N 1100 1030 1100 1050 {lab=VSS}
C {lab_pin.sym} 1100 1050 3 0 {name=l86 sig_type=std_logic lab=VSS}
N 1100 1000 1120 1000 {lab=VSS}
C {lab_pin.sym} 1120 1000 0 1 {name=l87 sig_type=std_logic lab=VSS}
T {data latches held open in reads} 1140 1020 0 0 0.2 0.2 {}
N 1000 900 1100 900 {lab=GDB}
N 1100 900 1200 900 {lab=GDB}
N 1100 970 1100 900 {lab=GDB}
C {sky130_fd_pr/pfet_01v8.sym} 980 1220 0 0 {name=MPDT L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 960 1220 940 1220 {lab=WEB}
C {lab_pin.sym} 940 1220 0 0 {name=l88 sig_type=std_logic lab=WEB}
N 1000 1220 1020 1220 {lab=VDD}
C {lab_pin.sym} 1020 1220 0 1 {name=l89 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 980 1380 0 0 {name=MNDT L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 960 1380 940 1380 {lab=WE}
C {lab_pin.sym} 940 1380 0 0 {name=l90 sig_type=std_logic lab=WE}
N 1000 1380 1020 1380 {lab=VSS}
C {lab_pin.sym} 1020 1380 0 1 {name=l91 sig_type=std_logic lab=VSS}
N 1000 1250 1000 1300 {lab=GD}
N 1000 1300 1000 1350 {lab=GD}
N 1000 1190 920 1190 {lab=G}
N 920 1190 920 1300 {lab=G}
N 1000 1410 920 1410 {lab=G}
N 920 1410 920 1300 {lab=G}
T {G passed to the data latches in writes} 1040 1280 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 1300 0 0 {name=l92 sig_type=std_logic lab=G}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1200 0 0 {name=MPDO L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1060 1200 1040 1200 {lab=WE}
C {lab_pin.sym} 1040 1200 0 0 {name=l93 sig_type=std_logic lab=WE}
N 1100 1170 1100 1150 {lab=VDDP}
C {lab_pin.sym} 1100 1150 3 0 {name=l94 sig_type=std_logic lab=VDDP}
N 1100 1200 1120 1200 {lab=VDD}
C {lab_pin.sym} 1120 1200 0 1 {name=l95 sig_type=std_logic lab=VDD}
T {data latches held open in reads} 1140 1220 0 0 0.2 0.2 {}
N 1000 1300 1100 1300 {lab=GD}
N 1100 1300 1200 1300 {lab=GD}
N 1100 1230 1100 1300 {lab=GD}

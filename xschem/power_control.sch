v {xschem version=3.4.5 file_version=1.2
* made by xschem/place.py
}
G {}
K {}
V {}
S {}
E {}
T {power_control - power-down sequence, headers, discharge and clamps (made by xschem/place.py)} -400 -560 0 0 0.4 0.4 {}
C {ipin.sym} -100 0 0 0 {name=p0 lab=PD}
C {opin.sym} 840 390 0 0 {name=p1 lab=HDR_N}
C {opin.sym} 1140 10 0 0 {name=p2 lab=HDRS_N}
C {opin.sym} 1940 190 0 0 {name=p3 lab=QRST}
C {iopin.sym} 320 820 0 0 {name=p4 lab=VDDP}
C {iopin.sym} 120 1040 0 0 {name=p5 lab=WL0}
C {iopin.sym} 240 1040 0 0 {name=p6 lab=WL1}
C {iopin.sym} 360 1040 0 0 {name=p7 lab=WL2}
C {iopin.sym} 480 1040 0 0 {name=p8 lab=WL3}
C {iopin.sym} 600 1040 0 0 {name=p9 lab=WL4}
C {iopin.sym} 720 1040 0 0 {name=p10 lab=WL5}
C {iopin.sym} 840 1040 0 0 {name=p11 lab=WL6}
C {iopin.sym} 960 1040 0 0 {name=p12 lab=WL7}
C {iopin.sym} 1080 1040 0 0 {name=p13 lab=WL8}
C {iopin.sym} 1200 1040 0 0 {name=p14 lab=WL9}
C {iopin.sym} 1320 1040 0 0 {name=p15 lab=WL10}
C {iopin.sym} 1440 1040 0 0 {name=p16 lab=WL11}
C {iopin.sym} 1560 1040 0 0 {name=p17 lab=WL12}
C {iopin.sym} 1680 1040 0 0 {name=p18 lab=WL13}
C {iopin.sym} 1800 1040 0 0 {name=p19 lab=WL14}
C {iopin.sym} 1920 1040 0 0 {name=p20 lab=WL15}
C {iopin.sym} 120 1240 0 0 {name=p21 lab=Q0}
C {iopin.sym} 240 1240 0 0 {name=p22 lab=Q1}
C {iopin.sym} 360 1240 0 0 {name=p23 lab=Q2}
C {iopin.sym} 480 1240 0 0 {name=p24 lab=Q3}
C {iopin.sym} 600 1240 0 0 {name=p25 lab=Q4}
C {iopin.sym} 720 1240 0 0 {name=p26 lab=Q5}
C {iopin.sym} 840 1240 0 0 {name=p27 lab=Q6}
C {iopin.sym} 960 1240 0 0 {name=p28 lab=Q7}
C {iopin.sym} 1080 1240 0 0 {name=p29 lab=Q8}
C {iopin.sym} 1200 1240 0 0 {name=p30 lab=Q9}
C {iopin.sym} 1320 1240 0 0 {name=p31 lab=Q10}
C {iopin.sym} 1440 1240 0 0 {name=p32 lab=Q11}
C {iopin.sym} 1560 1240 0 0 {name=p33 lab=Q12}
C {iopin.sym} 1680 1240 0 0 {name=p34 lab=Q13}
C {iopin.sym} 1800 1240 0 0 {name=p35 lab=Q14}
C {iopin.sym} 1920 1240 0 0 {name=p36 lab=Q15}
C {iopin.sym} -400 -460 0 0 {name=p37 lab=VDD}
C {iopin.sym} -400 -440 0 0 {name=p38 lab=VSS}
C {inv.sym} 0 0 0 0 {name=XB0 wn=0.42 wp=0.84 l=0.15 nf=1}
N 0 -40 0 -60 {lab=VDD}
C {lab_pin.sym} 0 -60 3 0 {name=l1 sig_type=std_logic lab=VDD}
N 20 -40 20 -60 {lab=VDD}
C {lab_pin.sym} 20 -60 0 1 {name=l2 sig_type=std_logic lab=VDD}
N 0 40 0 60 {lab=VSS}
C {lab_pin.sym} 0 60 3 0 {name=l3 sig_type=std_logic lab=VSS}
T {PD buffer} -40 70 0 0 0.15 0.15 {}
N -100 0 -40 0 {lab=PD}
C {lab_pin.sym} 40 0 0 1 {name=l4 sig_type=std_logic lab=pdn}
C {inv.sym} 200 0 0 0 {name=XB1 wn=0.84 wp=1.68 l=0.15 nf=1}
N 200 -40 200 -60 {lab=VDD}
C {lab_pin.sym} 200 -60 3 0 {name=l5 sig_type=std_logic lab=VDD}
N 220 -40 220 -60 {lab=VDD}
C {lab_pin.sym} 220 -60 0 1 {name=l6 sig_type=std_logic lab=VDD}
N 200 40 200 60 {lab=VSS}
C {lab_pin.sym} 200 60 3 0 {name=l7 sig_type=std_logic lab=VSS}
T {PD buffer} 160 70 0 0 0.15 0.15 {}
N 40 0 160 0 {lab=pdn}
C {lab_pin.sym} 240 0 0 1 {name=l8 sig_type=std_logic lab=pdi}
C {inv.sym} 400 0 0 0 {name=XX0 wn=0.42 wp=0.84 l=0.15 nf=1}
N 400 -40 400 -60 {lab=VDD}
C {lab_pin.sym} 400 -60 3 0 {name=l9 sig_type=std_logic lab=VDD}
N 420 -40 420 -60 {lab=VDD}
C {lab_pin.sym} 420 -60 0 1 {name=l10 sig_type=std_logic lab=VDD}
N 400 40 400 60 {lab=VSS}
C {lab_pin.sym} 400 60 3 0 {name=l11 sig_type=std_logic lab=VSS}
T {holds the header off past the discharge} 360 70 0 0 0.15 0.15 {}
N 240 0 360 0 {lab=pdi}
C {lab_pin.sym} 440 0 0 1 {name=l12 sig_type=std_logic lab=X0}
C {inv.sym} 600 0 0 0 {name=XX1 wn=0.42 wp=0.84 l=0.15 nf=1}
N 600 -40 600 -60 {lab=VDD}
C {lab_pin.sym} 600 -60 3 0 {name=l13 sig_type=std_logic lab=VDD}
N 620 -40 620 -60 {lab=VDD}
C {lab_pin.sym} 620 -60 0 1 {name=l14 sig_type=std_logic lab=VDD}
N 600 40 600 60 {lab=VSS}
C {lab_pin.sym} 600 60 3 0 {name=l15 sig_type=std_logic lab=VSS}
N 440 0 560 0 {lab=X0}
C {lab_pin.sym} 640 0 0 1 {name=l16 sig_type=std_logic lab=pdx}
C {nand2.sym} 800 10 0 0 {name=XHN wn=0.84 wp=0.84}
N 800 -30 800 -50 {lab=VDD}
C {lab_pin.sym} 800 -50 3 0 {name=l17 sig_type=std_logic lab=VDD}
N 820 -30 820 -50 {lab=VDD}
C {lab_pin.sym} 820 -50 0 1 {name=l18 sig_type=std_logic lab=VDD}
N 800 50 800 70 {lab=VSS}
C {lab_pin.sym} 800 70 3 0 {name=l19 sig_type=std_logic lab=VSS}
N 760 20 740 20 {lab=pd_a}
C {lab_pin.sym} 740 20 0 0 {name=l20 sig_type=std_logic lab=pd_a}
T {headers off after reset} 760 80 0 0 0.15 0.15 {}
N 640 0 760 0 {lab=pdx}
C {lab_pin.sym} 840 10 0 1 {name=l21 sig_type=std_logic lab=hdr0}
C {inv.sym} 1000 10 0 0 {name=XHS wn=1 wp=2 l=0.15 nf=1}
N 1000 -30 1000 -50 {lab=VDD}
C {lab_pin.sym} 1000 -50 3 0 {name=l22 sig_type=std_logic lab=VDD}
N 1020 -30 1020 -50 {lab=VDD}
C {lab_pin.sym} 1020 -50 0 1 {name=l23 sig_type=std_logic lab=VDD}
N 1000 50 1000 70 {lab=VSS}
C {lab_pin.sym} 1000 70 3 0 {name=l24 sig_type=std_logic lab=VSS}
T {drives 48 um of small header gate} 960 80 0 0 0.15 0.15 {}
N 840 10 960 10 {lab=hdr0}
C {lab_pin.sym} 1040 10 0 1 {name=l25 sig_type=std_logic lab=HDRS_N}
N 1040 10 1140 10 {lab=HDRS_N}
C {inv.sym} 0 200 0 0 {name=XDA0 wn=0.42 wp=0.84 l=1 nf=1}
N 0 160 0 140 {lab=VDD}
C {lab_pin.sym} 0 140 3 0 {name=l26 sig_type=std_logic lab=VDD}
N 20 160 20 140 {lab=VDD}
C {lab_pin.sym} 20 140 0 1 {name=l27 sig_type=std_logic lab=VDD}
N 0 240 0 260 {lab=VSS}
C {lab_pin.sym} 0 260 3 0 {name=l28 sig_type=std_logic lab=VSS}
N -40 200 -60 200 {lab=pdi}
C {lab_pin.sym} -60 200 0 0 {name=l29 sig_type=std_logic lab=pdi}
T {latch reset before the header opens} -40 270 0 0 0.15 0.15 {}
C {lab_pin.sym} 40 200 0 1 {name=l30 sig_type=std_logic lab=DA0}
C {inv.sym} 200 200 0 0 {name=XDA1 wn=0.42 wp=0.84 l=1 nf=1}
N 200 160 200 140 {lab=VDD}
C {lab_pin.sym} 200 140 3 0 {name=l31 sig_type=std_logic lab=VDD}
N 220 160 220 140 {lab=VDD}
C {lab_pin.sym} 220 140 0 1 {name=l32 sig_type=std_logic lab=VDD}
N 200 240 200 260 {lab=VSS}
C {lab_pin.sym} 200 260 3 0 {name=l33 sig_type=std_logic lab=VSS}
N 40 200 160 200 {lab=DA0}
C {lab_pin.sym} 240 200 0 1 {name=l34 sig_type=std_logic lab=pd_a}
C {inv.sym} 400 200 0 0 {name=XDB0 wn=0.42 wp=0.84 l=1 nf=1}
N 400 160 400 140 {lab=VDD}
C {lab_pin.sym} 400 140 3 0 {name=l35 sig_type=std_logic lab=VDD}
N 420 160 420 140 {lab=VDD}
C {lab_pin.sym} 420 140 0 1 {name=l36 sig_type=std_logic lab=VDD}
N 400 240 400 260 {lab=VSS}
C {lab_pin.sym} 400 260 3 0 {name=l37 sig_type=std_logic lab=VSS}
T {discharge after the header is off} 360 270 0 0 0.15 0.15 {}
N 240 200 360 200 {lab=pd_a}
C {lab_pin.sym} 440 200 0 1 {name=l38 sig_type=std_logic lab=DB0}
C {inv.sym} 600 200 0 0 {name=XDB1 wn=0.42 wp=0.84 l=1 nf=1}
N 600 160 600 140 {lab=VDD}
C {lab_pin.sym} 600 140 3 0 {name=l39 sig_type=std_logic lab=VDD}
N 620 160 620 140 {lab=VDD}
C {lab_pin.sym} 620 140 0 1 {name=l40 sig_type=std_logic lab=VDD}
N 600 240 600 260 {lab=VSS}
C {lab_pin.sym} 600 260 3 0 {name=l41 sig_type=std_logic lab=VSS}
N 440 200 560 200 {lab=DB0}
C {lab_pin.sym} 640 200 0 1 {name=l42 sig_type=std_logic lab=pd_b}
C {inv.sym} 800 200 0 0 {name=XDM0 wn=0.42 wp=0.84 l=1 nf=1}
N 800 160 800 140 {lab=VDD}
C {lab_pin.sym} 800 140 3 0 {name=l43 sig_type=std_logic lab=VDD}
N 820 160 820 140 {lab=VDD}
C {lab_pin.sym} 820 140 0 1 {name=l44 sig_type=std_logic lab=VDD}
N 800 240 800 260 {lab=VSS}
C {lab_pin.sym} 800 260 3 0 {name=l45 sig_type=std_logic lab=VSS}
T {small header charges VDDP first} 760 270 0 0 0.15 0.15 {}
N 640 200 760 200 {lab=pd_b}
C {lab_pin.sym} 840 200 0 1 {name=l46 sig_type=std_logic lab=DM0}
C {inv.sym} 1000 200 0 0 {name=XDM1 wn=0.42 wp=0.84 l=1 nf=1}
N 1000 160 1000 140 {lab=VDD}
C {lab_pin.sym} 1000 140 3 0 {name=l47 sig_type=std_logic lab=VDD}
N 1020 160 1020 140 {lab=VDD}
C {lab_pin.sym} 1020 140 0 1 {name=l48 sig_type=std_logic lab=VDD}
N 1000 240 1000 260 {lab=VSS}
C {lab_pin.sym} 1000 260 3 0 {name=l49 sig_type=std_logic lab=VSS}
N 840 200 960 200 {lab=DM0}
C {lab_pin.sym} 1040 200 0 1 {name=l50 sig_type=std_logic lab=pd_m}
C {inv.sym} 1200 200 0 0 {name=XDW0 wn=0.42 wp=0.84 l=1 nf=1}
N 1200 160 1200 140 {lab=VDD}
C {lab_pin.sym} 1200 140 3 0 {name=l51 sig_type=std_logic lab=VDD}
N 1220 160 1220 140 {lab=VDD}
C {lab_pin.sym} 1220 140 0 1 {name=l52 sig_type=std_logic lab=VDD}
N 1200 240 1200 260 {lab=VSS}
C {lab_pin.sym} 1200 260 3 0 {name=l53 sig_type=std_logic lab=VSS}
T {VDDP within 5% before the release} 1160 270 0 0 0.15 0.15 {}
N 1040 200 1160 200 {lab=pd_m}
C {lab_pin.sym} 1240 200 0 1 {name=l54 sig_type=std_logic lab=DW0}
C {inv.sym} 1400 200 0 0 {name=XDW1 wn=0.42 wp=0.84 l=1 nf=1}
N 1400 160 1400 140 {lab=VDD}
C {lab_pin.sym} 1400 140 3 0 {name=l55 sig_type=std_logic lab=VDD}
N 1420 160 1420 140 {lab=VDD}
C {lab_pin.sym} 1420 140 0 1 {name=l56 sig_type=std_logic lab=VDD}
N 1400 240 1400 260 {lab=VSS}
C {lab_pin.sym} 1400 260 3 0 {name=l57 sig_type=std_logic lab=VSS}
N 1240 200 1360 200 {lab=DW0}
C {lab_pin.sym} 1440 200 0 1 {name=l58 sig_type=std_logic lab=pd_w}
C {nor2.sym} 1600 190 0 0 {name=XQR wn=0.42 wp=0.84}
N 1600 150 1600 130 {lab=VDD}
C {lab_pin.sym} 1600 130 3 0 {name=l59 sig_type=std_logic lab=VDD}
N 1620 150 1620 130 {lab=VDD}
C {lab_pin.sym} 1620 130 0 1 {name=l60 sig_type=std_logic lab=VDD}
N 1600 230 1600 250 {lab=VSS}
C {lab_pin.sym} 1600 250 3 0 {name=l61 sig_type=std_logic lab=VSS}
N 1560 180 1540 180 {lab=pdi}
C {lab_pin.sym} 1540 180 0 0 {name=l62 sig_type=std_logic lab=pdi}
T {reset from PD rise to wake end} 1560 260 0 0 0.15 0.15 {}
N 1440 200 1560 200 {lab=pd_w}
C {lab_pin.sym} 1640 190 0 1 {name=l63 sig_type=std_logic lab=qrst_n}
C {inv.sym} 1800 190 0 0 {name=XQB wn=1 wp=2 l=0.15 nf=1}
N 1800 150 1800 130 {lab=VDD}
C {lab_pin.sym} 1800 130 3 0 {name=l64 sig_type=std_logic lab=VDD}
N 1820 150 1820 130 {lab=VDD}
C {lab_pin.sym} 1820 130 0 1 {name=l65 sig_type=std_logic lab=VDD}
N 1800 230 1800 250 {lab=VSS}
C {lab_pin.sym} 1800 250 3 0 {name=l66 sig_type=std_logic lab=VSS}
T {drives 16 latch resets and EN} 1760 260 0 0 0.15 0.15 {}
N 1640 190 1760 190 {lab=qrst_n}
C {lab_pin.sym} 1840 190 0 1 {name=l67 sig_type=std_logic lab=QRST}
N 1840 190 1940 190 {lab=QRST}
C {inv.sym} 0 400 0 0 {name=XHM wn=0.42 wp=0.84 l=0.15 nf=1}
N 0 360 0 340 {lab=VDD}
C {lab_pin.sym} 0 340 3 0 {name=l68 sig_type=std_logic lab=VDD}
N 20 360 20 340 {lab=VDD}
C {lab_pin.sym} 20 340 0 1 {name=l69 sig_type=std_logic lab=VDD}
N 0 440 0 460 {lab=VSS}
C {lab_pin.sym} 0 460 3 0 {name=l70 sig_type=std_logic lab=VSS}
N -40 400 -60 400 {lab=pd_m}
C {lab_pin.sym} -60 400 0 0 {name=l71 sig_type=std_logic lab=pd_m}
T {main header waits for pd_m} -40 470 0 0 0.15 0.15 {}
C {lab_pin.sym} 40 400 0 1 {name=l72 sig_type=std_logic lab=pdm_n}
C {nand2.sym} 200 390 0 0 {name=XHG wn=0.84 wp=0.84}
N 200 350 200 330 {lab=VDD}
C {lab_pin.sym} 200 330 3 0 {name=l73 sig_type=std_logic lab=VDD}
N 220 350 220 330 {lab=VDD}
C {lab_pin.sym} 220 330 0 1 {name=l74 sig_type=std_logic lab=VDD}
N 200 430 200 450 {lab=VSS}
C {lab_pin.sym} 200 450 3 0 {name=l75 sig_type=std_logic lab=VSS}
N 160 380 140 380 {lab=hdr0}
C {lab_pin.sym} 140 380 0 0 {name=l76 sig_type=std_logic lab=hdr0}
T {main header on after the wait} 160 460 0 0 0.15 0.15 {}
N 40 400 160 400 {lab=pdm_n}
C {lab_pin.sym} 240 390 0 1 {name=l77 sig_type=std_logic lab=main0}
C {inv.sym} 400 390 0 0 {name=XH1 wn=2 wp=4 l=0.15 nf=1}
N 400 350 400 330 {lab=VDD}
C {lab_pin.sym} 400 330 3 0 {name=l78 sig_type=std_logic lab=VDD}
N 420 350 420 330 {lab=VDD}
C {lab_pin.sym} 420 330 0 1 {name=l79 sig_type=std_logic lab=VDD}
N 400 430 400 450 {lab=VSS}
C {lab_pin.sym} 400 450 3 0 {name=l80 sig_type=std_logic lab=VSS}
T {main header gate buffer} 360 460 0 0 0.15 0.15 {}
N 240 390 360 390 {lab=main0}
C {lab_pin.sym} 440 390 0 1 {name=l81 sig_type=std_logic lab=main1}
C {sky130_fd_pr/pfet_01v8.sym} 540 330 0 0 {name=MPH2 L=0.15 W=24 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
N 560 300 560 280 {lab=VDD}
C {lab_pin.sym} 560 280 3 0 {name=l82 sig_type=std_logic lab=VDD}
N 560 330 580 330 {lab=VDD}
C {lab_pin.sym} 580 330 0 1 {name=l83 sig_type=std_logic lab=VDD}
T {MPH2: main header off fast, before the discharge} 600 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 450 0 0 {name=MNH2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 560 480 560 500 {lab=VSS}
C {lab_pin.sym} 560 500 3 0 {name=l84 sig_type=std_logic lab=VSS}
N 560 450 580 450 {lab=VSS}
C {lab_pin.sym} 580 450 0 1 {name=l85 sig_type=std_logic lab=VSS}
T {MNH2: slow fall ramps the main header on} 600 470 0 0 0.2 0.2 {}
N 440 390 500 390 {lab=main1}
N 520 330 500 390 {lab=main1}
N 500 390 520 450 {lab=main1}
N 560 360 560 390 {lab=HDR_N}
N 560 390 560 420 {lab=HDR_N}
N 560 390 840 390 {lab=HDR_N}
C {nand2.sym} 0 700 0 0 {name=XDS wn=0.42 wp=0.84}
N 0 660 0 640 {lab=VDD}
C {lab_pin.sym} 0 640 3 0 {name=l86 sig_type=std_logic lab=VDD}
N 20 660 20 640 {lab=VDD}
C {lab_pin.sym} 20 640 0 1 {name=l87 sig_type=std_logic lab=VDD}
N 0 740 0 760 {lab=VSS}
C {lab_pin.sym} 0 760 3 0 {name=l88 sig_type=std_logic lab=VSS}
N -40 690 -60 690 {lab=pdi}
C {lab_pin.sym} -60 690 0 0 {name=l89 sig_type=std_logic lab=pdi}
N -40 710 -60 710 {lab=pd_b}
C {lab_pin.sym} -60 710 0 0 {name=l90 sig_type=std_logic lab=pd_b}
T {discharge on after header off} -40 770 0 0 0.15 0.15 {}
C {lab_pin.sym} 40 700 0 1 {name=l91 sig_type=std_logic lab=dis_n}
C {inv.sym} 200 700 0 0 {name=XDI wn=1 wp=2 l=0.15 nf=1}
N 200 660 200 640 {lab=VDD}
C {lab_pin.sym} 200 640 3 0 {name=l92 sig_type=std_logic lab=VDD}
N 220 660 220 640 {lab=VDD}
C {lab_pin.sym} 220 640 0 1 {name=l93 sig_type=std_logic lab=VDD}
N 200 740 200 760 {lab=VSS}
C {lab_pin.sym} 200 760 3 0 {name=l94 sig_type=std_logic lab=VSS}
T {discharge gate} 160 770 0 0 0.15 0.15 {}
N 40 700 160 700 {lab=dis_n}
C {lab_pin.sym} 240 700 0 1 {name=l95 sig_type=std_logic lab=dis}
C {nor2.sym} 400 710 0 0 {name=XCL wn=0.42 wp=0.84}
N 400 670 400 650 {lab=VDD}
C {lab_pin.sym} 400 650 3 0 {name=l96 sig_type=std_logic lab=VDD}
N 420 670 420 650 {lab=VDD}
C {lab_pin.sym} 420 650 0 1 {name=l97 sig_type=std_logic lab=VDD}
N 400 750 400 770 {lab=VSS}
C {lab_pin.sym} 400 770 3 0 {name=l98 sig_type=std_logic lab=VSS}
N 360 720 340 720 {lab=pd_w}
C {lab_pin.sym} 340 720 0 0 {name=l99 sig_type=std_logic lab=pd_w}
T {clamps until the wake delay ends} 360 780 0 0 0.15 0.15 {}
N 240 700 360 700 {lab=dis}
C {lab_pin.sym} 440 710 0 1 {name=l100 sig_type=std_logic lab=clamp_n}
C {inv.sym} 600 710 0 0 {name=XCB wn=2 wp=4 l=0.15 nf=1}
N 600 670 600 650 {lab=VDD}
C {lab_pin.sym} 600 650 3 0 {name=l101 sig_type=std_logic lab=VDD}
N 620 670 620 650 {lab=VDD}
C {lab_pin.sym} 620 650 0 1 {name=l102 sig_type=std_logic lab=VDD}
N 600 750 600 770 {lab=VSS}
C {lab_pin.sym} 600 770 3 0 {name=l103 sig_type=std_logic lab=VSS}
T {drives 32 clamps} 560 780 0 0 0.15 0.15 {}
N 440 710 560 710 {lab=clamp_n}
C {lab_pin.sym} 640 710 0 1 {name=l104 sig_type=std_logic lab=clamp}
C {sky130_fd_pr/nfet_01v8.sym} 300 880 0 0 {name=MDIS L=0.15 W=8 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
N 320 910 320 930 {lab=VSS}
C {lab_pin.sym} 320 930 3 0 {name=l105 sig_type=std_logic lab=VSS}
N 320 880 340 880 {lab=VSS}
C {lab_pin.sym} 340 880 0 1 {name=l106 sig_type=std_logic lab=VSS}
T {MDIS: VDDP under 1 mV within 30 ns of PD} 360 900 0 0 0.2 0.2 {}
N 240 700 240 880 {lab=dis}
N 240 880 280 880 {lab=dis}
N 320 850 320 820 {lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 100 1100 0 0 {name=MCW0 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 120 1130 120 1150 {lab=VSS}
C {lab_pin.sym} 120 1150 3 0 {name=l107 sig_type=std_logic lab=VSS}
N 120 1100 140 1100 {lab=VSS}
C {lab_pin.sym} 140 1100 0 1 {name=l108 sig_type=std_logic lab=VSS}
N 80 1100 60 1100 {lab=clamp}
C {lab_pin.sym} 60 1100 0 0 {name=l109 sig_type=std_logic lab=clamp}
N 120 1070 120 1040 {lab=WL0}
C {sky130_fd_pr/nfet_01v8.sym} 100 1300 0 0 {name=MCQ0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 120 1330 120 1350 {lab=VSS}
C {lab_pin.sym} 120 1350 3 0 {name=l110 sig_type=std_logic lab=VSS}
N 120 1300 140 1300 {lab=VSS}
C {lab_pin.sym} 140 1300 0 1 {name=l111 sig_type=std_logic lab=VSS}
N 80 1300 60 1300 {lab=clamp}
C {lab_pin.sym} 60 1300 0 0 {name=l112 sig_type=std_logic lab=clamp}
N 120 1270 120 1240 {lab=Q0}
C {sky130_fd_pr/nfet_01v8.sym} 220 1100 0 0 {name=MCW1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 240 1130 240 1150 {lab=VSS}
C {lab_pin.sym} 240 1150 3 0 {name=l113 sig_type=std_logic lab=VSS}
N 240 1100 260 1100 {lab=VSS}
C {lab_pin.sym} 260 1100 0 1 {name=l114 sig_type=std_logic lab=VSS}
N 200 1100 180 1100 {lab=clamp}
C {lab_pin.sym} 180 1100 0 0 {name=l115 sig_type=std_logic lab=clamp}
N 240 1070 240 1040 {lab=WL1}
C {sky130_fd_pr/nfet_01v8.sym} 220 1300 0 0 {name=MCQ1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 240 1330 240 1350 {lab=VSS}
C {lab_pin.sym} 240 1350 3 0 {name=l116 sig_type=std_logic lab=VSS}
N 240 1300 260 1300 {lab=VSS}
C {lab_pin.sym} 260 1300 0 1 {name=l117 sig_type=std_logic lab=VSS}
N 200 1300 180 1300 {lab=clamp}
C {lab_pin.sym} 180 1300 0 0 {name=l118 sig_type=std_logic lab=clamp}
N 240 1270 240 1240 {lab=Q1}
C {sky130_fd_pr/nfet_01v8.sym} 340 1100 0 0 {name=MCW2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 360 1130 360 1150 {lab=VSS}
C {lab_pin.sym} 360 1150 3 0 {name=l119 sig_type=std_logic lab=VSS}
N 360 1100 380 1100 {lab=VSS}
C {lab_pin.sym} 380 1100 0 1 {name=l120 sig_type=std_logic lab=VSS}
N 320 1100 300 1100 {lab=clamp}
C {lab_pin.sym} 300 1100 0 0 {name=l121 sig_type=std_logic lab=clamp}
N 360 1070 360 1040 {lab=WL2}
C {sky130_fd_pr/nfet_01v8.sym} 340 1300 0 0 {name=MCQ2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 360 1330 360 1350 {lab=VSS}
C {lab_pin.sym} 360 1350 3 0 {name=l122 sig_type=std_logic lab=VSS}
N 360 1300 380 1300 {lab=VSS}
C {lab_pin.sym} 380 1300 0 1 {name=l123 sig_type=std_logic lab=VSS}
N 320 1300 300 1300 {lab=clamp}
C {lab_pin.sym} 300 1300 0 0 {name=l124 sig_type=std_logic lab=clamp}
N 360 1270 360 1240 {lab=Q2}
C {sky130_fd_pr/nfet_01v8.sym} 460 1100 0 0 {name=MCW3 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 480 1130 480 1150 {lab=VSS}
C {lab_pin.sym} 480 1150 3 0 {name=l125 sig_type=std_logic lab=VSS}
N 480 1100 500 1100 {lab=VSS}
C {lab_pin.sym} 500 1100 0 1 {name=l126 sig_type=std_logic lab=VSS}
N 440 1100 420 1100 {lab=clamp}
C {lab_pin.sym} 420 1100 0 0 {name=l127 sig_type=std_logic lab=clamp}
N 480 1070 480 1040 {lab=WL3}
C {sky130_fd_pr/nfet_01v8.sym} 460 1300 0 0 {name=MCQ3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 480 1330 480 1350 {lab=VSS}
C {lab_pin.sym} 480 1350 3 0 {name=l128 sig_type=std_logic lab=VSS}
N 480 1300 500 1300 {lab=VSS}
C {lab_pin.sym} 500 1300 0 1 {name=l129 sig_type=std_logic lab=VSS}
N 440 1300 420 1300 {lab=clamp}
C {lab_pin.sym} 420 1300 0 0 {name=l130 sig_type=std_logic lab=clamp}
N 480 1270 480 1240 {lab=Q3}
C {sky130_fd_pr/nfet_01v8.sym} 580 1100 0 0 {name=MCW4 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 600 1130 600 1150 {lab=VSS}
C {lab_pin.sym} 600 1150 3 0 {name=l131 sig_type=std_logic lab=VSS}
N 600 1100 620 1100 {lab=VSS}
C {lab_pin.sym} 620 1100 0 1 {name=l132 sig_type=std_logic lab=VSS}
N 560 1100 540 1100 {lab=clamp}
C {lab_pin.sym} 540 1100 0 0 {name=l133 sig_type=std_logic lab=clamp}
N 600 1070 600 1040 {lab=WL4}
C {sky130_fd_pr/nfet_01v8.sym} 580 1300 0 0 {name=MCQ4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 600 1330 600 1350 {lab=VSS}
C {lab_pin.sym} 600 1350 3 0 {name=l134 sig_type=std_logic lab=VSS}
N 600 1300 620 1300 {lab=VSS}
C {lab_pin.sym} 620 1300 0 1 {name=l135 sig_type=std_logic lab=VSS}
N 560 1300 540 1300 {lab=clamp}
C {lab_pin.sym} 540 1300 0 0 {name=l136 sig_type=std_logic lab=clamp}
N 600 1270 600 1240 {lab=Q4}
C {sky130_fd_pr/nfet_01v8.sym} 700 1100 0 0 {name=MCW5 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 720 1130 720 1150 {lab=VSS}
C {lab_pin.sym} 720 1150 3 0 {name=l137 sig_type=std_logic lab=VSS}
N 720 1100 740 1100 {lab=VSS}
C {lab_pin.sym} 740 1100 0 1 {name=l138 sig_type=std_logic lab=VSS}
N 680 1100 660 1100 {lab=clamp}
C {lab_pin.sym} 660 1100 0 0 {name=l139 sig_type=std_logic lab=clamp}
N 720 1070 720 1040 {lab=WL5}
C {sky130_fd_pr/nfet_01v8.sym} 700 1300 0 0 {name=MCQ5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 720 1330 720 1350 {lab=VSS}
C {lab_pin.sym} 720 1350 3 0 {name=l140 sig_type=std_logic lab=VSS}
N 720 1300 740 1300 {lab=VSS}
C {lab_pin.sym} 740 1300 0 1 {name=l141 sig_type=std_logic lab=VSS}
N 680 1300 660 1300 {lab=clamp}
C {lab_pin.sym} 660 1300 0 0 {name=l142 sig_type=std_logic lab=clamp}
N 720 1270 720 1240 {lab=Q5}
C {sky130_fd_pr/nfet_01v8.sym} 820 1100 0 0 {name=MCW6 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 840 1130 840 1150 {lab=VSS}
C {lab_pin.sym} 840 1150 3 0 {name=l143 sig_type=std_logic lab=VSS}
N 840 1100 860 1100 {lab=VSS}
C {lab_pin.sym} 860 1100 0 1 {name=l144 sig_type=std_logic lab=VSS}
N 800 1100 780 1100 {lab=clamp}
C {lab_pin.sym} 780 1100 0 0 {name=l145 sig_type=std_logic lab=clamp}
N 840 1070 840 1040 {lab=WL6}
C {sky130_fd_pr/nfet_01v8.sym} 820 1300 0 0 {name=MCQ6 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 840 1330 840 1350 {lab=VSS}
C {lab_pin.sym} 840 1350 3 0 {name=l146 sig_type=std_logic lab=VSS}
N 840 1300 860 1300 {lab=VSS}
C {lab_pin.sym} 860 1300 0 1 {name=l147 sig_type=std_logic lab=VSS}
N 800 1300 780 1300 {lab=clamp}
C {lab_pin.sym} 780 1300 0 0 {name=l148 sig_type=std_logic lab=clamp}
N 840 1270 840 1240 {lab=Q6}
C {sky130_fd_pr/nfet_01v8.sym} 940 1100 0 0 {name=MCW7 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 960 1130 960 1150 {lab=VSS}
C {lab_pin.sym} 960 1150 3 0 {name=l149 sig_type=std_logic lab=VSS}
N 960 1100 980 1100 {lab=VSS}
C {lab_pin.sym} 980 1100 0 1 {name=l150 sig_type=std_logic lab=VSS}
N 920 1100 900 1100 {lab=clamp}
C {lab_pin.sym} 900 1100 0 0 {name=l151 sig_type=std_logic lab=clamp}
N 960 1070 960 1040 {lab=WL7}
C {sky130_fd_pr/nfet_01v8.sym} 940 1300 0 0 {name=MCQ7 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 960 1330 960 1350 {lab=VSS}
C {lab_pin.sym} 960 1350 3 0 {name=l152 sig_type=std_logic lab=VSS}
N 960 1300 980 1300 {lab=VSS}
C {lab_pin.sym} 980 1300 0 1 {name=l153 sig_type=std_logic lab=VSS}
N 920 1300 900 1300 {lab=clamp}
C {lab_pin.sym} 900 1300 0 0 {name=l154 sig_type=std_logic lab=clamp}
N 960 1270 960 1240 {lab=Q7}
C {sky130_fd_pr/nfet_01v8.sym} 1060 1100 0 0 {name=MCW8 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1080 1130 1080 1150 {lab=VSS}
C {lab_pin.sym} 1080 1150 3 0 {name=l155 sig_type=std_logic lab=VSS}
N 1080 1100 1100 1100 {lab=VSS}
C {lab_pin.sym} 1100 1100 0 1 {name=l156 sig_type=std_logic lab=VSS}
N 1040 1100 1020 1100 {lab=clamp}
C {lab_pin.sym} 1020 1100 0 0 {name=l157 sig_type=std_logic lab=clamp}
N 1080 1070 1080 1040 {lab=WL8}
C {sky130_fd_pr/nfet_01v8.sym} 1060 1300 0 0 {name=MCQ8 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1080 1330 1080 1350 {lab=VSS}
C {lab_pin.sym} 1080 1350 3 0 {name=l158 sig_type=std_logic lab=VSS}
N 1080 1300 1100 1300 {lab=VSS}
C {lab_pin.sym} 1100 1300 0 1 {name=l159 sig_type=std_logic lab=VSS}
N 1040 1300 1020 1300 {lab=clamp}
C {lab_pin.sym} 1020 1300 0 0 {name=l160 sig_type=std_logic lab=clamp}
N 1080 1270 1080 1240 {lab=Q8}
C {sky130_fd_pr/nfet_01v8.sym} 1180 1100 0 0 {name=MCW9 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1200 1130 1200 1150 {lab=VSS}
C {lab_pin.sym} 1200 1150 3 0 {name=l161 sig_type=std_logic lab=VSS}
N 1200 1100 1220 1100 {lab=VSS}
C {lab_pin.sym} 1220 1100 0 1 {name=l162 sig_type=std_logic lab=VSS}
N 1160 1100 1140 1100 {lab=clamp}
C {lab_pin.sym} 1140 1100 0 0 {name=l163 sig_type=std_logic lab=clamp}
N 1200 1070 1200 1040 {lab=WL9}
C {sky130_fd_pr/nfet_01v8.sym} 1180 1300 0 0 {name=MCQ9 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1200 1330 1200 1350 {lab=VSS}
C {lab_pin.sym} 1200 1350 3 0 {name=l164 sig_type=std_logic lab=VSS}
N 1200 1300 1220 1300 {lab=VSS}
C {lab_pin.sym} 1220 1300 0 1 {name=l165 sig_type=std_logic lab=VSS}
N 1160 1300 1140 1300 {lab=clamp}
C {lab_pin.sym} 1140 1300 0 0 {name=l166 sig_type=std_logic lab=clamp}
N 1200 1270 1200 1240 {lab=Q9}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1100 0 0 {name=MCW10 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1320 1130 1320 1150 {lab=VSS}
C {lab_pin.sym} 1320 1150 3 0 {name=l167 sig_type=std_logic lab=VSS}
N 1320 1100 1340 1100 {lab=VSS}
C {lab_pin.sym} 1340 1100 0 1 {name=l168 sig_type=std_logic lab=VSS}
N 1280 1100 1260 1100 {lab=clamp}
C {lab_pin.sym} 1260 1100 0 0 {name=l169 sig_type=std_logic lab=clamp}
N 1320 1070 1320 1040 {lab=WL10}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1300 0 0 {name=MCQ10 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1320 1330 1320 1350 {lab=VSS}
C {lab_pin.sym} 1320 1350 3 0 {name=l170 sig_type=std_logic lab=VSS}
N 1320 1300 1340 1300 {lab=VSS}
C {lab_pin.sym} 1340 1300 0 1 {name=l171 sig_type=std_logic lab=VSS}
N 1280 1300 1260 1300 {lab=clamp}
C {lab_pin.sym} 1260 1300 0 0 {name=l172 sig_type=std_logic lab=clamp}
N 1320 1270 1320 1240 {lab=Q10}
C {sky130_fd_pr/nfet_01v8.sym} 1420 1100 0 0 {name=MCW11 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1440 1130 1440 1150 {lab=VSS}
C {lab_pin.sym} 1440 1150 3 0 {name=l173 sig_type=std_logic lab=VSS}
N 1440 1100 1460 1100 {lab=VSS}
C {lab_pin.sym} 1460 1100 0 1 {name=l174 sig_type=std_logic lab=VSS}
N 1400 1100 1380 1100 {lab=clamp}
C {lab_pin.sym} 1380 1100 0 0 {name=l175 sig_type=std_logic lab=clamp}
N 1440 1070 1440 1040 {lab=WL11}
C {sky130_fd_pr/nfet_01v8.sym} 1420 1300 0 0 {name=MCQ11 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1440 1330 1440 1350 {lab=VSS}
C {lab_pin.sym} 1440 1350 3 0 {name=l176 sig_type=std_logic lab=VSS}
N 1440 1300 1460 1300 {lab=VSS}
C {lab_pin.sym} 1460 1300 0 1 {name=l177 sig_type=std_logic lab=VSS}
N 1400 1300 1380 1300 {lab=clamp}
C {lab_pin.sym} 1380 1300 0 0 {name=l178 sig_type=std_logic lab=clamp}
N 1440 1270 1440 1240 {lab=Q11}
C {sky130_fd_pr/nfet_01v8.sym} 1540 1100 0 0 {name=MCW12 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1560 1130 1560 1150 {lab=VSS}
C {lab_pin.sym} 1560 1150 3 0 {name=l179 sig_type=std_logic lab=VSS}
N 1560 1100 1580 1100 {lab=VSS}
C {lab_pin.sym} 1580 1100 0 1 {name=l180 sig_type=std_logic lab=VSS}
N 1520 1100 1500 1100 {lab=clamp}
C {lab_pin.sym} 1500 1100 0 0 {name=l181 sig_type=std_logic lab=clamp}
N 1560 1070 1560 1040 {lab=WL12}
C {sky130_fd_pr/nfet_01v8.sym} 1540 1300 0 0 {name=MCQ12 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1560 1330 1560 1350 {lab=VSS}
C {lab_pin.sym} 1560 1350 3 0 {name=l182 sig_type=std_logic lab=VSS}
N 1560 1300 1580 1300 {lab=VSS}
C {lab_pin.sym} 1580 1300 0 1 {name=l183 sig_type=std_logic lab=VSS}
N 1520 1300 1500 1300 {lab=clamp}
C {lab_pin.sym} 1500 1300 0 0 {name=l184 sig_type=std_logic lab=clamp}
N 1560 1270 1560 1240 {lab=Q12}
C {sky130_fd_pr/nfet_01v8.sym} 1660 1100 0 0 {name=MCW13 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1680 1130 1680 1150 {lab=VSS}
C {lab_pin.sym} 1680 1150 3 0 {name=l185 sig_type=std_logic lab=VSS}
N 1680 1100 1700 1100 {lab=VSS}
C {lab_pin.sym} 1700 1100 0 1 {name=l186 sig_type=std_logic lab=VSS}
N 1640 1100 1620 1100 {lab=clamp}
C {lab_pin.sym} 1620 1100 0 0 {name=l187 sig_type=std_logic lab=clamp}
N 1680 1070 1680 1040 {lab=WL13}
C {sky130_fd_pr/nfet_01v8.sym} 1660 1300 0 0 {name=MCQ13 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1680 1330 1680 1350 {lab=VSS}
C {lab_pin.sym} 1680 1350 3 0 {name=l188 sig_type=std_logic lab=VSS}
N 1680 1300 1700 1300 {lab=VSS}
C {lab_pin.sym} 1700 1300 0 1 {name=l189 sig_type=std_logic lab=VSS}
N 1640 1300 1620 1300 {lab=clamp}
C {lab_pin.sym} 1620 1300 0 0 {name=l190 sig_type=std_logic lab=clamp}
N 1680 1270 1680 1240 {lab=Q13}
C {sky130_fd_pr/nfet_01v8.sym} 1780 1100 0 0 {name=MCW14 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1800 1130 1800 1150 {lab=VSS}
C {lab_pin.sym} 1800 1150 3 0 {name=l191 sig_type=std_logic lab=VSS}
N 1800 1100 1820 1100 {lab=VSS}
C {lab_pin.sym} 1820 1100 0 1 {name=l192 sig_type=std_logic lab=VSS}
N 1760 1100 1740 1100 {lab=clamp}
C {lab_pin.sym} 1740 1100 0 0 {name=l193 sig_type=std_logic lab=clamp}
N 1800 1070 1800 1040 {lab=WL14}
C {sky130_fd_pr/nfet_01v8.sym} 1780 1300 0 0 {name=MCQ14 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1800 1330 1800 1350 {lab=VSS}
C {lab_pin.sym} 1800 1350 3 0 {name=l194 sig_type=std_logic lab=VSS}
N 1800 1300 1820 1300 {lab=VSS}
C {lab_pin.sym} 1820 1300 0 1 {name=l195 sig_type=std_logic lab=VSS}
N 1760 1300 1740 1300 {lab=clamp}
C {lab_pin.sym} 1740 1300 0 0 {name=l196 sig_type=std_logic lab=clamp}
N 1800 1270 1800 1240 {lab=Q14}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1100 0 0 {name=MCW15 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1920 1130 1920 1150 {lab=VSS}
C {lab_pin.sym} 1920 1150 3 0 {name=l197 sig_type=std_logic lab=VSS}
N 1920 1100 1940 1100 {lab=VSS}
C {lab_pin.sym} 1940 1100 0 1 {name=l198 sig_type=std_logic lab=VSS}
N 1880 1100 1860 1100 {lab=clamp}
C {lab_pin.sym} 1860 1100 0 0 {name=l199 sig_type=std_logic lab=clamp}
N 1920 1070 1920 1040 {lab=WL15}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1300 0 0 {name=MCQ15 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1920 1330 1920 1350 {lab=VSS}
C {lab_pin.sym} 1920 1350 3 0 {name=l200 sig_type=std_logic lab=VSS}
N 1920 1300 1940 1300 {lab=VSS}
C {lab_pin.sym} 1940 1300 0 1 {name=l201 sig_type=std_logic lab=VSS}
N 1880 1300 1860 1300 {lab=clamp}
C {lab_pin.sym} 1860 1300 0 0 {name=l202 sig_type=std_logic lab=clamp}
N 1920 1270 1920 1240 {lab=Q15}
T {MCW0 to MCW15 0.84 um: word line clamp} 80 1160 0 0 0.2 0.2 {}
T {MCQ0 to MCQ15 0.42 um: Q clamp} 80 1360 0 0 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2
* made by xschem/place.py
}
G {}
K {}
V {}
S {}
E {}
T {predecoder - gated 2-to-4 predecoder (made by xschem/place.py)} -400 -560 0 0 0.4 0.4 {}
C {ipin.sym} -400 -460 0 0 {name=p0 lab=A0}
C {ipin.sym} -400 -440 0 0 {name=p1 lab=A0B}
C {ipin.sym} -400 -420 0 0 {name=p2 lab=A1}
C {ipin.sym} -400 -400 0 0 {name=p3 lab=A1B}
C {ipin.sym} -400 -380 0 0 {name=p4 lab=G}
C {opin.sym} 600 -300 0 0 {name=p5 lab=Y0_N}
C {opin.sym} 600 -100 0 0 {name=p6 lab=Y1_N}
C {opin.sym} 600 100 0 0 {name=p7 lab=Y2_N}
C {opin.sym} 600 300 0 0 {name=p8 lab=Y3_N}
C {iopin.sym} -400 -360 0 0 {name=p9 lab=VDDP}
C {iopin.sym} -400 -340 0 0 {name=p10 lab=VDD}
C {iopin.sym} -400 -320 0 0 {name=p11 lab=VSS}
C {nand3.sym} 400 -300 0 0 {name=XD0 wn=8 wp=10}
N 400 -340 400 -360 {lab=VDDP}
C {lab_pin.sym} 400 -360 3 0 {name=l1 sig_type=std_logic lab=VDDP}
N 420 -340 420 -360 {lab=VDD}
C {lab_pin.sym} 420 -360 0 1 {name=l2 sig_type=std_logic lab=VDD}
N 400 -260 400 -240 {lab=VSS}
C {lab_pin.sym} 400 -240 3 0 {name=l3 sig_type=std_logic lab=VSS}
N 360 -320 340 -320 {lab=G}
C {lab_pin.sym} 340 -320 0 0 {name=l4 sig_type=std_logic lab=G}
N 360 -300 340 -300 {lab=A1B}
C {lab_pin.sym} 340 -300 0 0 {name=l5 sig_type=std_logic lab=A1B}
N 360 -280 340 -280 {lab=A0B}
C {lab_pin.sym} 340 -280 0 0 {name=l6 sig_type=std_logic lab=A0B}
T {gated by ACLK; sharp PA_N edges into four 20 um NOR pull-ups} 360 -230 0 0 0.15 0.15 {}
N 440 -300 600 -300 {lab=Y0_N}
C {nand3.sym} 400 -100 0 0 {name=XD1 wn=8 wp=10}
N 400 -140 400 -160 {lab=VDDP}
C {lab_pin.sym} 400 -160 3 0 {name=l7 sig_type=std_logic lab=VDDP}
N 420 -140 420 -160 {lab=VDD}
C {lab_pin.sym} 420 -160 0 1 {name=l8 sig_type=std_logic lab=VDD}
N 400 -60 400 -40 {lab=VSS}
C {lab_pin.sym} 400 -40 3 0 {name=l9 sig_type=std_logic lab=VSS}
N 360 -120 340 -120 {lab=G}
C {lab_pin.sym} 340 -120 0 0 {name=l10 sig_type=std_logic lab=G}
N 360 -100 340 -100 {lab=A1B}
C {lab_pin.sym} 340 -100 0 0 {name=l11 sig_type=std_logic lab=A1B}
N 360 -80 340 -80 {lab=A0}
C {lab_pin.sym} 340 -80 0 0 {name=l12 sig_type=std_logic lab=A0}
T {gated by ACLK; sharp PA_N edges into four 20 um NOR pull-ups} 360 -30 0 0 0.15 0.15 {}
N 440 -100 600 -100 {lab=Y1_N}
C {nand3.sym} 400 100 0 0 {name=XD2 wn=8 wp=10}
N 400 60 400 40 {lab=VDDP}
C {lab_pin.sym} 400 40 3 0 {name=l13 sig_type=std_logic lab=VDDP}
N 420 60 420 40 {lab=VDD}
C {lab_pin.sym} 420 40 0 1 {name=l14 sig_type=std_logic lab=VDD}
N 400 140 400 160 {lab=VSS}
C {lab_pin.sym} 400 160 3 0 {name=l15 sig_type=std_logic lab=VSS}
N 360 80 340 80 {lab=G}
C {lab_pin.sym} 340 80 0 0 {name=l16 sig_type=std_logic lab=G}
N 360 100 340 100 {lab=A1}
C {lab_pin.sym} 340 100 0 0 {name=l17 sig_type=std_logic lab=A1}
N 360 120 340 120 {lab=A0B}
C {lab_pin.sym} 340 120 0 0 {name=l18 sig_type=std_logic lab=A0B}
T {gated by ACLK; sharp PA_N edges into four 20 um NOR pull-ups} 360 170 0 0 0.15 0.15 {}
N 440 100 600 100 {lab=Y2_N}
C {nand3.sym} 400 300 0 0 {name=XD3 wn=8 wp=10}
N 400 260 400 240 {lab=VDDP}
C {lab_pin.sym} 400 240 3 0 {name=l19 sig_type=std_logic lab=VDDP}
N 420 260 420 240 {lab=VDD}
C {lab_pin.sym} 420 240 0 1 {name=l20 sig_type=std_logic lab=VDD}
N 400 340 400 360 {lab=VSS}
C {lab_pin.sym} 400 360 3 0 {name=l21 sig_type=std_logic lab=VSS}
N 360 280 340 280 {lab=G}
C {lab_pin.sym} 340 280 0 0 {name=l22 sig_type=std_logic lab=G}
N 360 300 340 300 {lab=A1}
C {lab_pin.sym} 340 300 0 0 {name=l23 sig_type=std_logic lab=A1}
N 360 320 340 320 {lab=A0}
C {lab_pin.sym} 340 320 0 0 {name=l24 sig_type=std_logic lab=A0}
T {gated by ACLK; sharp PA_N edges into four 20 um NOR pull-ups} 360 370 0 0 0.15 0.15 {}
N 440 300 600 300 {lab=Y3_N}

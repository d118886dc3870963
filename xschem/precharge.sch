v {xschem version=3.4.5 file_version=1.2
* made by xschem/place.py
}
G {}
K {}
V {}
S {}
E {}
T {precharge - bitline precharge and equalizer (made by xschem/place.py)} -400 -560 0 0 0.4 0.4 {}
C {iopin.sym} 0 120 0 0 {name=p0 lab=BL}
C {iopin.sym} 800 120 0 0 {name=p1 lab=BLB}
C {ipin.sym} 0 -60 0 0 {name=p2 lab=PCH_N}
C {iopin.sym} -400 -460 0 0 {name=p3 lab=VDDP}
C {iopin.sym} -400 -440 0 0 {name=p4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 180 -60 0 0 {name=MP1 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 200 -90 200 -110 {lab=VDDP}
C {lab_pin.sym} 200 -110 3 0 {name=l1 sig_type=std_logic lab=VDDP}
N 200 -60 220 -60 {lab=VDD}
C {lab_pin.sym} 220 -60 0 1 {name=l2 sig_type=std_logic lab=VDD}
T {restores a written bitline in 1.5 ns at ss_cold} 240 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 580 -60 0 0 {name=MP2 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 600 -90 600 -110 {lab=VDDP}
C {lab_pin.sym} 600 -110 3 0 {name=l3 sig_type=std_logic lab=VDDP}
N 600 -60 620 -60 {lab=VDD}
C {lab_pin.sym} 620 -60 0 1 {name=l4 sig_type=std_logic lab=VDD}
N 560 -60 540 -60 {lab=PCH_N}
C {lab_pin.sym} 540 -60 0 0 {name=l5 sig_type=std_logic lab=PCH_N}
C {sky130_fd_pr/pfet_01v8.sym} 380 60 0 0 {name=MEQ L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 400 60 420 60 {lab=VDD}
C {lab_pin.sym} 420 60 0 1 {name=l6 sig_type=std_logic lab=VDD}
N 360 60 340 60 {lab=PCH_N}
C {lab_pin.sym} 340 60 0 0 {name=l7 sig_type=std_logic lab=PCH_N}
T {equalize, smaller than precharge} 440 80 0 0 0.2 0.2 {}
N 0 -60 160 -60 {lab=PCH_N}
N 0 120 200 120 {lab=BL}
N 200 120 400 120 {lab=BL}
N 200 -30 200 120 {lab=BL}
N 400 90 400 120 {lab=BL}
N 600 -30 600 20 {lab=BLB}
N 600 20 600 120 {lab=BLB}
N 600 120 800 120 {lab=BLB}
N 400 30 400 20 {lab=BLB}
N 400 20 600 20 {lab=BLB}

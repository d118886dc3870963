v {xschem version=3.4.5 file_version=1.2
* made by xschem/place.py
}
G {}
K {}
V {}
S {}
E {}
T {write_driver - bitline pull-down for writes (made by xschem/place.py)} -400 -560 0 0 0.4 0.4 {}
C {iopin.sym} 300 -80 0 0 {name=p0 lab=BL}
C {iopin.sym} 500 -80 0 0 {name=p1 lab=BLB}
C {ipin.sym} -400 -460 0 0 {name=p2 lab=WCLK}
C {ipin.sym} -400 -440 0 0 {name=p3 lab=D}
C {ipin.sym} -400 -420 0 0 {name=p4 lab=DB}
C {iopin.sym} -400 -400 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 280 0 0 0 {name=MN1 L=0.15 W=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
N 300 0 320 0 {lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l1 sig_type=std_logic lab=VSS}
N 260 0 240 0 {lab=WCLK}
C {lab_pin.sym} 240 0 0 0 {name=l2 sig_type=std_logic lab=WCLK}
C {sky130_fd_pr/nfet_01v8.sym} 280 100 0 0 {name=MN2 L=0.15 W=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
N 300 100 320 100 {lab=VSS}
C {lab_pin.sym} 320 100 0 1 {name=l3 sig_type=std_logic lab=VSS}
N 260 100 240 100 {lab=DB}
C {lab_pin.sym} 240 100 0 0 {name=l4 sig_type=std_logic lab=DB}
N 300 130 300 150 {lab=VSS}
C {lab_pin.sym} 300 150 3 0 {name=l5 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 1 {name=MN3 L=0.15 W=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
N 500 0 480 0 {lab=VSS}
C {lab_pin.sym} 480 0 0 0 {name=l6 sig_type=std_logic lab=VSS}
N 540 0 560 0 {lab=WCLK}
C {lab_pin.sym} 560 0 0 1 {name=l7 sig_type=std_logic lab=WCLK}
C {sky130_fd_pr/nfet_01v8.sym} 520 100 0 1 {name=MN4 L=0.15 W=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
N 500 100 480 100 {lab=VSS}
C {lab_pin.sym} 480 100 0 0 {name=l8 sig_type=std_logic lab=VSS}
N 540 100 560 100 {lab=D}
C {lab_pin.sym} 560 100 0 1 {name=l9 sig_type=std_logic lab=D}
N 500 130 500 150 {lab=VSS}
C {lab_pin.sym} 500 150 3 0 {name=l10 sig_type=std_logic lab=VSS}
N 300 30 300 70 {lab=wl_n}
N 500 30 500 70 {lab=wr_n}
C {lab_pin.sym} 300 30 0 1 {name=l11 sig_type=std_logic lab=wl_n}
C {lab_pin.sym} 500 30 0 0 {name=l12 sig_type=std_logic lab=wr_n}
N 300 -30 300 -80 {lab=BL}
N 500 -30 500 -80 {lab=BLB}
T {MN1 to MN4 2 um in 2 fingers: stack of 2, for a flip well inside 1 ns at sf_cold} 200 200 0 0 0.2 0.2 {}

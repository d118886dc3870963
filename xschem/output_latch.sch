v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {output_latch - typed out by xschem/draw.py from xschem/cells.py} 0 -120 0 0 0.4 0.4 {}
C {ipin.sym} 0 0 0 0 {name=p0 lab=SN}
C {ipin.sym} 0 20 0 0 {name=p1 lab=SNB}
C {ipin.sym} 0 40 0 0 {name=p2 lab=SAE}
C {ipin.sym} 0 60 0 0 {name=p3 lab=QRST}
C {opin.sym} 0 80 0 0 {name=p4 lab=Q}
C {iopin.sym} 0 100 0 0 {name=p5 lab=VDDP}
C {iopin.sym} 0 120 0 0 {name=p6 lab=VDD}
C {iopin.sym} 0 140 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MNR L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l_MNR_D sig_type=std_logic lab=reset}
C {lab_pin.sym} 180 200 0 0 {name=l_MNR_G sig_type=std_logic lab=SN}
C {lab_pin.sym} 220 230 0 1 {name=l_MNR_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 200 0 1 {name=l_MNR_B sig_type=std_logic lab=VSS}
T {trips low, so the common dip is ignored} 260 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 200 0 0 {name=MPR L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 230 0 1 {name=l_MPR_D sig_type=std_logic lab=reset}
C {lab_pin.sym} 600 200 0 0 {name=l_MPR_G sig_type=std_logic lab=SN}
C {lab_pin.sym} 640 170 0 1 {name=l_MPR_S sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 640 200 0 1 {name=l_MPR_B sig_type=std_logic lab=VDD}
T {trips low, so the common dip is ignored} 680 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 200 0 0 {name=MNS L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 170 0 1 {name=l_MNS_D sig_type=std_logic lab=set}
C {lab_pin.sym} 1020 200 0 0 {name=l_MNS_G sig_type=std_logic lab=SNB}
C {lab_pin.sym} 1060 230 0 1 {name=l_MNS_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 200 0 1 {name=l_MNS_B sig_type=std_logic lab=VSS}
T {trips low, so the common dip is ignored} 1100 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 200 0 0 {name=MPS L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 230 0 1 {name=l_MPS_D sig_type=std_logic lab=set}
C {lab_pin.sym} 1440 200 0 0 {name=l_MPS_G sig_type=std_logic lab=SNB}
C {lab_pin.sym} 1480 170 0 1 {name=l_MPS_S sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 1480 200 0 1 {name=l_MPS_B sig_type=std_logic lab=VDD}
T {trips low, so the common dip is ignored} 1520 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 460 0 0 {name=MNF L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 430 0 1 {name=l_MNF_D sig_type=std_logic lab=foot}
C {lab_pin.sym} 180 460 0 0 {name=l_MNF_G sig_type=std_logic lab=SAE}
C {lab_pin.sym} 220 490 0 1 {name=l_MNF_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 460 0 1 {name=l_MNF_B sig_type=std_logic lab=VSS}
T {writes the latch only while SAE is high} 260 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 460 0 0 {name=MNSE L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 430 0 1 {name=l_MNSE_D sig_type=std_logic lab=xb}
C {lab_pin.sym} 600 460 0 0 {name=l_MNSE_G sig_type=std_logic lab=set}
C {lab_pin.sym} 640 490 0 1 {name=l_MNSE_S sig_type=std_logic lab=foot}
C {lab_pin.sym} 640 460 0 1 {name=l_MNSE_B sig_type=std_logic lab=VSS}
T {overpowers the latch pull-up} 680 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 460 0 0 {name=MNRE L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 430 0 1 {name=l_MNRE_D sig_type=std_logic lab=x}
C {lab_pin.sym} 1020 460 0 0 {name=l_MNRE_G sig_type=std_logic lab=reset}
C {lab_pin.sym} 1060 490 0 1 {name=l_MNRE_S sig_type=std_logic lab=foot}
C {lab_pin.sym} 1060 460 0 1 {name=l_MNRE_B sig_type=std_logic lab=VSS}
T {overpowers the latch pull-up} 1100 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 460 0 0 {name=MNQR L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 430 0 1 {name=l_MNQR_D sig_type=std_logic lab=x}
C {lab_pin.sym} 1440 460 0 0 {name=l_MNQR_G sig_type=std_logic lab=QRST}
C {lab_pin.sym} 1480 490 0 1 {name=l_MNQR_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 460 0 1 {name=l_MNQR_B sig_type=std_logic lab=VSS}
T {QRST clears the latch} 1520 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 720 0 0 {name=MNX L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 690 0 1 {name=l_MNX_D sig_type=std_logic lab=x}
C {lab_pin.sym} 180 720 0 0 {name=l_MNX_G sig_type=std_logic lab=xb}
C {lab_pin.sym} 220 750 0 1 {name=l_MNX_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 720 0 1 {name=l_MNX_B sig_type=std_logic lab=VSS}
T {minimum keeper pair} 260 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 720 0 0 {name=MPX L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 750 0 1 {name=l_MPX_D sig_type=std_logic lab=x}
C {lab_pin.sym} 600 720 0 0 {name=l_MPX_G sig_type=std_logic lab=xb}
C {lab_pin.sym} 640 690 0 1 {name=l_MPX_S sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 640 720 0 1 {name=l_MPX_B sig_type=std_logic lab=VDD}
T {minimum keeper pair} 680 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 720 0 0 {name=MNXB L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 690 0 1 {name=l_MNXB_D sig_type=std_logic lab=xb}
C {lab_pin.sym} 1020 720 0 0 {name=l_MNXB_G sig_type=std_logic lab=x}
C {lab_pin.sym} 1060 750 0 1 {name=l_MNXB_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 720 0 1 {name=l_MNXB_B sig_type=std_logic lab=VSS}
T {minimum keeper pair} 1100 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 720 0 0 {name=MPXB L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 750 0 1 {name=l_MPXB_D sig_type=std_logic lab=xb}
C {lab_pin.sym} 1440 720 0 0 {name=l_MPXB_G sig_type=std_logic lab=x}
C {lab_pin.sym} 1480 690 0 1 {name=l_MPXB_S sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 1480 720 0 1 {name=l_MPXB_B sig_type=std_logic lab=VDD}
T {minimum keeper pair} 1520 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 980 0 0 {name=MNB L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 950 0 1 {name=l_MNB_D sig_type=std_logic lab=Q}
C {lab_pin.sym} 180 980 0 0 {name=l_MNB_G sig_type=std_logic lab=xb}
C {lab_pin.sym} 220 1010 0 1 {name=l_MNB_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 980 0 1 {name=l_MNB_B sig_type=std_logic lab=VSS}
T {drives inv_2 and 20 fF within budget at ss_cold} 260 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 980 0 0 {name=MPB L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1010 0 1 {name=l_MPB_D sig_type=std_logic lab=Q}
C {lab_pin.sym} 600 980 0 0 {name=l_MPB_G sig_type=std_logic lab=xb}
C {lab_pin.sym} 640 950 0 1 {name=l_MPB_S sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 640 980 0 1 {name=l_MPB_B sig_type=std_logic lab=VDD}
T {drives inv_2 and 20 fF within budget at ss_cold} 680 1020 0 0 0.2 0.2 {}

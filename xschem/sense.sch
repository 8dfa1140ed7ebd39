v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=ANODE}
C {devices/opin.sym} -400 -170 0 0 {name=p2 lab=QG}
C {devices/opin.sym} -400 -140 0 0 {name=p3 lab=DET}
C {devices/ipin.sym} -400 -110 0 0 {name=p4 lab=NOVDD}
C {devices/iopin.sym} -400 -80 0 0 {name=p5 lab=VEX}
C {devices/iopin.sym} -400 -50 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -400 -20 0 0 {name=p7 lab=VSS}
T {ANODE INVERTER ON VEX} -60 -180 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -60 0 0 {name=MPSENSE W=7 L=0.5 nf=1 mult=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.0414 nrs=0.0414 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l1 sig_type=std_logic lab=ANODE}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l2 sig_type=std_logic lab=VEX}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l3 sig_type=std_logic lab=VEX}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l4 sig_type=std_logic lab=QG}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 60 0 0 {name=MNSENSE W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -20 60 0 0 {name=l5 sig_type=std_logic lab=ANODE}
C {devices/lab_pin.sym} 20 60 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 30 0 1 {name=l7 sig_type=std_logic lab=QG}
C {devices/lab_pin.sym} 20 90 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {fast QG fall on detection} 110 40 0 0 0.25 0.25 {}
T {DET NOR ON VDD} 540 -180 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -90 0 0 {name=MPVEXOK W=48 L=0.5 nf=1 mult=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 nrd=0.006 nrs=0.006 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 580 -90 0 0 {name=l9 sig_type=std_logic lab=novex}
C {devices/lab_pin.sym} 620 -90 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 -120 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 -60 0 1 {name=l12 sig_type=std_logic lab=detup}
T {always on once VEX is up} 710 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 0 0 0 {name=MPDET W=12 L=0.5 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 580 0 0 0 {name=l13 sig_type=std_logic lab=QG}
C {devices/lab_pin.sym} 620 0 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l15 sig_type=std_logic lab=detup}
C {devices/lab_pin.sym} 620 30 0 1 {name=l16 sig_type=std_logic lab=detq}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 120 0 0 {name=MNDET W=1.5 L=0.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 580 120 0 0 {name=l17 sig_type=std_logic lab=QG}
C {devices/lab_pin.sym} 620 120 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 90 0 1 {name=l19 sig_type=std_logic lab=detq}
C {devices/lab_pin.sym} 620 150 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 120 0 0 {name=MNNOVEX W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 880 120 0 0 {name=l21 sig_type=std_logic lab=novex}
C {devices/lab_pin.sym} 920 120 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 90 0 1 {name=l23 sig_type=std_logic lab=detq}
C {devices/lab_pin.sym} 920 150 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 120 0 0 {name=MNNOVDD W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1180 120 0 0 {name=l25 sig_type=std_logic lab=NOVDD}
C {devices/lab_pin.sym} 1220 120 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 90 0 1 {name=l27 sig_type=std_logic lab=detq}
C {devices/lab_pin.sym} 1220 150 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {VEX-ABSENT DETECTOR} 1140 -180 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -90 0 0 {name=MPVEXWEAK W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1180 -90 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 -90 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 -120 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 -60 0 1 {name=l32 sig_type=std_logic lab=novex}
T {under 1 uA at ff_hot} 1310 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 -90 0 0 {name=MNVEXSENSE W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1480 -90 0 0 {name=l33 sig_type=std_logic lab=VEX}
C {devices/lab_pin.sym} 1520 -90 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 -120 0 1 {name=l35 sig_type=std_logic lab=novex}
C {devices/lab_pin.sym} 1520 -60 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {sets trip near 1.3 V of VEX} 1610 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -90 0 0 {name=CVDDTRACK model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -120 0 1 {name=l37 sig_type=std_logic lab=novex}
C {devices/lab_pin.sym} 1800 -60 0 1 {name=l38 sig_type=std_logic lab=VDD}
T {novex follows a VDD ramp} 1890 -110 0 0 0.25 0.25 {}
T {trip near half VEX, fast QG rise on arming} 110 -80 0 0 0.25 0.25 {}
C {devices/opin.sym} -400 10 0 0 {name=p8 lab=DETR}
T {DET rise at 1.62 V into the buffer alone} 710 -20 0 0 0.25 0.25 {}
T {DET BUFFER} 2100 -180 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -90 0 0 {name=MPBUFA W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 -90 0 0 {name=l4000 sig_type=std_logic lab=detq}
C {devices/lab_pin.sym} 2220 -90 0 1 {name=l4001 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2220 -120 0 1 {name=l4002 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2220 -60 0 1 {name=l4003 sig_type=std_logic lab=detn}
C {sky130_fd_pr/nfet_01v8.sym} 2200 30 0 0 {name=MNBUFA W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 30 0 0 {name=l4004 sig_type=std_logic lab=detq}
C {devices/lab_pin.sym} 2220 30 0 1 {name=l4005 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 0 0 1 {name=l4006 sig_type=std_logic lab=detn}
C {devices/lab_pin.sym} 2220 60 0 1 {name=l4007 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -90 0 0 {name=MPBUFB W=6 L=0.15 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2480 -90 0 0 {name=l4008 sig_type=std_logic lab=detn}
C {devices/lab_pin.sym} 2520 -90 0 1 {name=l4009 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2520 -120 0 1 {name=l4010 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2520 -60 0 1 {name=l4011 sig_type=std_logic lab=DET}
C {sky130_fd_pr/nfet_01v8.sym} 2500 30 0 0 {name=MNBUFB W=3 L=0.15 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2480 30 0 0 {name=l4012 sig_type=std_logic lab=detn}
C {devices/lab_pin.sym} 2520 30 0 1 {name=l4013 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2520 0 0 1 {name=l4014 sig_type=std_logic lab=DET}
C {devices/lab_pin.sym} 2520 60 0 1 {name=l4015 sig_type=std_logic lab=VSS}
T {thin buffer keeps the long DET wire and the logic off the thick NOR} 2310 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2900 -90 0 0 {name=MPRLS W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2880 -90 0 0 {name=l5000 sig_type=std_logic lab=QG}
C {devices/lab_pin.sym} 2920 -90 0 1 {name=l5001 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2920 -120 0 1 {name=l5002 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2920 -60 0 1 {name=l5003 sig_type=std_logic lab=DETR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2900 30 0 0 {name=MNRLS W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2880 30 0 0 {name=l5004 sig_type=std_logic lab=QG}
C {devices/lab_pin.sym} 2920 30 0 1 {name=l5005 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2920 0 0 1 {name=l5006 sig_type=std_logic lab=DETR}
C {devices/lab_pin.sym} 2920 60 0 1 {name=l5007 sig_type=std_logic lab=VSS}
T {RELEASE INVERTER} 2840 -180 0 0 0.4 0.4 {}
T {strong fall on arming for the reset release, light load} 3010 -110 0 0 0.25 0.25 {}

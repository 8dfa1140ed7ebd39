v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -270 0 0 {name=p1 lab=DET}
C {devices/ipin.sym} -400 -240 0 0 {name=p2 lab=VCON}
C {devices/opin.sym} -400 -210 0 0 {name=p3 lab=HOLD}
C {devices/iopin.sym} -400 -180 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -400 -150 0 0 {name=p5 lab=VSS}
T {DET INVERTER} -60 -220 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=Mdetp W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l1 sig_type=std_logic lab=DET}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l4 sig_type=std_logic lab=detb}
T {clears HOLD within 0.25 ns at ss} 70 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=Mdetn W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 100 0 0 {name=l5 sig_type=std_logic lab=DET}
C {devices/lab_pin.sym} 20 100 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 70 0 1 {name=l7 sig_type=std_logic lab=detb}
C {devices/lab_pin.sym} 20 130 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {STARVED CHARGE} 440 -320 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -200 0 0 {name=Mstarve W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l9 sig_type=std_logic lab=VCON}
C {devices/lab_pin.sym} 520 -200 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 -230 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 -170 0 1 {name=l12 sig_type=std_logic lab=starve}
T {8 um2 for 2 mV sigma, lvt keeps VCON 1.0 V under 3 us at ss_cold} 570 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -60 0 0 {name=Mcharge W=4 L=0.35 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 480 -60 0 0 {name=l13 sig_type=std_logic lab=detb}
C {devices/lab_pin.sym} 520 -60 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 -90 0 1 {name=l15 sig_type=std_logic lab=starve}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l16 sig_type=std_logic lab=timer}
T {lvt and wide to leave VSD for Mstarve at 1.62 V} 570 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 120 0 0 {name=Mdischarge W=3 L=0.15 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 120 0 0 {name=l17 sig_type=std_logic lab=detb}
C {devices/lab_pin.sym} 520 120 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 90 0 1 {name=l19 sig_type=std_logic lab=timer}
C {devices/lab_pin.sym} 520 150 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {empties timer within 0.1 ns} 570 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 300 0 0 {name=Ctimer model=cap_mim_m3_1 W=2 L=2.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 270 0 1 {name=l21 sig_type=std_logic lab=timer}
C {devices/lab_pin.sym} 500 330 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {2.4 ns at tt with VCON 0.2 V} 570 290 0 0 0.2 0.2 {}
T {and no less than 2 ns at ff_hot, which keeps the ratio} 570 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 480 0 0 {name=Cvcon model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 450 0 1 {name=l23 sig_type=std_logic lab=VCON}
C {devices/lab_pin.sym} 500 510 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {200 fF holds VCON, fed through 10 kOhm, against the kick from starve} 570 470 0 0 0.2 0.2 {}
T {RAMP DETECTOR} 1140 -220 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -100 0 0 {name=Mrampp W=5.25 L=0.35 nf=1 mult=1 ad=1.5225 as=1.5225 pd=11.08 ps=11.08 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l25 sig_type=std_logic lab=timer}
C {devices/lab_pin.sym} 1220 -100 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 -130 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 -70 0 1 {name=l28 sig_type=std_logic lab=timerb}
T {Strong lvt pull-up puts the trip near VDD less its threshold.} 1270 -110 0 0 0.2 0.2 {}
T {Slow corners then trip lower, which halves the hold-off spread.} 1270 -80 0 0 0.2 0.2 {}
T {Its gate loads the timer, so W is held to 5.25.} 1270 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=Mrampn W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l29 sig_type=std_logic lab=timer}
C {devices/lab_pin.sym} 1220 100 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 70 0 1 {name=l31 sig_type=std_logic lab=timerb}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {0.5 um2 for matching} 1270 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -100 0 0 {name=Mholdp W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 -100 0 0 {name=l33 sig_type=std_logic lab=timerb}
C {devices/lab_pin.sym} 1820 -100 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1820 -130 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1820 -70 0 1 {name=l36 sig_type=std_logic lab=holdup}
C {sky130_fd_pr/nfet_01v8.sym} 1800 100 0 0 {name=Mholdn W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l37 sig_type=std_logic lab=timerb}
C {devices/lab_pin.sym} 1820 100 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 70 0 1 {name=l39 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 1820 130 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {devices/iopin.sym} -400 -120 0 0 {name=p6 lab=timer}
T {HOLD NOR} 1740 -220 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -100 0 0 {name=Mholdp2 W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 -100 0 0 {name=l3000 sig_type=std_logic lab=detb}
C {devices/lab_pin.sym} 2120 -100 0 1 {name=l3001 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2120 -130 0 1 {name=l3002 sig_type=std_logic lab=holdup}
C {devices/lab_pin.sym} 2120 -70 0 1 {name=l3003 sig_type=std_logic lab=HOLD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 100 0 0 {name=Mholdn2 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 100 0 0 {name=l3004 sig_type=std_logic lab=detb}
C {devices/lab_pin.sym} 2120 100 0 1 {name=l3005 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 70 0 1 {name=l3006 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 2120 130 0 1 {name=l3007 sig_type=std_logic lab=VSS}
T {DET low clears HOLD in two stages, before the reset can let go} 2210 -120 0 0 0.25 0.25 {}

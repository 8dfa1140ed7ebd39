v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=RST}
C {devices/ipin.sym} -400 -170 0 0 {name=p2 lab=GOFF}
C {devices/iopin.sym} -400 -140 0 0 {name=p3 lab=ANODE}
C {devices/iopin.sym} -400 -110 0 0 {name=p4 lab=QG}
C {devices/opin.sym} -400 -80 0 0 {name=p5 lab=NOVDD}
C {devices/iopin.sym} -400 -50 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -400 -20 0 0 {name=p7 lab=VEX}
C {devices/iopin.sym} -400 10 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -160 0 0 {name=MPRSTB W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -160 0 0 {name=l1 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 20 -160 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -190 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l4 sig_type=std_logic lab=rstb}
C {sky130_fd_pr/nfet_01v8.sym} 0 -40 0 0 {name=MNRSTB W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -40 0 0 {name=l5 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 20 -40 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l7 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 20 -10 0 1 {name=l8 sig_type=std_logic lab=rstbdn}
T {RST LEVEL SHIFTER} 340 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -190 0 0 {name=MPRSTXB W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 380 -190 0 0 {name=l9 sig_type=std_logic lab=rstx}
C {devices/lab_pin.sym} 420 -190 0 1 {name=l10 sig_type=std_logic lab=VEX}
C {devices/lab_pin.sym} 420 -220 0 1 {name=l11 sig_type=std_logic lab=rstxbup}
C {devices/lab_pin.sym} 420 -160 0 1 {name=l12 sig_type=std_logic lab=rstxb}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -190 0 0 {name=MPRSTX W=5 L=0.5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 680 -190 0 0 {name=l13 sig_type=std_logic lab=rstxb}
C {devices/lab_pin.sym} 720 -190 0 1 {name=l14 sig_type=std_logic lab=VEX}
C {devices/lab_pin.sym} 720 -220 0 1 {name=l15 sig_type=std_logic lab=rstxup}
C {devices/lab_pin.sym} 720 -160 0 1 {name=l16 sig_type=std_logic lab=rstx}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -70 0 0 {name=MNRSTXB W=3.5 L=0.5 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.0829 nrs=0.0829 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 380 -70 0 0 {name=l17 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l19 sig_type=std_logic lab=rstxb}
C {devices/lab_pin.sym} 420 -40 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {beats latch at VDD 1.62 V} 510 -90 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 -70 0 0 {name=MNRSTX W=12 L=0.5 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 680 -70 0 0 {name=l21 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 720 -70 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 -100 0 1 {name=l23 sig_type=std_logic lab=rstx}
C {devices/lab_pin.sym} 720 -40 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 -70 0 0 {name=MNRSTPRESET W=3 L=0.5 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 980 -70 0 0 {name=l25 sig_type=std_logic lab=NOVDD}
C {devices/lab_pin.sym} 1020 -70 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 -100 0 1 {name=l27 sig_type=std_logic lab=rstx}
C {devices/lab_pin.sym} 1020 -40 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {clears the latch while VDD is missing, W 3 against the W 5 pair} 1110 -90 0 0 0.25 0.25 {}
T {RESET NMOS} 1840 -240 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1900 80 0 0 {name=MNRESET W=12 L=0.5 nf=2 mult=1 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1880 80 0 0 {name=l61 sig_type=std_logic lab=rstx}
C {devices/lab_pin.sym} 1920 80 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1920 50 0 1 {name=l63 sig_type=std_logic lab=ANODE}
C {devices/lab_pin.sym} 1920 110 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {holds anode under trip less 0.2 V at ss_hot} 2010 60 0 0 0.25 0.25 {}
T {GOFF INPUT INVERTER} -60 560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 640 0 0 {name=MPGOFFB W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 640 0 0 {name=l65 sig_type=std_logic lab=GOFF}
C {devices/lab_pin.sym} 20 640 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 610 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 670 0 1 {name=l68 sig_type=std_logic lab=goffb}
C {sky130_fd_pr/nfet_01v8.sym} 0 760 0 0 {name=MNGOFFB W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 760 0 0 {name=l69 sig_type=std_logic lab=GOFF}
C {devices/lab_pin.sym} 20 760 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 730 0 1 {name=l71 sig_type=std_logic lab=goffb}
C {devices/lab_pin.sym} 20 790 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {GOFF LEVEL SHIFTER} 340 500 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 610 0 0 {name=MPGOFFXB W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 380 610 0 0 {name=l73 sig_type=std_logic lab=goffx}
C {devices/lab_pin.sym} 420 610 0 1 {name=l74 sig_type=std_logic lab=VEX}
C {devices/lab_pin.sym} 420 580 0 1 {name=l75 sig_type=std_logic lab=VEX}
C {devices/lab_pin.sym} 420 640 0 1 {name=l76 sig_type=std_logic lab=goffxb}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 610 0 0 {name=MPGOFFX W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 680 610 0 0 {name=l77 sig_type=std_logic lab=goffxb}
C {devices/lab_pin.sym} 720 610 0 1 {name=l78 sig_type=std_logic lab=VEX}
C {devices/lab_pin.sym} 720 580 0 1 {name=l79 sig_type=std_logic lab=VEX}
C {devices/lab_pin.sym} 720 640 0 1 {name=l80 sig_type=std_logic lab=goffx}
T {weak, flips at ss_cold} 810 590 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 730 0 0 {name=MNGOFFXB W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 380 730 0 0 {name=l81 sig_type=std_logic lab=GOFF}
C {devices/lab_pin.sym} 420 730 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 700 0 1 {name=l83 sig_type=std_logic lab=goffxb}
C {devices/lab_pin.sym} 420 760 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {beats latch at VDD 1.62 V} 510 710 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 730 0 0 {name=MNGOFFX W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 680 730 0 0 {name=l85 sig_type=std_logic lab=goffb}
C {devices/lab_pin.sym} 720 730 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 700 0 1 {name=l87 sig_type=std_logic lab=goffx}
C {devices/lab_pin.sym} 720 760 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 730 0 0 {name=MNGOFFPRESET W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 980 730 0 0 {name=l89 sig_type=std_logic lab=NOVDD}
C {devices/lab_pin.sym} 1020 730 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 700 0 1 {name=l91 sig_type=std_logic lab=goffxb}
C {devices/lab_pin.sym} 1020 760 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {sets gate-OFF while VDD is missing} 1110 710 0 0 0.25 0.25 {}
T {QG PULL-DOWN NAND} 1240 560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 640 0 0 {name=MPQOFF W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1280 640 0 0 {name=l93 sig_type=std_logic lab=goffxb}
C {devices/lab_pin.sym} 1320 640 0 1 {name=l94 sig_type=std_logic lab=VEX}
C {devices/lab_pin.sym} 1320 610 0 1 {name=l95 sig_type=std_logic lab=VEX}
C {devices/lab_pin.sym} 1320 670 0 1 {name=l96 sig_type=std_logic lab=qoff}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 640 0 0 {name=MPQOFFVDD W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1580 640 0 0 {name=l97 sig_type=std_logic lab=novddb}
C {devices/lab_pin.sym} 1620 640 0 1 {name=l98 sig_type=std_logic lab=VEX}
C {devices/lab_pin.sym} 1620 610 0 1 {name=l99 sig_type=std_logic lab=VEX}
C {devices/lab_pin.sym} 1620 670 0 1 {name=l100 sig_type=std_logic lab=qoff}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 760 0 0 {name=MNQOFF W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1280 760 0 0 {name=l101 sig_type=std_logic lab=goffxb}
C {devices/lab_pin.sym} 1320 760 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 730 0 1 {name=l103 sig_type=std_logic lab=qoff}
C {devices/lab_pin.sym} 1320 790 0 1 {name=l104 sig_type=std_logic lab=qoffdn}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 850 0 0 {name=MNQOFFVDD W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1280 850 0 0 {name=l105 sig_type=std_logic lab=novddb}
C {devices/lab_pin.sym} 1320 850 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 820 0 1 {name=l107 sig_type=std_logic lab=qoffdn}
C {devices/lab_pin.sym} 1320 880 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {GATE-OFF PULL-DOWN} 1840 560 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1900 730 0 0 {name=MNGATEOFF W=6 L=0.5 nf=2 mult=1 ad=0.87 as=1.74 pd=6.58 ps=13.16 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1880 730 0 0 {name=l109 sig_type=std_logic lab=qoff}
C {devices/lab_pin.sym} 1920 730 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1920 700 0 1 {name=l111 sig_type=std_logic lab=QG}
C {devices/lab_pin.sym} 1920 760 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {takes QG low against the W 7 sense PMOS within 1.5 ns of GATE falling} 2010 710 0 0 0.25 0.25 {}
T {VDD-ABSENT DETECTOR} -60 1100 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1180 0 0 {name=MPVDDWEAK W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -20 1180 0 0 {name=l113 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 1180 0 1 {name=l114 sig_type=std_logic lab=VEX}
C {devices/lab_pin.sym} 20 1150 0 1 {name=l115 sig_type=std_logic lab=VEX}
C {devices/lab_pin.sym} 20 1210 0 1 {name=l116 sig_type=std_logic lab=vddlow}
T {under 1 uA at ss_cold} 110 1160 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1300 0 0 {name=MNVDDSENSE W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l117 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l119 sig_type=std_logic lab=vddlow}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {trip near 0.8 V of VDD} 110 1280 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 1180 0 0 {name=CVEXTRACK model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 1150 0 1 {name=l121 sig_type=std_logic lab=vddlow}
C {devices/lab_pin.sym} 240 1210 0 1 {name=l122 sig_type=std_logic lab=VEX}
T {vddlow follows a VEX ramp} 330 1160 0 0 0.25 0.25 {}
T {NOVDD BUFFER} 440 1100 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 1180 0 0 {name=MPNOVDDB W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 480 1180 0 0 {name=l123 sig_type=std_logic lab=vddlow}
C {devices/lab_pin.sym} 520 1180 0 1 {name=l124 sig_type=std_logic lab=VEX}
C {devices/lab_pin.sym} 520 1150 0 1 {name=l125 sig_type=std_logic lab=VEX}
C {devices/lab_pin.sym} 520 1210 0 1 {name=l126 sig_type=std_logic lab=novddb}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 1300 0 0 {name=MNNOVDDB W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 480 1300 0 0 {name=l127 sig_type=std_logic lab=vddlow}
C {devices/lab_pin.sym} 520 1300 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 1270 0 1 {name=l129 sig_type=std_logic lab=novddb}
C {devices/lab_pin.sym} 520 1330 0 1 {name=l130 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 1180 0 0 {name=MPNOVDD W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 780 1180 0 0 {name=l131 sig_type=std_logic lab=novddb}
C {devices/lab_pin.sym} 820 1180 0 1 {name=l132 sig_type=std_logic lab=VEX}
C {devices/lab_pin.sym} 820 1150 0 1 {name=l133 sig_type=std_logic lab=VEX}
C {devices/lab_pin.sym} 820 1210 0 1 {name=l134 sig_type=std_logic lab=NOVDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 1300 0 0 {name=MNNOVDD W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 780 1300 0 0 {name=l135 sig_type=std_logic lab=novddb}
C {devices/lab_pin.sym} 820 1300 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 1270 0 1 {name=l137 sig_type=std_logic lab=NOVDD}
C {devices/lab_pin.sym} 820 1330 0 1 {name=l138 sig_type=std_logic lab=VSS}
C {devices/ipin.sym} -400 40 0 0 {name=p9 lab=DETR}
T {RST AND DETR NAND} -60 -240 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -160 0 0 {name=MPRSTB2 W=8 L=0.15 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 -160 0 0 {name=l1000 sig_type=std_logic lab=DETR}
C {devices/lab_pin.sym} 2420 -160 0 1 {name=l1001 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2420 -190 0 1 {name=l1002 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2420 -130 0 1 {name=l1003 sig_type=std_logic lab=rstb}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -40 0 0 {name=MNRSTB2 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 -40 0 0 {name=l1004 sig_type=std_logic lab=DETR}
C {devices/lab_pin.sym} 2420 -40 0 1 {name=l1005 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2420 -70 0 1 {name=l1006 sig_type=std_logic lab=rstbdn}
C {devices/lab_pin.sym} 2420 -10 0 1 {name=l1007 sig_type=std_logic lab=VSS}
T {DETR falling releases the reset in one stage} 2510 -180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2700 -160 0 0 {name=MPRSTXB2 W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2680 -160 0 0 {name=l1008 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 2720 -160 0 1 {name=l1009 sig_type=std_logic lab=VEX}
C {devices/lab_pin.sym} 2720 -190 0 1 {name=l1010 sig_type=std_logic lab=VEX}
C {devices/lab_pin.sym} 2720 -130 0 1 {name=l1011 sig_type=std_logic lab=rstxbup}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2700 -40 0 0 {name=MPRSTX2 W=5 L=0.5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2680 -40 0 0 {name=l1012 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 2720 -40 0 1 {name=l1013 sig_type=std_logic lab=VEX}
C {devices/lab_pin.sym} 2720 -70 0 1 {name=l1014 sig_type=std_logic lab=VEX}
C {devices/lab_pin.sym} 2720 -10 0 1 {name=l1015 sig_type=std_logic lab=rstxup}
T {input-gated pull-ups: each NMOS fights a starved PMOS} 2810 -180 0 0 0.25 0.25 {}
T {drives the reset NMOS gate directly, W 5 for a fast rise} 810 -210 0 0 0.25 0.25 {}
T {wider, the VDD-absent preset flips the latch too slowly at ff_hot} 810 -240 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 70 0 0 {name=p10 lab=rstx}
C {devices/iopin.sym} -400 100 0 0 {name=p11 lab=goffx}
C {devices/iopin.sym} -400 130 0 0 {name=p12 lab=rstxb}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 850 0 0 {name=MNQOFFRST W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1580 850 0 0 {name=l2001 sig_type=std_logic lab=rstx}
C {devices/lab_pin.sym} 1620 850 0 1 {name=l2002 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 820 0 1 {name=l2003 sig_type=std_logic lab=qoff}
C {devices/lab_pin.sym} 1620 880 0 1 {name=l2004 sig_type=std_logic lab=VSS}
T {a reset frees QG at once, ahead of the slow gate-ON flip of the GOFF shifter} 1710 860 0 0 0.25 0.25 {}

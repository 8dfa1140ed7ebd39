v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -370 0 0 {name=p1 lab=DET}
C {devices/ipin.sym} -400 -340 0 0 {name=p2 lab=HOLD}
C {devices/ipin.sym} -400 -310 0 0 {name=p3 lab=CRST}
C {devices/ipin.sym} -400 -280 0 0 {name=p4 lab=GATE}
C {devices/opin.sym} -400 -250 0 0 {name=p5 lab=RST}
C {devices/opin.sym} -400 -220 0 0 {name=p6 lab=GOFF}
C {devices/opin.sym} -400 -190 0 0 {name=p7 lab=OUT}
C {devices/iopin.sym} -400 -160 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -400 -130 0 0 {name=p9 lab=VSS}
T {INPUT INVERTERS} -60 -220 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=Mdetbp W=1.68 L=0.15 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l1 sig_type=std_logic lab=DET}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l4 sig_type=std_logic lab=detb}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=Mdetbn W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 100 0 0 {name=l5 sig_type=std_logic lab=DET}
C {devices/lab_pin.sym} 20 100 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 70 0 1 {name=l7 sig_type=std_logic lab=detb}
C {devices/lab_pin.sym} 20 130 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=Mgatebp W=1.68 L=0.15 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l9 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l12 sig_type=std_logic lab=gateb}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=Mgatebn W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 100 0 0 {name=l13 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 420 100 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 70 0 1 {name=l15 sig_type=std_logic lab=gateb}
C {devices/lab_pin.sym} 420 130 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 -100 0 0 {name=Mcrstbp W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l17 sig_type=std_logic lab=CRST}
C {devices/lab_pin.sym} 820 -100 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 -70 0 1 {name=l20 sig_type=std_logic lab=crstb}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=Mcrstbn W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 100 0 0 {name=l21 sig_type=std_logic lab=CRST}
C {devices/lab_pin.sym} 820 100 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 70 0 1 {name=l23 sig_type=std_logic lab=crstb}
C {devices/lab_pin.sym} 820 130 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -100 0 0 {name=Mholdbp W=1.68 L=0.15 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l25 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 1220 -100 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 -130 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 -70 0 1 {name=l28 sig_type=std_logic lab=holdb}
T {HOLD to RST under 0.15 ns at tt} 1270 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=Mholdbn W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l29 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 1220 100 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 70 0 1 {name=l31 sig_type=std_logic lab=holdb}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {GOFF DRIVER} 1540 -220 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -100 0 0 {name=Mgoffp W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 -100 0 0 {name=l33 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 1620 -100 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 -130 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 -70 0 1 {name=l36 sig_type=std_logic lab=GOFF}
C {sky130_fd_pr/nfet_01v8.sym} 1600 100 0 0 {name=Mgoffn W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l37 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 1620 100 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 70 0 1 {name=l39 sig_type=std_logic lab=GOFF}
C {devices/lab_pin.sym} 1620 130 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {ARMED LATCH} -60 380 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=Marmsetp1 W=2.1 L=0.15 nf=1 mult=1 ad=0.609 as=0.609 pd=4.78 ps=4.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 500 0 0 {name=l41 sig_type=std_logic lab=gateb}
C {devices/lab_pin.sym} 20 500 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 470 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 530 0 1 {name=l44 sig_type=std_logic lab=armed_setp}
T {copies GATE in a 0.13 ns DET low pulse at ss_cold} 70 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 640 0 0 {name=Marmsetp2 W=2.1 L=0.15 nf=1 mult=1 ad=0.609 as=0.609 pd=4.78 ps=4.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 640 0 0 {name=l45 sig_type=std_logic lab=DET}
C {devices/lab_pin.sym} 20 640 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 610 0 1 {name=l47 sig_type=std_logic lab=armed_setp}
C {devices/lab_pin.sym} 20 670 0 1 {name=l48 sig_type=std_logic lab=armed}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=Marmclrn2 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 780 0 0 {name=l49 sig_type=std_logic lab=detb}
C {devices/lab_pin.sym} 20 780 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 750 0 1 {name=l51 sig_type=std_logic lab=armed}
C {devices/lab_pin.sym} 20 810 0 1 {name=l52 sig_type=std_logic lab=armed_clrn}
C {sky130_fd_pr/nfet_01v8.sym} 0 920 0 0 {name=Marmclrn1 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 920 0 0 {name=l53 sig_type=std_logic lab=gateb}
C {devices/lab_pin.sym} 20 920 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 890 0 1 {name=l55 sig_type=std_logic lab=armed_clrn}
C {devices/lab_pin.sym} 20 950 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 500 0 0 {name=Marmkeepp1 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 500 0 0 {name=l57 sig_type=std_logic lab=armedb}
C {devices/lab_pin.sym} 620 500 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 470 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 530 0 1 {name=l60 sig_type=std_logic lab=armed_keepp}
T {keeper, on while DET is high} 670 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 640 0 0 {name=Marmkeepp2 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 640 0 0 {name=l61 sig_type=std_logic lab=detb}
C {devices/lab_pin.sym} 620 640 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 610 0 1 {name=l63 sig_type=std_logic lab=armed_keepp}
C {devices/lab_pin.sym} 620 670 0 1 {name=l64 sig_type=std_logic lab=armed}
C {sky130_fd_pr/nfet_01v8.sym} 600 780 0 0 {name=Marmkeepn2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 780 0 0 {name=l65 sig_type=std_logic lab=DET}
C {devices/lab_pin.sym} 620 780 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 750 0 1 {name=l67 sig_type=std_logic lab=armed}
C {devices/lab_pin.sym} 620 810 0 1 {name=l68 sig_type=std_logic lab=armed_keepn}
C {sky130_fd_pr/nfet_01v8.sym} 600 920 0 0 {name=Marmkeepn1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 920 0 0 {name=l69 sig_type=std_logic lab=armedb}
C {devices/lab_pin.sym} 620 920 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 890 0 1 {name=l71 sig_type=std_logic lab=armed_keepn}
C {devices/lab_pin.sym} 620 950 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 640 0 0 {name=Marmedbp W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 640 0 0 {name=l73 sig_type=std_logic lab=armed}
C {devices/lab_pin.sym} 1220 640 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 610 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 670 0 1 {name=l76 sig_type=std_logic lab=armedb}
C {sky130_fd_pr/nfet_01v8.sym} 1200 780 0 0 {name=Marmedbn W=1.26 L=0.15 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 780 0 0 {name=l77 sig_type=std_logic lab=armed}
C {devices/lab_pin.sym} 1220 780 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 750 0 1 {name=l79 sig_type=std_logic lab=armedb}
C {devices/lab_pin.sym} 1220 810 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {REQ MASTER} -60 1180 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=Mprimedp1 W=1.68 L=0.15 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l81 sig_type=std_logic lab=detl}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l84 sig_type=std_logic lab=primedb}
T {clears with DET low} 70 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1440 0 0 {name=Mprimedp2 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l85 sig_type=std_logic lab=crstb}
C {devices/lab_pin.sym} 20 1440 0 1 {name=l86 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 1410 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l88 sig_type=std_logic lab=primed_pu}
C {sky130_fd_pr/pfet_01v8.sym} 400 1440 0 0 {name=Mprimedp3 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1440 0 0 {name=l89 sig_type=std_logic lab=primed}
C {devices/lab_pin.sym} 420 1440 0 1 {name=l90 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 1410 0 1 {name=l91 sig_type=std_logic lab=primed_pu}
C {devices/lab_pin.sym} 420 1470 0 1 {name=l92 sig_type=std_logic lab=primedb}
C {sky130_fd_pr/nfet_01v8.sym} 0 1580 0 0 {name=Mprimedn1 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1580 0 0 {name=l93 sig_type=std_logic lab=detl}
C {devices/lab_pin.sym} 20 1580 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1550 0 1 {name=l95 sig_type=std_logic lab=primedb}
C {devices/lab_pin.sym} 20 1610 0 1 {name=l96 sig_type=std_logic lab=primed_pd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1720 0 0 {name=Mprimedn2 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1720 0 0 {name=l97 sig_type=std_logic lab=crstb}
C {devices/lab_pin.sym} 20 1720 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1690 0 1 {name=l99 sig_type=std_logic lab=primed_pd}
C {devices/lab_pin.sym} 20 1750 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 1720 0 0 {name=Mprimedn3 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1720 0 0 {name=l101 sig_type=std_logic lab=primed}
C {devices/lab_pin.sym} 420 1720 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 1690 0 1 {name=l103 sig_type=std_logic lab=primed_pd}
C {devices/lab_pin.sym} 420 1750 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 1440 0 0 {name=Mprimedbp W=1.68 L=0.15 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 1440 0 0 {name=l105 sig_type=std_logic lab=primedb}
C {devices/lab_pin.sym} 820 1440 0 1 {name=l106 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 1410 0 1 {name=l107 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 1470 0 1 {name=l108 sig_type=std_logic lab=primed}
C {sky130_fd_pr/nfet_01v8.sym} 800 1580 0 0 {name=Mprimedbn W=1.26 L=0.15 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 1580 0 0 {name=l109 sig_type=std_logic lab=primedb}
C {devices/lab_pin.sym} 820 1580 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 1550 0 1 {name=l111 sig_type=std_logic lab=primed}
C {devices/lab_pin.sym} 820 1610 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {REQ SLAVE} -60 1980 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2100 0 0 {name=Mreqp1 W=2.5 L=0.15 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l113 sig_type=std_logic lab=detl}
C {devices/lab_pin.sym} 20 2100 0 1 {name=l114 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 2070 0 1 {name=l115 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 2130 0 1 {name=l116 sig_type=std_logic lab=reqb}
T {clears with DET low} 70 2090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2240 0 0 {name=Mreqp2 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 2240 0 0 {name=l117 sig_type=std_logic lab=CRST}
C {devices/lab_pin.sym} 20 2240 0 1 {name=l118 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 2210 0 1 {name=l119 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 2270 0 1 {name=l120 sig_type=std_logic lab=req_pu}
C {sky130_fd_pr/pfet_01v8.sym} 400 2240 0 0 {name=Mreqp3 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 2240 0 0 {name=l121 sig_type=std_logic lab=primed}
C {devices/lab_pin.sym} 420 2240 0 1 {name=l122 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 2210 0 1 {name=l123 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 2270 0 1 {name=l124 sig_type=std_logic lab=req_pu}
C {sky130_fd_pr/pfet_01v8.sym} 800 2240 0 0 {name=Mreqp4 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 2240 0 0 {name=l125 sig_type=std_logic lab=req}
C {devices/lab_pin.sym} 820 2240 0 1 {name=l126 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 2210 0 1 {name=l127 sig_type=std_logic lab=req_pu}
C {devices/lab_pin.sym} 820 2270 0 1 {name=l128 sig_type=std_logic lab=reqb}
C {sky130_fd_pr/nfet_01v8.sym} 0 2380 0 0 {name=Mreqn2 W=1.68 L=0.15 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 2380 0 0 {name=l129 sig_type=std_logic lab=CRST}
C {devices/lab_pin.sym} 20 2380 0 1 {name=l130 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 2350 0 1 {name=l131 sig_type=std_logic lab=reqb}
C {devices/lab_pin.sym} 20 2410 0 1 {name=l132 sig_type=std_logic lab=req_set}
T {CRST next to reqb for speed} 70 2370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2520 0 0 {name=Mreqn3 W=1.68 L=0.15 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 2520 0 0 {name=l133 sig_type=std_logic lab=primed}
C {devices/lab_pin.sym} 20 2520 0 1 {name=l134 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 2490 0 1 {name=l135 sig_type=std_logic lab=req_set}
C {devices/lab_pin.sym} 20 2550 0 1 {name=l136 sig_type=std_logic lab=req_pd}
C {sky130_fd_pr/nfet_01v8.sym} 400 2520 0 0 {name=Mreqn4 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 2520 0 0 {name=l137 sig_type=std_logic lab=req}
C {devices/lab_pin.sym} 420 2520 0 1 {name=l138 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 2490 0 1 {name=l139 sig_type=std_logic lab=reqb}
C {devices/lab_pin.sym} 420 2550 0 1 {name=l140 sig_type=std_logic lab=req_pd}
C {sky130_fd_pr/nfet_01v8.sym} 0 2660 0 0 {name=Mreqn1 W=1.68 L=0.15 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 2660 0 0 {name=l141 sig_type=std_logic lab=detl}
C {devices/lab_pin.sym} 20 2660 0 1 {name=l142 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 2630 0 1 {name=l143 sig_type=std_logic lab=req_pd}
C {devices/lab_pin.sym} 20 2690 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2240 0 0 {name=Mreqbp W=1.68 L=0.15 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 2240 0 0 {name=l145 sig_type=std_logic lab=reqb}
C {devices/lab_pin.sym} 1220 2240 0 1 {name=l146 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 2210 0 1 {name=l147 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 2270 0 1 {name=l148 sig_type=std_logic lab=req}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2380 0 0 {name=Mreqbn W=1.26 L=0.15 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 2380 0 0 {name=l149 sig_type=std_logic lab=reqb}
C {devices/lab_pin.sym} 1220 2380 0 1 {name=l150 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 2350 0 1 {name=l151 sig_type=std_logic lab=req}
C {devices/lab_pin.sym} 1220 2410 0 1 {name=l152 sig_type=std_logic lab=VSS}
T {RST DRIVER} 1740 1980 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2100 0 0 {name=Mrstp1 W=2.5 L=0.15 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 2100 0 0 {name=l153 sig_type=std_logic lab=holdb}
C {devices/lab_pin.sym} 1820 2100 0 1 {name=l154 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1820 2070 0 1 {name=l155 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1820 2130 0 1 {name=l156 sig_type=std_logic lab=rst_pu}
T {CRST to RST under 0.2 ns at tt} 1870 2090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 2100 0 0 {name=Mrstp2 W=2.5 L=0.15 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 2100 0 0 {name=l157 sig_type=std_logic lab=reqb}
C {devices/lab_pin.sym} 2220 2100 0 1 {name=l158 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2220 2070 0 1 {name=l159 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2220 2130 0 1 {name=l160 sig_type=std_logic lab=rst_pu}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2240 0 0 {name=Mrstp3 W=2.5 L=0.15 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 2240 0 0 {name=l161 sig_type=std_logic lab=gateb}
C {devices/lab_pin.sym} 1820 2240 0 1 {name=l162 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1820 2210 0 1 {name=l163 sig_type=std_logic lab=rst_pu}
C {devices/lab_pin.sym} 1820 2270 0 1 {name=l164 sig_type=std_logic lab=RST}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2380 0 0 {name=Mrstn1 W=1.26 L=0.15 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 2380 0 0 {name=l165 sig_type=std_logic lab=holdb}
C {devices/lab_pin.sym} 1820 2380 0 1 {name=l166 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 2350 0 1 {name=l167 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 1820 2410 0 1 {name=l168 sig_type=std_logic lab=rst_pd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2520 0 0 {name=Mrstn2 W=1.26 L=0.15 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 2520 0 0 {name=l169 sig_type=std_logic lab=reqb}
C {devices/lab_pin.sym} 1820 2520 0 1 {name=l170 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 2490 0 1 {name=l171 sig_type=std_logic lab=rst_pd}
C {devices/lab_pin.sym} 1820 2550 0 1 {name=l172 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 2380 0 0 {name=Mrstn3 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 2380 0 0 {name=l173 sig_type=std_logic lab=gateb}
C {devices/lab_pin.sym} 2220 2380 0 1 {name=l174 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 2350 0 1 {name=l175 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 2220 2410 0 1 {name=l176 sig_type=std_logic lab=VSS}
T {OUT DRIVER} 1740 380 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 500 0 0 {name=Moutbp1 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 500 0 0 {name=l177 sig_type=std_logic lab=DET}
C {devices/lab_pin.sym} 1820 500 0 1 {name=l178 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1820 470 0 1 {name=l179 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1820 530 0 1 {name=l180 sig_type=std_logic lab=outb}
C {sky130_fd_pr/pfet_01v8.sym} 2200 500 0 0 {name=Moutbp2 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 500 0 0 {name=l181 sig_type=std_logic lab=armed}
C {devices/lab_pin.sym} 2220 500 0 1 {name=l182 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2220 470 0 1 {name=l183 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2220 530 0 1 {name=l184 sig_type=std_logic lab=outb}
C {sky130_fd_pr/nfet_01v8.sym} 1800 640 0 0 {name=Moutbn1 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 640 0 0 {name=l185 sig_type=std_logic lab=DET}
C {devices/lab_pin.sym} 1820 640 0 1 {name=l186 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 610 0 1 {name=l187 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 1820 670 0 1 {name=l188 sig_type=std_logic lab=outb_pd}
T {DET next to outb for speed} 1870 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 780 0 0 {name=Moutbn2 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 780 0 0 {name=l189 sig_type=std_logic lab=armed}
C {devices/lab_pin.sym} 1820 780 0 1 {name=l190 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 750 0 1 {name=l191 sig_type=std_logic lab=outb_pd}
C {devices/lab_pin.sym} 1820 810 0 1 {name=l192 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2600 500 0 0 {name=Moutp W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2580 500 0 0 {name=l193 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 2620 500 0 1 {name=l194 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2620 470 0 1 {name=l195 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2620 530 0 1 {name=l196 sig_type=std_logic lab=OUT}
T {drives a kit inverter and 10 fF} 2670 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 640 0 0 {name=Moutn W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2580 640 0 0 {name=l197 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 2620 640 0 1 {name=l198 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2620 610 0 1 {name=l199 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 2620 670 0 1 {name=l200 sig_type=std_logic lab=VSS}
T {detb also drives detl} 70 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -100 0 0 {name=Mdetlp W=1.68 L=0.15 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3180 -100 0 0 {name=l2000 sig_type=std_logic lab=detb}
C {devices/lab_pin.sym} 3220 -100 0 1 {name=l2001 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3220 -130 0 1 {name=l2002 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3220 -70 0 1 {name=l2003 sig_type=std_logic lab=detl}
C {sky130_fd_pr/nfet_01v8.sym} 3200 100 0 0 {name=Mdetln W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3180 100 0 0 {name=l2004 sig_type=std_logic lab=detb}
C {devices/lab_pin.sym} 3220 100 0 1 {name=l2005 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3220 70 0 1 {name=l2006 sig_type=std_logic lab=detl}
C {devices/lab_pin.sym} 3220 130 0 1 {name=l2007 sig_type=std_logic lab=VSS}
T {DET for the REQ flop, kept off the DET net} 3310 -110 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -100 0 0 {name=p10 lab=armed}
C {devices/iopin.sym} -400 -70 0 0 {name=p11 lab=req}
C {devices/iopin.sym} -400 -40 0 0 {name=p12 lab=primed}

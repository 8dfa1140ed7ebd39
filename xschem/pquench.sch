v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=ANODE}
C {devices/iopin.sym} -400 -170 0 0 {name=p2 lab=VDD}
C {devices/iopin.sym} -400 -140 0 0 {name=p3 lab=VSS}
T {PASSIVE LOAD} -60 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MLOAD W=0.42 L=10 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=ANODE}
C {devices/lab_pin.sym} 20 30 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {under 5 uA at ff_hot, ANODE at VEX} 110 -20 0 0 0.25 0.25 {}

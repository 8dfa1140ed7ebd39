v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=ANODE}
C {devices/ipin.sym} -400 -170 0 0 {name=p2 lab=QG}
C {devices/iopin.sym} -400 -140 0 0 {name=p3 lab=VEX}
T {QUENCH PULL-UP} -60 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MQUENCH W=2 L=0.5 nf=2 mult=1 ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=QG}
C {devices/lab_pin.sym} 20 0 0 1 {name=l2 sig_type=std_logic lab=VEX}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=VEX}
C {devices/lab_pin.sym} 20 30 0 1 {name=l4 sig_type=std_logic lab=ANODE}
T {parks a gate-OFF anode in under 5 ns, reset NMOS still wins} 110 -20 0 0 0.25 0.25 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -90 80 -90 {}
L 4 -80 90 80 90 {}
L 4 -80 -90 -80 90 {}
L 4 80 -90 80 90 {}
L 4 -100 -70 -80 -70 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=RST dir=in}
T {RST} -75 -76 0 0 0.2 0.2 {}
L 4 -100 -50 -80 -50 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=DETR dir=in}
T {DETR} -75 -56 0 0 0.2 0.2 {}
L 4 -100 -30 -80 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=GOFF dir=in}
T {GOFF} -75 -36 0 0 0.2 0.2 {}
L 4 -100 -10 -80 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=ANODE dir=inout}
T {ANODE} -75 -16 0 0 0.2 0.2 {}
L 4 80 -70 100 -70 {}
B 5 97.5 -72.5 102.5 -67.5 {name=QG dir=inout}
T {QG} 75 -76 0 1 0.2 0.2 {}
L 4 80 -50 100 -50 {}
B 5 97.5 -52.5 102.5 -47.5 {name=NOVDD dir=out}
T {NOVDD} 75 -56 0 1 0.2 0.2 {}
L 4 80 -30 100 -30 {}
B 5 97.5 -32.5 102.5 -27.5 {name=VDD dir=inout}
T {VDD} 75 -36 0 1 0.2 0.2 {}
L 4 80 -10 100 -10 {}
B 5 97.5 -12.5 102.5 -7.5 {name=VEX dir=inout}
T {VEX} 75 -16 0 1 0.2 0.2 {}
L 4 80 10 100 10 {}
B 5 97.5 7.5 102.5 12.5 {name=VSS dir=inout}
T {VSS} 75 4 0 1 0.2 0.2 {}
L 4 80 30 100 30 {}
B 5 97.5 27.5 102.5 32.5 {name=rstx dir=inout}
T {rstx} 75 24 0 1 0.2 0.2 {}
L 4 80 50 100 50 {}
B 5 97.5 47.5 102.5 52.5 {name=goffx dir=inout}
T {goffx} 75 44 0 1 0.2 0.2 {}
L 4 80 70 100 70 {}
B 5 97.5 67.5 102.5 72.5 {name=rstxb dir=inout}
T {rstxb} 75 64 0 1 0.2 0.2 {}
T {@symname} -70 -120 0 0 0.25 0.25 {}
T {@name} -70 95 0 0 0.2 0.2 {}

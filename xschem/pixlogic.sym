v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 140 80 140 {}
L 4 -80 -20 -80 140 {}
L 4 80 -20 80 140 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=DET dir=in}
T {DET} -75 -6 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=HOLD dir=in}
T {HOLD} -75 14 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=CRST dir=in}
T {CRST} -75 34 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=GATE dir=in}
T {GATE} -75 54 0 0 0.2 0.2 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=RST dir=out}
T {RST} 75 -6 0 1 0.2 0.2 {}
L 4 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=GOFF dir=out}
T {GOFF} 75 14 0 1 0.2 0.2 {}
L 4 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=OUT dir=out}
T {OUT} 75 34 0 1 0.2 0.2 {}
L 4 80 60 100 60 {}
B 5 97.5 57.5 102.5 62.5 {name=VDD dir=inout}
T {VDD} 75 54 0 1 0.2 0.2 {}
L 4 80 80 100 80 {}
B 5 97.5 77.5 102.5 82.5 {name=VSS dir=inout}
T {VSS} 75 74 0 1 0.2 0.2 {}
L 4 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=armed dir=inout}
T {armed} -75 74 0 0 0.2 0.2 {}
L 4 -100 100 -80 100 {}
B 5 -102.5 97.5 -97.5 102.5 {name=req dir=inout}
T {req} -75 94 0 0 0.2 0.2 {}
L 4 -100 120 -80 120 {}
B 5 -102.5 117.5 -97.5 122.5 {name=primed dir=inout}
T {primed} -75 114 0 0 0.2 0.2 {}
T {@symname} -70 -50 0 0 0.25 0.25 {}
T {@name} -70 145 0 0 0.2 0.2 {}

v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -180 100 -180 {}
L 4 100 -180 100 180 {}
L 4 100 180 -100 180 {}
L 4 -100 180 -100 -180 {}
L 4 -120 -160 -100 -160 {}
L 4 -120 -140 -100 -140 {}
L 4 -120 -100 -100 -100 {}
L 4 -120 -80 -100 -80 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 -20 -100 -20 {}
L 4 100 -160 120 -160 {}
L 4 100 -140 120 -140 {}
L 4 100 -120 120 -120 {}
L 4 100 -100 120 -100 {}
L 4 100 -80 120 -80 {}
L 4 100 -60 120 -60 {}
L 4 100 -40 120 -40 {}
L 4 100 -20 120 -20 {}
L 4 100 0 120 0 {}
L 4 100 20 120 20 {}
L 4 100 40 120 40 {}
L 4 100 60 120 60 {}
L 4 100 80 120 80 {}
B 5 -122.5 -162.5 -117.5 -157.5 {name=VDD dir=inout}
B 5 -122.5 -142.5 -117.5 -137.5 {name=VSS dir=inout}
B 5 -122.5 -102.5 -117.5 -97.5 {name=CK0 dir=in}
B 5 -122.5 -82.5 -117.5 -77.5 {name=CK90 dir=in}
B 5 -122.5 -62.5 -117.5 -57.5 {name=CK180 dir=in}
B 5 -122.5 -42.5 -117.5 -37.5 {name=CK270 dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=D dir=in}
B 5 117.5 -162.5 122.5 -157.5 {name=RST dir=out}
B 5 117.5 -142.5 122.5 -137.5 {name=BREFP dir=out}
B 5 117.5 -122.5 122.5 -117.5 {name=BSSP dir=out}
B 5 117.5 -102.5 122.5 -97.5 {name=BREFN dir=out}
B 5 117.5 -82.5 122.5 -77.5 {name=BSSN dir=out}
B 5 117.5 -62.5 122.5 -57.5 {name=PREFP dir=out}
B 5 117.5 -42.5 122.5 -37.5 {name=PSSP dir=out}
B 5 117.5 -22.5 122.5 -17.5 {name=PREFN dir=out}
B 5 117.5 -2.5 122.5 2.5 {name=PSSN dir=out}
B 5 117.5 17.5 122.5 22.5 {name=G1 dir=out}
B 5 117.5 37.5 122.5 42.5 {name=G2 dir=out}
B 5 117.5 57.5 122.5 62.5 {name=G3 dir=out}
B 5 117.5 77.5 122.5 82.5 {name=G4 dir=out}
T {@symname} -60 -210 0 0 0.3 0.3 {}
T {@name} 100 -205 0 0 0.2 0.2 {}
T {VDD} -95 -164 0 0 0.2 0.2 {}
T {VSS} -95 -144 0 0 0.2 0.2 {}
T {CK0} -95 -104 0 0 0.2 0.2 {}
T {CK90} -95 -84 0 0 0.2 0.2 {}
T {CK180} -95 -64 0 0 0.2 0.2 {}
T {CK270} -95 -44 0 0 0.2 0.2 {}
T {D} -95 -24 0 0 0.2 0.2 {}
T {RST} 95 -164 0 1 0.2 0.2 {}
T {BREFP} 95 -144 0 1 0.2 0.2 {}
T {BSSP} 95 -124 0 1 0.2 0.2 {}
T {BREFN} 95 -104 0 1 0.2 0.2 {}
T {BSSN} 95 -84 0 1 0.2 0.2 {}
T {PREFP} 95 -64 0 1 0.2 0.2 {}
T {PSSP} 95 -44 0 1 0.2 0.2 {}
T {PREFN} 95 -24 0 1 0.2 0.2 {}
T {PSSN} 95 -4 0 1 0.2 0.2 {}
T {G1} 95 16 0 1 0.2 0.2 {}
T {G2} 95 36 0 1 0.2 0.2 {}
T {G3} 95 56 0 1 0.2 0.2 {}
T {G4} 95 76 0 1 0.2 0.2 {}

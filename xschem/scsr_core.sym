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
L 4 -100 -140 100 -140 {}
L 4 100 -140 100 140 {}
L 4 100 140 -100 140 {}
L 4 -100 140 -100 -140 {}
L 4 120 -80 100 -80 {}
L 4 120 -60 100 -60 {}
L 4 120 0 100 0 {}
L 4 120 20 100 20 {}
L 4 120 80 100 80 {}
L 4 -120 -120 -100 -120 {}
L 4 -120 -100 -100 -100 {}
L 4 -120 -80 -100 -80 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 0 -100 0 {}
L 4 -120 20 -100 20 {}
L 4 -120 40 -100 40 {}
L 4 -120 60 -100 60 {}
L 4 -120 80 -100 80 {}
L 4 -120 100 -100 100 {}
L 4 -120 120 -100 120 {}
B 5 117.5 -82.5 122.5 -77.5 {name=OUTP dir=inout}
B 5 117.5 -62.5 122.5 -57.5 {name=OUTN dir=inout}
B 5 117.5 -2.5 122.5 2.5 {name=VCM dir=inout}
B 5 117.5 17.5 122.5 22.5 {name=VREF dir=inout}
B 5 117.5 77.5 122.5 82.5 {name=VSS dir=inout}
B 5 -122.5 -122.5 -117.5 -117.5 {name=RST dir=in}
B 5 -122.5 -102.5 -117.5 -97.5 {name=BREFP dir=in}
B 5 -122.5 -82.5 -117.5 -77.5 {name=BSSP dir=in}
B 5 -122.5 -62.5 -117.5 -57.5 {name=BREFN dir=in}
B 5 -122.5 -42.5 -117.5 -37.5 {name=BSSN dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=PREFP dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=PSSP dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=PREFN dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=PSSN dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=G1 dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=G2 dir=in}
B 5 -122.5 97.5 -117.5 102.5 {name=G3 dir=in}
B 5 -122.5 117.5 -117.5 122.5 {name=G4 dir=in}
T {@symname} -60 -170 0 0 0.3 0.3 {}
T {@name} 100 -165 0 0 0.2 0.2 {}
T {OUTP} 95 -86 0 1 0.2 0.2 {}
T {OUTN} 95 -66 0 1 0.2 0.2 {}
T {VCM} 95 -6 0 1 0.2 0.2 {}
T {VREF} 95 14 0 1 0.2 0.2 {}
T {VSS} 95 74 0 1 0.2 0.2 {}
T {RST} -95 -124 0 0 0.2 0.2 {}
T {BREFP} -95 -104 0 0 0.2 0.2 {}
T {BSSP} -95 -84 0 0 0.2 0.2 {}
T {BREFN} -95 -64 0 0 0.2 0.2 {}
T {BSSN} -95 -44 0 0 0.2 0.2 {}
T {PREFP} -95 -24 0 0 0.2 0.2 {}
T {PSSP} -95 -4 0 0 0.2 0.2 {}
T {PREFN} -95 16 0 0 0.2 0.2 {}
T {PSSN} -95 36 0 0 0.2 0.2 {}
T {G1} -95 56 0 0 0.2 0.2 {}
T {G2} -95 76 0 0 0.2 0.2 {}
T {G3} -95 96 0 0 0.2 0.2 {}
T {G4} -95 116 0 0 0.2 0.2 {}

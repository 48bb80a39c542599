v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {scsr_core with ideal gate drives: bit pattern 1, 1, 0, 0, second and fourth periods measured} 40 -980 0 0 0.4 0.4 {}
T {virtual grounds} 660 -560 0 0 0.3 0.3 {}
T {gate drives and measures come from core_bench.spice} 100 -440 0 0 0.3 0.3 {}
T {supplies and references} 660 -300 0 0 0.3 0.3 {}
T {reference MIM unit} 1060 -300 0 0 0.3 0.3 {}
N 700 -490 700 -470 {lab=OUTP}
N 820 -490 820 -470 {lab=OUTN}
N 700 -410 700 -390 {lab=VCM}
N 820 -410 820 -390 {lab=VCM}
N 960 -490 960 -470 {lab=idiff}
N 960 -410 960 -390 {lab=GND}
N 700 -230 700 -210 {lab=VCM}
N 820 -230 820 -210 {lab=VREF}
N 940 -230 940 -210 {lab=VSS}
N 700 -150 700 -130 {lab=GND}
N 820 -150 820 -130 {lab=GND}
N 940 -150 940 -130 {lab=GND}
N 1100 -230 1100 -210 {lab=cref}
N 1100 -230 1220 -230 {lab=cref}
N 1220 -230 1220 -210 {lab=cref}
N 1100 -150 1100 -130 {lab=GND}
N 1220 -150 1220 -130 {lab=GND}
C {scsr_core.sym} 400 -300 0 0 {name=xdut}
C {devices/ipin.sym} 280 -420 0 0 {name=p1 lab=RST}
C {devices/ipin.sym} 280 -400 0 0 {name=p2 lab=BREFP}
C {devices/ipin.sym} 280 -380 0 0 {name=p3 lab=BSSP}
C {devices/ipin.sym} 280 -360 0 0 {name=p4 lab=BREFN}
C {devices/ipin.sym} 280 -340 0 0 {name=p5 lab=BSSN}
C {devices/ipin.sym} 280 -320 0 0 {name=p6 lab=PREFP}
C {devices/ipin.sym} 280 -300 0 0 {name=p7 lab=PSSP}
C {devices/ipin.sym} 280 -280 0 0 {name=p8 lab=PREFN}
C {devices/ipin.sym} 280 -260 0 0 {name=p9 lab=PSSN}
C {devices/ipin.sym} 280 -240 0 0 {name=p10 lab=G1}
C {devices/ipin.sym} 280 -220 0 0 {name=p11 lab=G2}
C {devices/ipin.sym} 280 -200 0 0 {name=p12 lab=G3}
C {devices/ipin.sym} 280 -180 0 0 {name=p13 lab=G4}
C {devices/lab_pin.sym} 520 -380 0 1 {name=p14 lab=OUTP}
C {devices/lab_pin.sym} 520 -360 0 1 {name=p15 lab=OUTN}
C {devices/lab_pin.sym} 520 -300 0 1 {name=p16 lab=VCM}
C {devices/lab_pin.sym} 520 -280 0 1 {name=p17 lab=VREF}
C {devices/lab_pin.sym} 520 -220 0 1 {name=p18 lab=VSS}
C {devices/vsource.sym} 700 -440 0 0 {name=voutp value=0 savecurrent=false}
C {devices/vsource.sym} 820 -440 0 0 {name=voutn value=0 savecurrent=false}
C {devices/lab_pin.sym} 700 -490 0 0 {name=p19 lab=OUTP}
C {devices/lab_pin.sym} 820 -490 0 0 {name=p20 lab=OUTN}
C {devices/lab_pin.sym} 700 -390 0 0 {name=p21 lab=VCM}
C {devices/lab_pin.sym} 820 -390 0 0 {name=p22 lab=VCM}
C {devices/bsource.sym} 960 -440 0 0 {name=Bidiff VAR=V FUNC="i(voutp) - i(voutn)" m=1}
C {devices/opin.sym} 960 -490 0 0 {name=p23 lab=idiff}
C {devices/gnd.sym} 960 -390 0 0 {name=l1 lab=GND}
C {devices/vsource.sym} 700 -180 0 0 {name=vvcm value=\{vcm_level\} savecurrent=false}
C {devices/vsource.sym} 820 -180 0 0 {name=vvref value=\{vref_level\} savecurrent=false}
C {devices/vsource.sym} 940 -180 0 0 {name=vvss value=0 savecurrent=false}
C {devices/lab_pin.sym} 700 -230 0 0 {name=p24 lab=VCM}
C {devices/lab_pin.sym} 820 -230 0 0 {name=p25 lab=VREF}
C {devices/lab_pin.sym} 940 -230 0 0 {name=p26 lab=VSS}
C {devices/gnd.sym} 700 -130 0 0 {name=l2 lab=GND}
C {devices/gnd.sym} 820 -130 0 0 {name=l3 lab=GND}
C {devices/gnd.sym} 940 -130 0 0 {name=l4 lab=GND}
C {devices/vsource.sym} 1100 -180 0 0 {name=vcref value="pwl(0 0 0.5n 0 0.6n \{step\})" savecurrent=false}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1220 -180 0 0 {name=Cref model=cap_mim_m3_1 W=\{unit_w\} L=\{unit_l\} MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -230 0 0 {name=p27 lab=cref}
C {devices/gnd.sym} 1100 -130 0 0 {name=l5 lab=GND}
C {devices/gnd.sym} 1220 -130 0 0 {name=l6 lab=GND}
C {devices/code_shown.sym} 40 -920 0 0 {name=bench only_toplevel=false value="
* defaults for hand runs; the bench script sets vdd after the deck
.param vdd=1.8 vcm_level=0.3 vref_level=0.3
.include $ROOT/build/bench/core_bench.spice

* hand runs only; the bench script drops both lines
.include $ROOT/build/netlist/scsr_core.spice
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

* The step is held to 5 ps. Against 2 ps at tt it moved the charge by 0.07% and the
* suppression by 0.03 dB, and took less than half the time.
.tran 1p \{stop\} 0 5p

* charge of one reference unit
.meas tran qref integ i(vcref) from=0.2n to=1.2n
"}

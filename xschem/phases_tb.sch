v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {scsr_ctrl driving kit nfets of the core switch sizes, bits 1, 0, 0, 1, 1, third and fourth periods measured} 40 -1180 0 0 0.4 0.4 {}
T {clock, bit, gate loads and measures come from phases_bench.spice} 100 -560 0 0 0.3 0.3 {}
T {supplies and references; VDD rises over 0.5 ns, as in the pulse bench, for a sound operating point} 660 -560 0 0 0.3 0.3 {}
T {RC reference: a MIM unit here, a branch-1 resistor on rref in phases_bench.spice} 660 -360 0 0 0.3 0.3 {}
T {conduction thresholds: nfets at 100 nA times W/L} 660 -160 0 0 0.3 0.3 {}
C {scsr_ctrl.sym} 400 -300 0 0 {name=xdut}
C {devices/lab_pin.sym} 280 -460 0 0 {name=p1 lab=VDD}
C {devices/lab_pin.sym} 280 -440 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 280 -400 0 0 {name=p4 lab=CK0}
C {devices/ipin.sym} 280 -380 0 0 {name=p5 lab=CK90}
C {devices/ipin.sym} 280 -360 0 0 {name=p6 lab=CK180}
C {devices/ipin.sym} 280 -340 0 0 {name=p7 lab=CK270}
C {devices/ipin.sym} 280 -320 0 0 {name=p8 lab=D}
C {devices/opin.sym} 520 -460 0 0 {name=o1 lab=RST}
C {devices/opin.sym} 520 -440 0 0 {name=o2 lab=BREFP}
C {devices/opin.sym} 520 -420 0 0 {name=o3 lab=BSSP}
C {devices/opin.sym} 520 -400 0 0 {name=o4 lab=BREFN}
C {devices/opin.sym} 520 -380 0 0 {name=o5 lab=BSSN}
C {devices/opin.sym} 520 -360 0 0 {name=o6 lab=PREFP}
C {devices/opin.sym} 520 -340 0 0 {name=o7 lab=PSSP}
C {devices/opin.sym} 520 -320 0 0 {name=o8 lab=PREFN}
C {devices/opin.sym} 520 -300 0 0 {name=o9 lab=PSSN}
C {devices/opin.sym} 520 -280 0 0 {name=o10 lab=G1}
C {devices/opin.sym} 520 -260 0 0 {name=o11 lab=G2}
C {devices/opin.sym} 520 -240 0 0 {name=o12 lab=G3}
C {devices/opin.sym} 520 -220 0 0 {name=o13 lab=G4}
C {devices/vsource.sym} 700 -480 0 0 {name=vvdd value="pwl(0 0 0.5n \{vdd\})" savecurrent=false}
C {devices/lab_pin.sym} 700 -510 0 0 {name=p18 lab=VDD}
C {devices/gnd.sym} 700 -450 0 0 {name=l1 lab=GND}
C {devices/vsource.sym} 820 -480 0 0 {name=vvss value=0 savecurrent=false}
C {devices/lab_pin.sym} 820 -510 0 0 {name=p19 lab=VSS}
C {devices/gnd.sym} 820 -450 0 0 {name=l2 lab=GND}
C {devices/vsource.sym} 940 -480 0 0 {name=vvcm value=\{vcm_level\} savecurrent=false}
C {devices/lab_pin.sym} 940 -510 0 0 {name=p20 lab=VCM}
C {devices/gnd.sym} 940 -450 0 0 {name=l3 lab=GND}
C {devices/vsource.sym} 1060 -480 0 0 {name=vvref value=\{vref_level\} savecurrent=false}
C {devices/iopin.sym} 1060 -510 0 0 {name=p21 lab=VREF}
C {devices/gnd.sym} 1060 -450 0 0 {name=l4 lab=GND}
C {devices/vsource.sym} 700 -280 0 0 {name=vrref value=0.3 savecurrent=false}
C {devices/lab_pin.sym} 700 -310 0 0 {name=p22 lab=rref}
C {devices/gnd.sym} 700 -250 0 0 {name=l5 lab=GND}
C {devices/vsource.sym} 940 -280 0 0 {name=vcref value="pwl(0 0 0.5n 0 0.6n \{step\})" savecurrent=false}
C {devices/lab_pin.sym} 940 -310 0 0 {name=p25 lab=cref}
C {devices/gnd.sym} 940 -250 0 0 {name=l7 lab=GND}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 -280 0 0 {name=Cref model=cap_mim_m3_1 W=\{unit_w\} L=\{unit_l\} MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -310 0 0 {name=p26 lab=cref}
C {devices/gnd.sym} 1060 -250 0 0 {name=l8 lab=GND}
C {devices/isource.sym} 700 -80 0 0 {name=ith_zero value=0.6667u}
C {devices/lab_pin.sym} 700 -110 0 0 {name=p27 lab=VDD}
C {devices/lab_pin.sym} 700 -50 0 0 {name=p28 lab=th_zero}
C {sky130_fd_pr/nfet_01v8.sym} 740 20 0 0 {name=Mth_zero L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 -10 0 0 {name=p29 lab=th_zero}
C {devices/lab_pin.sym} 720 20 0 0 {name=p30 lab=th_zero}
C {devices/lab_pin.sym} 760 50 0 0 {name=p31 lab=ths_zero}
C {devices/lab_pin.sym} 760 20 0 0 {name=p32 lab=VSS}
C {devices/vsource.sym} 760 110 0 0 {name=vths_zero value=0 savecurrent=false}
C {devices/lab_pin.sym} 760 80 0 0 {name=p33 lab=ths_zero}
C {devices/gnd.sym} 760 140 0 0 {name=l9 lab=GND}
C {devices/isource.sym} 860 -80 0 0 {name=ith_mid value=0.6667u}
C {devices/lab_pin.sym} 860 -110 0 0 {name=p34 lab=VDD}
C {devices/lab_pin.sym} 860 -50 0 0 {name=p35 lab=th_mid}
C {sky130_fd_pr/nfet_01v8.sym} 900 20 0 0 {name=Mth_mid L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -10 0 0 {name=p36 lab=th_mid}
C {devices/lab_pin.sym} 880 20 0 0 {name=p37 lab=th_mid}
C {devices/lab_pin.sym} 920 50 0 0 {name=p38 lab=ths_mid}
C {devices/lab_pin.sym} 920 20 0 0 {name=p39 lab=VSS}
C {devices/vsource.sym} 920 110 0 0 {name=vths_mid value=\{vs_tail\} savecurrent=false}
C {devices/lab_pin.sym} 920 80 0 0 {name=p40 lab=ths_mid}
C {devices/gnd.sym} 920 140 0 0 {name=l10 lab=GND}
C {devices/isource.sym} 1020 -80 0 0 {name=ith_rising value=0.6667u}
C {devices/lab_pin.sym} 1020 -110 0 0 {name=p41 lab=VDD}
C {devices/lab_pin.sym} 1020 -50 0 0 {name=p42 lab=th_rising}
C {sky130_fd_pr/nfet_01v8.sym} 1060 20 0 0 {name=Mth_rising L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 -10 0 0 {name=p43 lab=th_rising}
C {devices/lab_pin.sym} 1040 20 0 0 {name=p44 lab=th_rising}
C {devices/lab_pin.sym} 1080 50 0 0 {name=p45 lab=ths_rising}
C {devices/lab_pin.sym} 1080 20 0 0 {name=p46 lab=VSS}
C {devices/vsource.sym} 1080 110 0 0 {name=vths_rising value=\{vs_rising\} savecurrent=false}
C {devices/lab_pin.sym} 1080 80 0 0 {name=p47 lab=ths_rising}
C {devices/gnd.sym} 1080 140 0 0 {name=l11 lab=GND}
C {devices/isource.sym} 1180 -80 0 0 {name=ith_falling value=0.6667u}
C {devices/lab_pin.sym} 1180 -110 0 0 {name=p48 lab=VDD}
C {devices/lab_pin.sym} 1180 -50 0 0 {name=p49 lab=th_falling}
C {sky130_fd_pr/nfet_01v8.sym} 1220 20 0 0 {name=Mth_falling L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 -10 0 0 {name=p50 lab=th_falling}
C {devices/lab_pin.sym} 1200 20 0 0 {name=p51 lab=th_falling}
C {devices/lab_pin.sym} 1240 50 0 0 {name=p52 lab=ths_falling}
C {devices/lab_pin.sym} 1240 20 0 0 {name=p53 lab=VSS}
C {devices/vsource.sym} 1240 110 0 0 {name=vths_falling value=\{vs_falling\} savecurrent=false}
C {devices/lab_pin.sym} 1240 80 0 0 {name=p54 lab=ths_falling}
C {devices/gnd.sym} 1240 140 0 0 {name=l12 lab=GND}
C {devices/code_shown.sym} 40 -1120 0 0 {name=bench only_toplevel=false value="
* defaults for hand runs; the bench script sets vdd after the deck
.param vdd=1.8 vcm_level=0.3 vref_level=0.3
.include $ROOT/build/bench/phases_bench.spice

* hand runs only; the bench script drops both lines
.include $ROOT/build/netlist/scsr_ctrl.spice
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

* The step is held to 25 ps. Against 10 ps on the extraction at the nine points it moved every
* edge and gap by less than 0.5 ps and the tracking by less than 0.006, in about a third of the
* time. At 5 ps ngspice gave up with a time step too small at two of the nine points, inside the
* kit's voltage coefficient of a res_xhigh_po body.
.tran 1p \{stop\} 0 25p
"}

v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {scsr_dac with ideal supplies, references, clock and virtual grounds: bits 0, 1 measured from inside the first one's reset} 40 -1180 0 0 0.4 0.4 {}
T {clock, bit, reference capacitor and measures come from pulse_bench.spice} 100 -560 0 0 0.3 0.3 {}
T {supplies and references} 660 -560 0 0 0.3 0.3 {}
T {VDD is on at the operating point, inside the reset, where the top plates and branch nodes start at VCM} 660 -620 0 0 0.2 0.2 {}
T {virtual grounds} 660 -360 0 0 0.3 0.3 {}
T {conduction thresholds: nfets at 100 nA times W/L} 660 -160 0 0 0.3 0.3 {}
C {scsr_dac.sym} 400 -300 0 0 {name=xdut}
C {devices/lab_pin.sym} 280 -460 0 0 {name=q1 lab=VDD}
C {devices/lab_pin.sym} 280 -440 0 0 {name=q2 lab=VSS}
C {devices/ipin.sym} 280 -420 0 0 {name=q3 lab=CK0}
C {devices/ipin.sym} 280 -400 0 0 {name=q4 lab=CK90}
C {devices/ipin.sym} 280 -380 0 0 {name=q5 lab=CK180}
C {devices/ipin.sym} 280 -360 0 0 {name=q6 lab=CK270}
C {devices/ipin.sym} 280 -340 0 0 {name=q7 lab=D}
C {devices/lab_pin.sym} 280 -320 0 0 {name=q8 lab=VREF}
C {devices/lab_pin.sym} 280 -300 0 0 {name=q9 lab=VCM}
C {devices/lab_pin.sym} 520 -460 0 1 {name=q10 lab=OUTP}
C {devices/lab_pin.sym} 520 -440 0 1 {name=q11 lab=OUTN}
N 700 -510 700 -510 {lab=VDD}
C {devices/vsource.sym} 700 -480 0 0 {name=vvdd value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} 700 -510 0 0 {name=q12 lab=VDD}
C {devices/gnd.sym} 700 -450 0 0 {name=g13 lab=GND}
N 820 -510 820 -510 {lab=VSS}
C {devices/vsource.sym} 820 -480 0 0 {name=vvss value=0 savecurrent=false}
C {devices/lab_pin.sym} 820 -510 0 0 {name=q14 lab=VSS}
C {devices/gnd.sym} 820 -450 0 0 {name=g15 lab=GND}
N 940 -510 940 -510 {lab=VCM}
C {devices/vsource.sym} 940 -480 0 0 {name=vvcm value=\{vcm_level\} savecurrent=false}
C {devices/lab_pin.sym} 940 -510 0 0 {name=q16 lab=VCM}
C {devices/gnd.sym} 940 -450 0 0 {name=g17 lab=GND}
N 1060 -510 1060 -510 {lab=VREF}
C {devices/vsource.sym} 1060 -480 0 0 {name=vvref value=\{vref_level\} savecurrent=false}
C {devices/lab_pin.sym} 1060 -510 0 0 {name=q18 lab=VREF}
C {devices/gnd.sym} 1060 -450 0 0 {name=g19 lab=GND}
C {devices/vsource.sym} 700 -280 0 0 {name=voutp value=0 savecurrent=false}
C {devices/lab_pin.sym} 700 -310 0 0 {name=q20 lab=OUTP}
C {devices/lab_pin.sym} 700 -250 0 0 {name=q21 lab=VCM}
C {devices/vsource.sym} 820 -280 0 0 {name=voutn value=0 savecurrent=false}
C {devices/lab_pin.sym} 820 -310 0 0 {name=q22 lab=OUTN}
C {devices/lab_pin.sym} 820 -250 0 0 {name=q23 lab=VCM}
C {devices/bsource.sym} 960 -280 0 0 {name=Bidiff VAR=V FUNC="i(voutp) - i(voutn)" m=1}
C {devices/lab_pin.sym} 960 -310 0 0 {name=q24 lab=idiff}
C {devices/gnd.sym} 960 -250 0 0 {name=g25 lab=GND}
C {devices/isource.sym} 700 -80 0 0 {name=ith_zero value=0.6667u}
C {devices/lab_pin.sym} 700 -110 0 0 {name=p27 lab=vth}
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
C {devices/lab_pin.sym} 860 -110 0 0 {name=p34 lab=vth}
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
C {devices/lab_pin.sym} 1020 -110 0 0 {name=p41 lab=vth}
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
C {devices/lab_pin.sym} 1180 -110 0 0 {name=p48 lab=vth}
C {devices/lab_pin.sym} 1180 -50 0 0 {name=p49 lab=th_falling}
C {sky130_fd_pr/nfet_01v8.sym} 1220 20 0 0 {name=Mth_falling L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 -10 0 0 {name=p50 lab=th_falling}
C {devices/lab_pin.sym} 1200 20 0 0 {name=p51 lab=th_falling}
C {devices/lab_pin.sym} 1240 50 0 0 {name=p52 lab=ths_falling}
C {devices/lab_pin.sym} 1240 20 0 0 {name=p53 lab=VSS}
C {devices/vsource.sym} 1240 110 0 0 {name=vths_falling value=\{vs_falling\} savecurrent=false}
C {devices/lab_pin.sym} 1240 80 0 0 {name=p54 lab=ths_falling}
C {devices/gnd.sym} 1240 140 0 0 {name=l12 lab=GND}
C {devices/vsource.sym} 1300 -480 0 0 {name=vvth value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} 1300 -510 0 0 {name=q40 lab=vth}
C {devices/gnd.sym} 1300 -450 0 0 {name=g41 lab=GND}
T {threshold references' own supply, out of the DAC's current} 1180 -560 0 0 0.3 0.3 {}
C {devices/code_shown.sym} 40 -1120 0 0 {name=bench only_toplevel=false value="
* defaults for hand runs; the bench script sets vdd after the deck
.param vdd=1.8 vcm_level=0.3 vref_level=0.3
.include $ROOT/build/bench/pulse_bench.spice

* hand runs only; the bench script drops these lines
.include $ROOT/build/netlist/scsr_dac.spice
.include $ROOT/build/netlist/scsr_ctrl.spice
.include $ROOT/build/netlist/scsr_core.spice
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

* The relative tolerance is 3e-4 here, after the header's 1e-4, and the step is held to 100 ps,
* which saves a third of the time. Against 1e-4 and 50 ps on the extraction at the nine points
* it moved no charge ratio by more than 0.03%, the suppression at ss_1v62 by 0.03 dB at -40 and
* 27 C, and that at tt, -40 C by 0.33 dB. Above 60 dB the suppression scatters by several dB
* with either tolerance, since the current at the reset edge is then a few nA.
.option reltol=3e-4
.tran 1p \{stop\} 0 100p
"}

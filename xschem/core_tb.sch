v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {scsr_core first light: ideal gate drives, bit pattern 1, 0, 0, third period measured} 40 -980 0 0 0.4 0.4 {}
T {virtual grounds} 660 -560 0 0 0.3 0.3 {}
T {gate drives come from core_stimuli.spice} 100 -440 0 0 0.3 0.3 {}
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
C {devices/ipin.sym} 280 -380 0 0 {name=p1 lab=RST}
C {devices/ipin.sym} 280 -360 0 0 {name=p2 lab=BREFP}
C {devices/ipin.sym} 280 -340 0 0 {name=p3 lab=BSSP}
C {devices/ipin.sym} 280 -320 0 0 {name=p4 lab=BREFN}
C {devices/ipin.sym} 280 -300 0 0 {name=p5 lab=BSSN}
C {devices/ipin.sym} 280 -280 0 0 {name=p6 lab=G1}
C {devices/ipin.sym} 280 -260 0 0 {name=p7 lab=G2}
C {devices/ipin.sym} 280 -240 0 0 {name=p8 lab=G3}
C {devices/ipin.sym} 280 -220 0 0 {name=p9 lab=G4}
C {devices/lab_pin.sym} 520 -380 0 1 {name=p10 lab=OUTP}
C {devices/lab_pin.sym} 520 -360 0 1 {name=p11 lab=OUTN}
C {devices/lab_pin.sym} 520 -300 0 1 {name=p12 lab=VCM}
C {devices/lab_pin.sym} 520 -280 0 1 {name=p13 lab=VREF}
C {devices/lab_pin.sym} 520 -220 0 1 {name=p14 lab=VSS}
C {devices/vsource.sym} 700 -440 0 0 {name=voutp value=0 savecurrent=false}
C {devices/vsource.sym} 820 -440 0 0 {name=voutn value=0 savecurrent=false}
C {devices/lab_pin.sym} 700 -490 0 0 {name=p15 lab=OUTP}
C {devices/lab_pin.sym} 820 -490 0 0 {name=p16 lab=OUTN}
C {devices/lab_pin.sym} 700 -390 0 0 {name=p17 lab=VCM}
C {devices/lab_pin.sym} 820 -390 0 0 {name=p18 lab=VCM}
C {devices/bsource.sym} 960 -440 0 0 {name=Bidiff VAR=V FUNC="i(voutp) - i(voutn)" m=1}
C {devices/opin.sym} 960 -490 0 0 {name=p19 lab=idiff}
C {devices/gnd.sym} 960 -390 0 0 {name=l1 lab=GND}
C {devices/vsource.sym} 700 -180 0 0 {name=vvcm value=\{vcm_level\} savecurrent=false}
C {devices/vsource.sym} 820 -180 0 0 {name=vvref value=\{vref_level\} savecurrent=false}
C {devices/vsource.sym} 940 -180 0 0 {name=vvss value=0 savecurrent=false}
C {devices/lab_pin.sym} 700 -230 0 0 {name=p20 lab=VCM}
C {devices/lab_pin.sym} 820 -230 0 0 {name=p21 lab=VREF}
C {devices/lab_pin.sym} 940 -230 0 0 {name=p22 lab=VSS}
C {devices/gnd.sym} 700 -130 0 0 {name=l2 lab=GND}
C {devices/gnd.sym} 820 -130 0 0 {name=l3 lab=GND}
C {devices/gnd.sym} 940 -130 0 0 {name=l4 lab=GND}
C {devices/vsource.sym} 1100 -180 0 0 {name=vcref value="pwl(0 0 0.5n 0 0.6n \{step\})" savecurrent=false}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1220 -180 0 0 {name=Cref model=cap_mim_m3_1 W=\{unit_w\} L=\{unit_l\} MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -230 0 0 {name=p23 lab=cref}
C {devices/gnd.sym} 1100 -130 0 0 {name=l5 lab=GND}
C {devices/gnd.sym} 1220 -130 0 0 {name=l6 lab=GND}
C {devices/code_shown.sym} 40 -920 0 0 {name=bench only_toplevel=false value="
* defaults for hand runs; signoff sets vdd after this line
.param vdd=1.8 vcm_level=0.3 vref_level=0.3
.include $ROOT/build/bench/core_stimuli.spice

* hand runs only; signoff drops both lines
.include $ROOT/build/netlist/scsr_core.spice
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

* The reset-edge current is about 1/1000 of the peak, so the step is held to 2 ps.
.tran 1p \{stop\} 0 2p

* charge, positive for the measured bit
.meas tran q integ v(idiff) from=\{measured_from\} to=\{measured_to\}
.meas tran qref integ i(vcref) from=0.2n to=1.2n
.meas tran charge_ratio param='q / (2 * units * abs(qref))'

* reset edge
.meas tran ireset find v(idiff) at=\{reset_at\}
.meas tran supp_db param='20 * log10(2 * abs(q) / (period * abs(ireset)))'
.meas tran supp_err_db param='abs(supp_db - supp_model_db)'

* peak
.meas tran peak max v(idiff) from=\{measured_from\} to=\{measured_to\}
.meas tran tpeak max_at v(idiff) from=\{measured_from\} to=\{measured_to\}
.meas tran peak_ua param='peak * 1e6'
.meas tran peak_tq param='peak * period / abs(q)'
.meas tran tpeak_ns param='(tpeak - period_start) * 1e9'

* switch against resistor, half P
.meas tran sw1_switch avg par('v(xdut.topp)-v(xdut.mp1)') from=\{sw1_from\} to=\{sw1_to\}
.meas tran sw1_resistor avg par('v(xdut.mp1)-v(outp)') from=\{sw1_from\} to=\{sw1_to\}
.meas tran sw1_ratio param='abs(sw1_switch) / abs(sw1_resistor)'
.meas tran sw2_switch avg par('v(xdut.topp)-v(xdut.mp2)') from=\{sw2_from\} to=\{sw2_to\}
.meas tran sw2_resistor avg par('v(xdut.mp2)-v(outp)') from=\{sw2_from\} to=\{sw2_to\}
.meas tran sw2_ratio param='abs(sw2_switch) / abs(sw2_resistor)'
.meas tran sw3_switch avg par('v(xdut.topp)-v(xdut.mp3)') from=\{sw3_from\} to=\{sw3_to\}
.meas tran sw3_resistor avg par('v(xdut.mp3)-v(outp)') from=\{sw3_from\} to=\{sw3_to\}
.meas tran sw3_ratio param='abs(sw3_switch) / abs(sw3_resistor)'
.meas tran sw4_switch avg par('v(xdut.topp)-v(xdut.mp4)') from=\{sw4_from\} to=\{sw4_to\}
.meas tran sw4_resistor avg par('v(xdut.mp4)-v(outp)') from=\{sw4_from\} to=\{sw4_to\}
.meas tran sw4_ratio param='abs(sw4_switch) / abs(sw4_resistor)'

* bottom-plate drive against branch 4, half P
.meas tran plate_drive avg par('v(xdut.botp)-v(vref)') from=\{plate_from\} to=\{plate_to\}
.meas tran plate_resistor avg par('v(xdut.mp4)-v(outp)') from=\{plate_from\} to=\{plate_to\}
.meas tran plate_ratio param='abs(plate_drive) / abs(plate_resistor)'

* time constant of the tail
.meas tran tail_start find v(idiff) at=\{plate_from\}
.meas tran tail_end find v(idiff) at=\{plate_to\}
.meas tran tail_ns param='(plate_to - plate_from) / ln(tail_start / tail_end) * 1e9'
"}

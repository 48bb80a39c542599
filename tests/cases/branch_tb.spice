** branch bench for the bench script's tests: the resistor of a switched-on branch, 0.1 V across it
.param vdd=1.8
vg g 0 {vdd}
vtop top 0 0.1
vout out 0 0
xb top out g 0 branch

* hand runs only; the bench script drops both lines
.include $ROOT/build/netlist/branch.spice
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

.tran 0.1n 2n
.meas tran volts find par('v(xb.m1) - v(out)') at=1n
.meas tran amps find i(vout) at=1n
.end

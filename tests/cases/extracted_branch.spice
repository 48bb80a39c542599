* One branch of the core in the form that Magic's R+C extraction writes: pieces of a net as
* NET__*, Rw and Cw parasitics, devices renumbered. Written for the bench script's tests.
.subckt branch TOP OUT G VSS
X0 TOP__a_120_40t1 G__label2xt0 m1 VSS__label4xt3 sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X1 m1__a_310_40t0 OUT__label0xt0 VSS__label4xt7 sky130_fd_pr__res_xhigh_po_1p41 l=7.05
Rw0 TOP TOP__a_120_40t1 1.2048
Rw1 m1 m1__a_310_40t0 0.8311
Rw2 OUT OUT__label0xt0 2.5102
Rw3 VSS VSS__label4xt3 0.1893
Rw4 VSS VSS__label4xt7 0.2217
Rw5 G G__label2xt0 3.0412
Cw0 TOP__a_120_40t1 VSS 1.32e-15
Cw1 m1__a_310_40t0 VSS 4.61e-16
Cw2 OUT__label0xt0 VSS 8.84e-16
Cw3 G__label2xt0 m1 2.3e-17
.ends branch

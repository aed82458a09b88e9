* Charge integrator and CR-RC-CR shaper on a baseline that ramps, of ideal elements for the bench calibration
.subckt csa in out ibias ikrum vdd vss

* SUPPLY AND BIAS PORTS
vbias vdd ibias 0.8
vkrum vdd ikrum 0.8

* CHARGE INTEGRATOR
vsense in vss dc 0
fcopy charge vss vsense 1
cint charge vss 10f
rhold charge vss 1t

* SHAPER
eshape1 stage1 vss charge vss 1
cdiff1 stage1 diff1 1p
rdiff1 diff1 vss 100k
eshape2 stage2 vss diff1 vss 1
rint stage2 integ 100k
cint2 integ vss 1p
eshape3 stage3 vss integ vss 1
cdiff2 stage3 diff2 1p
rdiff2 diff2 vss 100k

* OUTPUT ON A 1.1 V BASELINE THAT RISES AT 1 V/S
* The ramp starts at the operating point, so the baseline never settles. The tests set the slope.
vramp ramp vss pwl(0 0 1 1)
vbase base ramp 1.1
eout out base diff2 vss 1
.ends csa

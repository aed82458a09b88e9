* Charge integrator and CR-RC-CR shaper of ideal elements for the bench calibration
.subckt csa in out ibias ikrum vdd vss

* SUPPLY AND BIAS PORTS
vbias vdd ibias 0.8
vkrum vdd ikrum 0.8

* CHARGE INTEGRATOR
* The input is held at 0 V and its current is copied onto cint. The leak across cint
* has a time constant of 10 ms, so the integrator holds its charge over every run.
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

* OUTPUT ON A 1.1 V BASELINE
vbase base vss 1.1
eout out base diff2 vss 1
.ends csa

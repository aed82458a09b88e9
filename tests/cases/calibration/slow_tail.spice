* Fast CR-RC pulse less a small slow CR-RC tail, of ideal elements for the bench calibration
.subckt csa in out ibias ikrum vdd vss

* SUPPLY AND BIAS PORTS
vbias vdd ibias 0.8
vkrum vdd ikrum 0.8

* CHARGE INTEGRATOR
vsense in vss dc 0
fcopy charge vss vsense 1
cint charge vss 1f
rhold charge vss 1e15
ebuffer stage vss charge vss 1

* FAST PULSE, 300 NS
cdiff_fast stage diff_fast 1p
rdiff_fast diff_fast vss 300k
eshape_fast stage_fast vss diff_fast vss 1
rint_fast stage_fast fast 300k
cint_fast fast vss 1p

* SLOW TAIL, 8 US
cdiff_slow stage diff_slow 1p
rdiff_slow diff_slow vss 8meg
eshape_slow stage_slow vss diff_slow vss 1
rint_slow stage_slow slow 8meg
cint_slow slow vss 1p

* OUTPUT ON A 1.1 V BASELINE, LESS 0.6% OF THE TAIL
* The tail is scaled at the output, because a shaper scaled down to tens of microvolts would sit
* near ngspice's node tolerance of 1 uV.
vbase base vss 1.1
etail tail base slow vss -0.006
eout out tail fast vss 1
.ends csa

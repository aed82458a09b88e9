* Finite-gain integrator of ideal elements for the bench calibration
.subckt csa in out ibias ikrum vdd vss

* SUPPLY AND BIAS PORTS
iref vdd vss 2u
vbias vdd ibias 0.8
vkrum vdd ikrum 0.8

* ONE-POLE AMPLIFIER
* The pole is set by a VCCS wired as a conductance, because unlike a resistor it adds no noise.
* A0 = 1m / 100n = 1e4 and A0 f0 = 1m / (2 pi 159.155f) = 1 GHz.
eref ref vss vdd vss {1 / 3}
gin pole vss in ref 1m
gpole pole vss pole vss 100n
cpole pole vss 159.155f
eout out vss pole vss 1

* FEEDBACK
cf in out 10f
rf in out 100meg
.ends csa

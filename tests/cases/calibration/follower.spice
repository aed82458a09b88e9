* Lagging follower of half the supply, of ideal elements, for the bench calibration
.subckt csa in out ibias ikrum vdd vss

* SUPPLY AND BIAS PORTS
vbias vdd ibias 0.8
vkrum vdd ikrum 0.8
rin in vss 1meg

* HALF SUPPLY THROUGH A 10 US LAG
ehalf half vss vdd vss 0.5
rlag half lag 10k
clag lag vss 1n

* OUTPUT RESISTANCE
ebuffer drive vss lag vss 1
rout drive out 100k
.ends csa

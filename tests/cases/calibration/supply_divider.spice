* vdd reaches out through a 9:1 divider, so v(out)/v(vdd) is 0.1 (-20 dB) at every frequency
.subckt csa in out ibias ikrum vdd vss

* SIGNAL PATH
rin in vss 1meg
gsignal pole vss in vss 1m
rpole pole vss 1meg
cpole pole vss 1.59p
esignal out tap pole vss 1

* SUPPLY PATH
rtop vdd tap 9k
rbottom tap vss 1k

* BIAS PINS
rbias ibias vdd 1meg
rkrum ikrum vdd 1meg
.ends csa

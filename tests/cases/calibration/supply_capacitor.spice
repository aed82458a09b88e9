* vdd reaches out through 1 pF into 1 Mohm, and cload hangs on the same node through esignal
.subckt csa in out ibias ikrum vdd vss

* SIGNAL PATH
rin in vss 1meg
gsignal pole vss in vss 1m
rpole pole vss 1meg
cpole pole vss 1.59p
esignal out tap pole vss 1

* SUPPLY PATH
ccouple vdd tap 1p
rbottom tap vss 1meg

* BIAS PINS
rbias ibias vdd 1meg
rkrum ikrum vdd 1meg
.ends csa

One-pole loop of gain 10 and pole at 15.9 MHz, for the double injection
g1 drive 0 load 0 1m
r1 drive 0 20k
r2 load 0 20k
c2 load 0 1p
vprobe load drive dc 0 ac 1
iprobe 0 drive dc 0 ac 0

.control
ac dec 40 1k 10g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1k 10g
wrdata loop.txt ac1.v(drive) ac1.v(load) ac2.i(vprobe)
.endc
.end

loop with a resonance that crosses 0 dB a second time
* loop gain 10000 with poles at 1 khz and 100 mhz, then a series resonance of q 20 at 50 mhz
vgnd vss 0 0
g1 vss x load vss 1m
r1 x vss 100k
c1 x vss 1.59155n
g2 vss y x vss 10m
r2 y vss 10k
c2 y vss 0.159155p
e4 z vss y vss 1
l4 z w 1u
r4 w u 15.708
c4 u vss 10.1321p
e3 out vss u vss -1
vprobe out load dc 0 ac 0
iprobe vss out dc 0 ac 0

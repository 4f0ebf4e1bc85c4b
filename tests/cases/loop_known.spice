two-pole loop with a known phase margin
* loop gain 1000 with poles at 1 khz and 1 mhz, three inversions around the loop
vgnd vss 0 0
g1 vss x load vss 1m
r1 x vss 100k
c1 x vss 1.59155n
g2 vss y x vss 1m
r2 y vss 10k
c2 y vss 15.9155p
e3 out vss y vss -1
vprobe out load dc 0 ac 0
iprobe vss out dc 0 ac 0

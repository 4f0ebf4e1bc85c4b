bias line of known pole beside a two-pole loop
* the line is 10 kohm with 1 pF to ground and 0.5 pF (ccb) to out, so its pole with out still is
* 1 / (2 pi 10k 1.5p) = 10.610 MHz; the line also feeds the loop, which closes a second loop through ccb
vgnd vss 0 0
g1 vss x load vss 1m
r1 x vss 100k
c1 x vss 1.59155n
gline vss x ibias vss 0.2m
g2 vss y x vss 1m
r2 y vss 10k
c2 y vss 15.9155p
e3 w vss y vss -1
rout w out 100
rline ibias vss 10k
cline ibias vss 1p
ccb ibias out 0.5p
vprobe out load dc 0 ac 0
iprobe vss out dc 0 ac 0
iline vss ibias dc 0 ac 0
iout vss out dc 0 ac 0

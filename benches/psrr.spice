supply rejection of the buffer in normal mode
.include ../circuits/buffer.spice
.param vref=0.3 cload=50p

* supply with the ac ripple
vsup vdd 0 dc {vdd} ac 1
vgnd vss 0 0

* level through the receiver's source impedance
vlevel level 0 {vref}
rsrc level vref 20k
cpin vref vss 10p

* normal mode at the middle code, logic held by tie cells
xbuffer vdd vss vref out hi lo lo lo lo lo lo hi lo lo decision lo buffer
xtiehi hi vdd vss sg13g2_tiehi
xtielo lo vdd vss sg13g2_tielo
cl out vss {cload}
xlogic_in decision_seen decision vdd vss sg13g2_inv_1

.control
set num_threads=1

op
ac dec 20 10 10meg
let rejection = -db(v(out))
meas ac psrr_1k_db find rejection at=1e3
meas ac psrr_100k_db find rejection at=1e5
.endc
.end

current of the amplifier alone
.include ../circuits/amplifier.spice
xamp in out vdd vss amplifier w=2u
.end

.subckt core in out vdd vss
xamp in out vdd vss amplifier
.ends core

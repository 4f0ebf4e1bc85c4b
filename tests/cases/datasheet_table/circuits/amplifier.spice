.subckt amplifier in out vdd vss
.ends amplifier

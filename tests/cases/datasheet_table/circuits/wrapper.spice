.include core.spice

.subckt wrapper in out vdd vss
xcore in out vdd vss core
.ends wrapper

open loop through the wrapper
.include ../circuits/wrapper.spice
xwrapper in out vdd vss wrapper
.end

.subckt wires vss inn vref out ibias ibias_dac fb_gate ref_gate
* the wires between the leaves until the macro is assembled and extracted; 0.3 um metal3 over
* field takes 0.07 fF/um to the substrate in the kit's extraction rules (12 aF/um2, 31 aF/um a
* side) and about 0.04 fF/um more to one neighbour, so each length is taken at 0.1 fF/um rounded up

* switches to the pair's gate in the core, kept short
xcw_inn inn vss cparasitic c=5f $ 40 um

* pin to the core, the comparator and the switches
xcw_vref vref vss cparasitic c=30f $ 300 um
xcw_out out vss cparasitic c=30f $ 300 um

* bias generator to the core; ibias is the line that ccb drives
xcw_ibias ibias vss cparasitic c=15f $ 150 um
xcw_ibias_dac ibias_dac vss cparasitic c=15f $ 150 um

* nonoverlap block to the switches
xcw_fb_gate fb_gate vss cparasitic c=8f $ 80 um
xcw_ref_gate ref_gate vss cparasitic c=8f $ 80 um
.ends wires

transconductor operating point at tt, as the gm_alone bench holds it at the middle input level, for its node set
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice tt
.include @ROOT@/netlists/lc_gm.spice

Xdut inp inn out ibias pd avdd vss lc_gm
Vdd avdd 0 1.8
Vss vss 0 0
Vpd pd 0 0
Ibias ibias 0 50u
Vout out 0 0.9
* Each input has a source of its own. A node that only a voltage source and a controlled source's input touch
* has no diagonal element, and KLU then stops with "out of memory" at the node set.
Vinp inp 0 0.4
Vinn inn 0 0.4

.control
set num_threads=1
set width=300
op
print all > voltages.txt
.endc
.end

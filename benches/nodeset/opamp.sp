op amp operating point at tt, in the step bench's transresistance pair and the noise bench's follower, for their node sets
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice tt
.include @ROOT@/netlists/lc_opamp.spice

* The step and noise benches share this node set. Each includes the other's nodes too, which ngspice skips
* with a warning.

* the step bench's pair at the pulses' initial currents
Ia 0 na dc -55u
Ib 0 nb dc 55u
Xa vocm na oa iba pd avdd vss lc_opamp
Xb vocm nb ob ibb pd avdd vss lc_opamp
Iba iba 0 10u
Ibb ibb 0 10u
XRa oa na vss sky130_fd_pr__res_high_po_1p41 L=14.5 mult=1
XRb ob nb vss sky130_fd_pr__res_high_po_1p41 L=14.5 mult=1
Rload oa ob 100

* the noise bench's follower
Xf vin of of ibf pd avddf vss lc_opamp
Vddf avddf 0 1.8
Vin vin 0 0.9
Ibf ibf 0 10u
Rf of vocm 100

Vdd avdd 0 1.8
Vss vss 0 0
Vcm vocm 0 0.9
Vpd pd 0 0

.control
set num_threads=1
set width=300
op
print all > voltages.txt
.endc
.end

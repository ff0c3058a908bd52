channel operating point at tt with VIN equal to VOFF at 0.4 V and gain setting 4, for the benches' node sets
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice tt
.include @ROOT@/netlists/lc_channel.spice

Xdut vin voff vocm outp outn g3 g4 g5 pd avdd dvdd vddio vss lc_channel
Vdd avdd 0 1.8
Vdvdd dvdd 0 1.8
Vio vddio 0 3.3
Vss vss 0 0
Vcm vocm 0 0.9
Vpd pd 0 0
Vin vin 0 0.4
Voff voff 0 0.4
Vg3 g3 0 0
Vg4 g4 0 1.8
Vg5 g5 0 0
Rterm outp outn 100
Cp outp 0 6p
Cn outn 0 6p

.control
set num_threads=1
set width=300
op
print all > voltages.txt
.endc
.end

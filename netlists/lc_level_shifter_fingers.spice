* lc_level_shifter_fingers: written by python -m launchcells netlist from the cell's sizes; do not edit
.subckt lc_level_shifter_fingers A Y YB DVDD VDDIO VSS
Xmi1 AB A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5 nf=2 m=1
Xmi2 AB A DVDD DVDD sky130_fd_pr__pfet_g5v0d10v5 W=1.26 L=0.5 nf=3 m=1
Xmn1 YB A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1.68 L=0.5 nf=4 m=1
Xmn2 Y AB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1.68 L=0.5 nf=4 m=1
Xmp1 YB Y VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=0.5 nf=2 m=1
Xmp2 Y YB VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=0.5 nf=2 m=1
.ends lc_level_shifter_fingers

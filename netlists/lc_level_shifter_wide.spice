* lc_level_shifter_wide: written by python -m launchcells netlist from the cell's sizes; do not edit
.subckt lc_level_shifter_wide A Y YB DVDD VDDIO VSS
Xmi1 AB A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 m=1
Xmi2 AB A DVDD DVDD sky130_fd_pr__pfet_g5v0d10v5 W=52.78 L=20.19 nf=2 m=1
Xmn1 YB A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=79.53 L=20.19 nf=3 m=1
Xmn2 Y AB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=79.53 L=20.19 nf=3 m=1
Xmp1 YB Y VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 W=1.5 L=0.5 nf=1 m=1
Xmp2 Y YB VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 W=1.5 L=0.5 nf=1 m=1
.ends lc_level_shifter_wide

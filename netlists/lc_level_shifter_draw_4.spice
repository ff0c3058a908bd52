* lc_level_shifter_draw_4: written by python -m launchcells netlist from the cell's sizes; do not edit
.subckt lc_level_shifter_draw_4 A Y YB DVDD VDDIO VSS
Xmi1 AB A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=13.4 L=0.6 nf=4 m=1
Xmi2 AB A DVDD DVDD sky130_fd_pr__pfet_g5v0d10v5 W=3.09 L=0.54 nf=1 m=1
Xmn1 YB A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=15.92 L=1.34 nf=4 m=1
Xmn2 Y AB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=15.92 L=1.34 nf=4 m=1
Xmp1 YB Y VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 W=4.24 L=0.9 nf=1 m=1
Xmp2 Y YB VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 W=4.24 L=0.9 nf=1 m=1
.ends lc_level_shifter_draw_4

* lc_mirror_thick_wide: written by python -m launchcells netlist from the cell's sizes; do not edit
.subckt lc_mirror_thick_wide IN OUT VSS
XmD1 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=51.12 L=0.5 nf=2 m=1
XmO1 OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=51.12 L=0.5 nf=2 m=1
XmO2 OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=51.12 L=0.5 nf=2 m=1
XmO3 OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=51.12 L=0.5 nf=2 m=1
XmO4 OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=51.12 L=0.5 nf=2 m=1
XmO5 OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=51.12 L=0.5 nf=2 m=1
XmI1 IN IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=51.12 L=0.5 nf=2 m=1
XmO6 OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=51.12 L=0.5 nf=2 m=1
XmO7 OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=51.12 L=0.5 nf=2 m=1
XmO8 OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=51.12 L=0.5 nf=2 m=1
XmO9 OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=51.12 L=0.5 nf=2 m=1
XmO10 OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=51.12 L=0.5 nf=2 m=1
XmD2 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=51.12 L=0.5 nf=2 m=1
.ends lc_mirror_thick_wide

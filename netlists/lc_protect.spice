* lc_protect: written by python -m launchcells netlist from the cell's sizes; do not edit
.subckt lc_protect VIN VOFF VIN_I VOFF_I AVDD VSS
Xmpass_vin VIN AVDD VIN_I VSS sky130_fd_pr__nfet_g5v0d10v5 W=60 L=0.5 nf=6 m=2
Xmbleed_vin VIN_I AVDD VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 m=1
Xmpass_voff VOFF AVDD VOFF_I VSS sky130_fd_pr__nfet_g5v0d10v5 W=60 L=0.5 nf=6 m=2
Xmbleed_voff VOFF_I AVDD VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 m=1
.ends lc_protect

* lc_gain: written by python -m launchcells netlist from the cell's sizes; do not edit
.subckt lc_level_shifter A Y YB DVDD VDDIO VSS
Xmi1 AB A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 m=1
Xmi2 AB A DVDD DVDD sky130_fd_pr__pfet_g5v0d10v5 W=3 L=0.5 nf=1 m=1
Xmn1 YB A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=6 L=0.5 nf=1 m=1
Xmn2 Y AB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=6 L=0.5 nf=1 m=1
Xmp1 YB Y VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 W=1.5 L=0.5 nf=1 m=1
Xmp2 Y YB VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 W=1.5 L=0.5 nf=1 m=1
.ends lc_level_shifter
.subckt lc_gain OP ON BP BN INMP INMN G3 G4 G5 DVDD VDDIO VSS
Xrfp1 OP tp1 VSS sky130_fd_pr__res_high_po_1p41 L=2.95 mult=1
Xrfp2 tp1 tp2 VSS sky130_fd_pr__res_high_po_1p41 L=2.95 mult=1
Xrfp3 tp2 tp3 VSS sky130_fd_pr__res_high_po_1p41 L=2.95 mult=1
Xrfp4 tp3 tp4 VSS sky130_fd_pr__res_high_po_1p41 L=2.95 mult=1
Xrfp5 tp4 BP VSS sky130_fd_pr__res_high_po_1p41 L=2.95 mult=1
Xcfp3 tp3 OP sky130_fd_pr__cap_mim_m3_1 W=17.26 L=17.26 MF=1
Xcfp4 tp3 tp4 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
Xcfp5 tp4 BP sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
Xmswp3 tp3 sel3 INMP VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=2 nf=1 m=1
Xmswp4 tp4 sel4 INMP VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=2 nf=1 m=1
Xmswp5 BP sel5 INMP VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=2 nf=1 m=1
Xrfn1 ON tn1 VSS sky130_fd_pr__res_high_po_1p41 L=2.95 mult=1
Xrfn2 tn1 tn2 VSS sky130_fd_pr__res_high_po_1p41 L=2.95 mult=1
Xrfn3 tn2 tn3 VSS sky130_fd_pr__res_high_po_1p41 L=2.95 mult=1
Xrfn4 tn3 tn4 VSS sky130_fd_pr__res_high_po_1p41 L=2.95 mult=1
Xrfn5 tn4 BN VSS sky130_fd_pr__res_high_po_1p41 L=2.95 mult=1
Xcfn3 tn3 ON sky130_fd_pr__cap_mim_m3_1 W=17.26 L=17.26 MF=1
Xcfn4 tn3 tn4 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
Xcfn5 tn4 BN sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
Xmswn3 tn3 sel3 INMN VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=2 nf=1 m=1
Xmswn4 tn4 sel4 INMN VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=2 nf=1 m=1
Xmswn5 BN sel5 INMN VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=2 nf=1 m=1
Xls3 G3 sel3 selb3 DVDD VDDIO VSS lc_level_shifter
Xls4 G4 sel4 selb4 DVDD VDDIO VSS lc_level_shifter
Xls5 G5 sel5 selb5 DVDD VDDIO VSS lc_level_shifter
.ends lc_gain

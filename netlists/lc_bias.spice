* lc_bias: written by python -m launchcells netlist from the cell's sizes; do not edit
.subckt lc_bias IOPA IOPB IGMA IGMB PD AVDD VSS
Xmpdi pdb PD AVDD AVDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 m=1
Xmndi pdb PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 m=1
Xmp1 nbias pbias AVDD AVDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 m=1
Xmp2 pbias pbias AVDD AVDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 m=1
Xmn1 nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 m=1
Xmn2_1 pbias nbias rs VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 m=1
Xmn2_2 pbias nbias rs VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 m=1
Xmn2_3 pbias nbias rs VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 m=1
Xmn2_4 pbias nbias rs VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 m=1
Xrs rs VSS VSS sky130_fd_pr__res_high_po_1p41 L=35.5 mult=1
Xmsu1 kick PD AVDD AVDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1 m=1
Xmsu2 kick nbias VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 m=1
Xmsu3 pbias kick VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 m=1
Xmo_iopa IOPA nbias VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 m=1
Xmo_iopb IOPB nbias VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 m=1
Xmo_igma IGMA nbias VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 m=5
Xmo_igmb IGMB nbias VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 m=5
Xmpd1 pbias pdb AVDD AVDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 m=1
Xmpd2 nbias PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 m=1
Xmpd3 kick PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 m=1
.ends lc_bias

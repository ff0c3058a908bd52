* lc_sensor_sink: written by python -m launchcells netlist from the cell's sizes; do not edit
.subckt lc_sensor_sink ISET ISNK SINK_EN DVDD VDDIO VSS
Xsmi1 sAB SINK_EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 m=1
Xsmi2 sAB SINK_EN DVDD DVDD sky130_fd_pr__pfet_g5v0d10v5 W=3 L=0.5 nf=1 m=1
Xsmn1 off SINK_EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=6 L=0.5 nf=1 m=1
Xsmn2 on sAB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=6 L=0.5 nf=1 m=1
Xsmp1 off on VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 W=1.5 L=0.5 nf=1 m=1
Xsmp2 on off VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 W=1.5 L=0.5 nf=1 m=1
Xmps sw off VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 W=100 L=0.5 nf=8 m=1
Xmpa ISET ISET sw VDDIO sky130_fd_pr__pfet_g5v0d10v5 W=100 L=4 nf=8 m=2
Xmpb gn ISET sw VDDIO sky130_fd_pr__pfet_g5v0d10v5 W=100 L=4 nf=8 m=2
Xmpd1 VDDIO VDDIO VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 W=100 L=4 nf=8 m=1
Xmpd2 VDDIO VDDIO VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 W=100 L=4 nf=8 m=1
Xmnoff gn off VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 m=1
Xmni gn gn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=100 L=1.5 nf=4 m=8
Xmno1 ISNK gn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=100 L=1.5 nf=4 m=8
Xmno2 ISNK gn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=100 L=1.5 nf=4 m=8
Xmno3 ISNK gn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=100 L=1.5 nf=4 m=8
Xmno4 ISNK gn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=100 L=1.5 nf=4 m=8
Xmno5 ISNK gn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=100 L=1.5 nf=4 m=8
Xmno6 ISNK gn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=100 L=1.5 nf=4 m=8
Xmno7 ISNK gn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=100 L=1.5 nf=4 m=8
Xmno8 ISNK gn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=100 L=1.5 nf=4 m=8
Xmno9 ISNK gn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=100 L=1.5 nf=4 m=8
Xmno10 ISNK gn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=100 L=1.5 nf=4 m=8
Xmnd1 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=100 L=1.5 nf=4 m=1
Xmnd2 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=100 L=1.5 nf=4 m=1
.ends lc_sensor_sink

* lc_opamp: written by python -m launchcells netlist from the cell's sizes; do not edit
.subckt lc_opamp INP INM OUT IBIAS PD AVDD VSS
Xmpdi pdb PD AVDD AVDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 m=1
Xmndi pdb PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 m=1
Xmb0 IBIAS IBIAS AVDD AVDD sky130_fd_pr__pfet_01v8 W=2.8 L=0.4 nf=1 m=1
Xmb1 vbn IBIAS AVDD AVDD sky130_fd_pr__pfet_01v8 W=2.8 L=0.4 nf=1 m=1
Xmb2 vbn vbn VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.7 nf=1 m=1
Xmb3 vbpc vbn VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=0.7 nf=1 m=1
Xmb4 vbpc vbpc AVDD AVDD sky130_fd_pr__pfet_01v8 W=2.75 L=0.5 nf=1 m=1
Xmb5 vbnc IBIAS AVDD AVDD sky130_fd_pr__pfet_01v8 W=8.4 L=0.4 nf=1 m=1
Xmb6 vbnc vbnc VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 m=1
Xmr1 rp rp AVDD AVDD sky130_fd_pr__pfet_01v8_lvt W=4.4 L=0.35 nf=1 m=1
Xmr2 vfp vfp rp AVDD sky130_fd_pr__pfet_01v8_lvt W=6 L=0.35 nf=1 m=1
Xmr3 vfp vbn VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=0.7 nf=1 m=1
Xmr4 vfn IBIAS AVDD AVDD sky130_fd_pr__pfet_01v8 W=8.4 L=0.4 nf=1 m=1
Xmr5 vfn vfn rn VSS sky130_fd_pr__nfet_01v8 W=3 L=0.25 nf=1 m=1
Xmr6 rn rn VSS VSS sky130_fd_pr__nfet_01v8 W=2.64 L=0.15 nf=1 m=1
Xmt tail vbn VSS VSS sky130_fd_pr__nfet_01v8 W=96 L=0.7 nf=8 m=1
Xm1 fa INM tail VSS sky130_fd_pr__nfet_01v8 W=32 L=0.15 nf=4 m=1
Xm2 fb INP tail VSS sky130_fd_pr__nfet_01v8 W=32 L=0.15 nf=4 m=1
Xm5 fa IBIAS AVDD AVDD sky130_fd_pr__pfet_01v8 W=65 L=0.4 nf=5 m=2
Xm6 fb IBIAS AVDD AVDD sky130_fd_pr__pfet_01v8 W=65 L=0.4 nf=5 m=2
Xm7 ca vbpc fa AVDD sky130_fd_pr__pfet_01v8 W=100 L=0.3 nf=8 m=1
Xm8 gp vbpc fb AVDD sky130_fd_pr__pfet_01v8 W=100 L=0.3 nf=8 m=1
Xm9 sa da VSS VSS sky130_fd_pr__nfet_01v8 W=31.2 L=0.3 nf=3 m=1
Xm10 sb da VSS VSS sky130_fd_pr__nfet_01v8 W=31.2 L=0.3 nf=3 m=1
Xm11 da vbnc sa VSS sky130_fd_pr__nfet_01v8 W=48 L=0.25 nf=4 m=1
Xm12 gn vbnc sb VSS sky130_fd_pr__nfet_01v8 W=48 L=0.25 nf=4 m=1
Xmfp da vfp ca AVDD sky130_fd_pr__pfet_01v8_lvt W=21 L=0.35 nf=2 m=1
Xmfn ca vfn da VSS sky130_fd_pr__nfet_01v8 W=15 L=0.25 nf=2 m=1
Xmabp gn vfp gp AVDD sky130_fd_pr__pfet_01v8_lvt W=21 L=0.35 nf=2 m=1
Xmabn gp vfn gn VSS sky130_fd_pr__nfet_01v8 W=15 L=0.25 nf=2 m=1
Xmop OUT gp AVDD AVDD sky130_fd_pr__pfet_01v8_lvt W=50 L=0.35 nf=10 m=1
Xmon OUT gn VSS VSS sky130_fd_pr__nfet_01v8 W=30 L=0.15 nf=10 m=1
Xcc1 fb OUT sky130_fd_pr__cap_mim_m3_1 W=6 L=6 MF=1
Xcc2 sb OUT sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1
Xmpd1 IBIAS pdb AVDD AVDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 m=1
Xmpd2 vbpc pdb AVDD AVDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 m=1
Xmpd3 vfp pdb AVDD AVDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 m=1
Xmpd4 vbn PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 m=1
Xmpd5 vbnc PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 m=1
Xmpd6 vfn PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 m=1
Xmpd7 gp pdb AVDD AVDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 m=1
Xmpd8 gn PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 m=1
.ends lc_opamp

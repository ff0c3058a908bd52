* lc_gm: written by python -m launchcells netlist from the cell's sizes; do not edit
.subckt lc_pair GA GB SA SB DA DB WELL
XmD1 WELL WELL WELL WELL sky130_fd_pr__pfet_01v8 W=30 L=0.15 nf=4 m=1
XmA1 DA GA SA WELL sky130_fd_pr__pfet_01v8 W=30 L=0.15 nf=4 m=1
XmB1 DB GB SB WELL sky130_fd_pr__pfet_01v8 W=30 L=0.15 nf=4 m=1
XmB2 DB GB SB WELL sky130_fd_pr__pfet_01v8 W=30 L=0.15 nf=4 m=1
XmA2 DA GA SA WELL sky130_fd_pr__pfet_01v8 W=30 L=0.15 nf=4 m=1
XmD2 WELL WELL WELL WELL sky130_fd_pr__pfet_01v8 W=30 L=0.15 nf=4 m=1
XmD3 WELL WELL WELL WELL sky130_fd_pr__pfet_01v8 W=30 L=0.15 nf=4 m=1
XmB3 DB GB SB WELL sky130_fd_pr__pfet_01v8 W=30 L=0.15 nf=4 m=1
XmA3 DA GA SA WELL sky130_fd_pr__pfet_01v8 W=30 L=0.15 nf=4 m=1
XmA4 DA GA SA WELL sky130_fd_pr__pfet_01v8 W=30 L=0.15 nf=4 m=1
XmB4 DB GB SB WELL sky130_fd_pr__pfet_01v8 W=30 L=0.15 nf=4 m=1
XmD4 WELL WELL WELL WELL sky130_fd_pr__pfet_01v8 W=30 L=0.15 nf=4 m=1
Xrd SA SB WELL sky130_fd_pr__res_high_po_2p85 L=7.52 mult=1
.ends lc_pair
.subckt lc_gm INP INN OUT IBIAS PD AVDD VSS
Xmpdi pdb PD AVDD AVDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 m=1
Xmndi pdb PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 m=1
Xmb0 IBIAS IBIAS AVDD AVDD sky130_fd_pr__pfet_01v8 W=5 L=1 nf=1 m=5
Xmb1 vbn IBIAS AVDD AVDD sky130_fd_pr__pfet_01v8 W=5 L=1 nf=1 m=11
Xmb2 vbnc IBIAS AVDD AVDD sky130_fd_pr__pfet_01v8 W=5 L=1 nf=1 m=1
Xmbn vbn vbn rbn VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 m=11
Xrbn1 rbn VSS VSS sky130_fd_pr__res_high_po_1p41 L=9 mult=1
Xmbc vbnc vbnc rbc VSS sky130_fd_pr__nfet_01v8 W=1.4 L=3 nf=1 m=1
Xrbc1 rbc rbc_1 VSS sky130_fd_pr__res_high_po_1p41 L=9 mult=1
Xrbc2 rbc_1 rbc_2 VSS sky130_fd_pr__res_high_po_1p41 L=9 mult=1
Xrbc3 rbc_2 rbc_3 VSS sky130_fd_pr__res_high_po_1p41 L=9 mult=1
Xrbc4 rbc_3 rbc_4 VSS sky130_fd_pr__res_high_po_1p41 L=9 mult=1
Xrbc5 rbc_4 rbc_5 VSS sky130_fd_pr__res_high_po_1p41 L=9 mult=1
Xrbc6 rbc_5 rbc_6 VSS sky130_fd_pr__res_high_po_1p41 L=9 mult=1
Xrbc7 rbc_6 rbc_7 VSS sky130_fd_pr__res_high_po_1p41 L=9 mult=1
Xrbc8 rbc_7 rbc_8 VSS sky130_fd_pr__res_high_po_1p41 L=9 mult=1
Xrbc9 rbc_8 rbc_9 VSS sky130_fd_pr__res_high_po_1p41 L=9 mult=1
Xrbc10 rbc_9 rbc_10 VSS sky130_fd_pr__res_high_po_1p41 L=9 mult=1
Xrbc11 rbc_10 VSS VSS sky130_fd_pr__res_high_po_1p41 L=9 mult=1
Xmbp vbpc vbpc AVDD AVDD sky130_fd_pr__pfet_01v8_lvt W=1.3 L=2 nf=1 m=1
Xmbs vbpc vbn rbs VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 m=1
Xrbs1 rbs rbs_1 VSS sky130_fd_pr__res_high_po_1p41 L=9 mult=1
Xrbs2 rbs_1 rbs_2 VSS sky130_fd_pr__res_high_po_1p41 L=9 mult=1
Xrbs3 rbs_2 rbs_3 VSS sky130_fd_pr__res_high_po_1p41 L=9 mult=1
Xrbs4 rbs_3 rbs_4 VSS sky130_fd_pr__res_high_po_1p41 L=9 mult=1
Xrbs5 rbs_4 rbs_5 VSS sky130_fd_pr__res_high_po_1p41 L=9 mult=1
Xrbs6 rbs_5 rbs_6 VSS sky130_fd_pr__res_high_po_1p41 L=9 mult=1
Xrbs7 rbs_6 rbs_7 VSS sky130_fd_pr__res_high_po_1p41 L=9 mult=1
Xrbs8 rbs_7 rbs_8 VSS sky130_fd_pr__res_high_po_1p41 L=9 mult=1
Xrbs9 rbs_8 rbs_9 VSS sky130_fd_pr__res_high_po_1p41 L=9 mult=1
Xrbs10 rbs_9 rbs_10 VSS sky130_fd_pr__res_high_po_1p41 L=9 mult=1
Xrbs11 rbs_10 VSS VSS sky130_fd_pr__res_high_po_1p41 L=9 mult=1
Xmcn VSS vbn VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=10 nf=1 m=5
Xmcc VSS vbnc VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=10 nf=1 m=5
Xmci AVDD IBIAS AVDD AVDD sky130_fd_pr__pfet_01v8_lvt W=100 L=4 nf=4 m=10
Xpair INN INP sa sb da db AVDD lc_pair
Xmsa sa IBIAS AVDD AVDD sky130_fd_pr__pfet_01v8 W=5 L=1 nf=1 m=50
Xmsb sb IBIAS AVDD AVDD sky130_fd_pr__pfet_01v8 W=5 L=1 nf=1 m=50
Xmna da vbn ra VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 m=55
Xmnb db vbn rb VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 m=55
Xrsa1 ra VSS VSS sky130_fd_pr__res_high_po_1p41 L=9 mult=1
Xrsa2 ra VSS VSS sky130_fd_pr__res_high_po_1p41 L=9 mult=1
Xrsa3 ra VSS VSS sky130_fd_pr__res_high_po_1p41 L=9 mult=1
Xrsa4 ra VSS VSS sky130_fd_pr__res_high_po_1p41 L=9 mult=1
Xrsa5 ra VSS VSS sky130_fd_pr__res_high_po_1p41 L=9 mult=1
Xrsb1 rb VSS VSS sky130_fd_pr__res_high_po_1p41 L=9 mult=1
Xrsb2 rb VSS VSS sky130_fd_pr__res_high_po_1p41 L=9 mult=1
Xrsb3 rb VSS VSS sky130_fd_pr__res_high_po_1p41 L=9 mult=1
Xrsb4 rb VSS VSS sky130_fd_pr__res_high_po_1p41 L=9 mult=1
Xrsb5 rb VSS VSS sky130_fd_pr__res_high_po_1p41 L=9 mult=1
Xmca xa vbnc da VSS sky130_fd_pr__nfet_01v8 W=40 L=0.5 nf=4 m=1
Xmcb OUT vbnc db VSS sky130_fd_pr__nfet_01v8 W=40 L=0.5 nf=4 m=1
Xmma ya xa AVDD AVDD sky130_fd_pr__pfet_01v8_lvt W=25 L=1 nf=2 m=1
Xmmb yb xa AVDD AVDD sky130_fd_pr__pfet_01v8_lvt W=25 L=1 nf=2 m=1
Xmpa xa vbpc ya AVDD sky130_fd_pr__pfet_01v8_lvt W=10 L=0.5 nf=1 m=1
Xmpb OUT vbpc yb AVDD sky130_fd_pr__pfet_01v8_lvt W=10 L=0.5 nf=1 m=1
Xmpd1 IBIAS pdb AVDD AVDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 m=1
Xmpd2 vbpc pdb AVDD AVDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 m=1
Xmpd3 xa pdb AVDD AVDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 m=1
Xmpd4 vbn PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 m=1
Xmpd5 vbnc PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 m=1
.ends lc_gm

* lc_channel_pair: written by python -m launchcells netlist from the cell's sizes; do not edit
.subckt lc_protect VIN VOFF VIN_I VOFF_I AVDD VSS
Xmpass_vin VIN AVDD VIN_I VSS sky130_fd_pr__nfet_g5v0d10v5 W=60 L=0.5 nf=6 m=2
Xmbleed_vin VIN_I AVDD VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 m=1
Xmpass_voff VOFF AVDD VOFF_I VSS sky130_fd_pr__nfet_g5v0d10v5 W=60 L=0.5 nf=6 m=2
Xmbleed_voff VOFF_I AVDD VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 m=1
.ends lc_protect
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
.subckt lc_res_array A B SUB
XrD1 SUB SUB SUB sky130_fd_pr__res_high_po_5p73 L=7.55 mult=1
XrD2 SUB SUB SUB sky130_fd_pr__res_high_po_5p73 L=7.55 mult=1
XrS1 A B SUB sky130_fd_pr__res_high_po_5p73 L=7.55 mult=1
XrS2 A B SUB sky130_fd_pr__res_high_po_5p73 L=7.55 mult=1
XrS3 A B SUB sky130_fd_pr__res_high_po_5p73 L=7.55 mult=1
XrS4 A B SUB sky130_fd_pr__res_high_po_5p73 L=7.55 mult=1
XrS5 A B SUB sky130_fd_pr__res_high_po_5p73 L=7.55 mult=1
XrS6 A B SUB sky130_fd_pr__res_high_po_5p73 L=7.55 mult=1
XrS7 A B SUB sky130_fd_pr__res_high_po_5p73 L=7.55 mult=1
XrS8 A B SUB sky130_fd_pr__res_high_po_5p73 L=7.55 mult=1
XrS9 A B SUB sky130_fd_pr__res_high_po_5p73 L=7.55 mult=1
XrS10 A B SUB sky130_fd_pr__res_high_po_5p73 L=7.55 mult=1
.ends lc_res_array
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
.subckt lc_channel VIN VOFF VOCM OUTP OUTN G3 G4 G5 PD AVDD DVDD VDDIO VSS
Xprotect VIN VOFF vin_i voff_i AVDD VSS lc_protect
Xgmp vin_i voff_i tp5 igmp PD AVDD VSS lc_gm
Xopp VOCM inmp op iopp PD AVDD VSS lc_opamp
Xbtp op OUTP VSS lc_res_array
Xgmn voff_i vin_i tn5 igmn PD AVDD VSS lc_gm
Xopn VOCM inmn on iopn PD AVDD VSS lc_opamp
Xbtn on OUTN VSS lc_res_array
Xgain op on tp5 tn5 inmp inmn G3 G4 G5 DVDD VDDIO VSS lc_gain
Xbias iopp iopn igmp igmn PD AVDD VSS lc_bias
.ends lc_channel
.subckt lc_channel_pair VIN1 VOFF1 OUTP1 OUTN1 VIN2 VOFF2 OUTP2 OUTN2 VOCM G3 G4 G5 PD AVDD DVDD VDDIO VSS
Xch1 VIN1 VOFF1 VOCM OUTP1 OUTN1 G3 G4 G5 PD AVDD DVDD VDDIO VSS lc_channel
Xch2 VIN2 VOFF2 VOCM OUTP2 OUTN2 G3 G4 G5 PD AVDD DVDD VDDIO VSS lc_channel
.ends lc_channel_pair

* lc_pair_long: written by python -m launchcells netlist from the cell's sizes; do not edit
.subckt lc_pair_long GA GB SA SB DA DB WELL
XmD1 WELL WELL WELL WELL sky130_fd_pr__pfet_01v8 W=4 L=20.19 nf=1 m=1
XmA1 DA GA SA WELL sky130_fd_pr__pfet_01v8 W=4 L=20.19 nf=1 m=1
XmB1 DB GB SB WELL sky130_fd_pr__pfet_01v8 W=4 L=20.19 nf=1 m=1
XmB2 DB GB SB WELL sky130_fd_pr__pfet_01v8 W=4 L=20.19 nf=1 m=1
XmA2 DA GA SA WELL sky130_fd_pr__pfet_01v8 W=4 L=20.19 nf=1 m=1
XmD2 WELL WELL WELL WELL sky130_fd_pr__pfet_01v8 W=4 L=20.19 nf=1 m=1
XmD3 WELL WELL WELL WELL sky130_fd_pr__pfet_01v8 W=4 L=20.19 nf=1 m=1
XmB3 DB GB SB WELL sky130_fd_pr__pfet_01v8 W=4 L=20.19 nf=1 m=1
XmA3 DA GA SA WELL sky130_fd_pr__pfet_01v8 W=4 L=20.19 nf=1 m=1
XmA4 DA GA SA WELL sky130_fd_pr__pfet_01v8 W=4 L=20.19 nf=1 m=1
XmB4 DB GB SB WELL sky130_fd_pr__pfet_01v8 W=4 L=20.19 nf=1 m=1
XmD4 WELL WELL WELL WELL sky130_fd_pr__pfet_01v8 W=4 L=20.19 nf=1 m=1
Xrd SA SB WELL sky130_fd_pr__res_high_po_5p73 L=40 mult=1
.ends lc_pair_long

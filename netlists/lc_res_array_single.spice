* lc_res_array_single: written by python -m launchcells netlist from the cell's sizes; do not edit
.subckt lc_res_array_single A B SUB
XrS1 A B SUB sky130_fd_pr__res_high_po_0p35 L=0.51 mult=1
.ends lc_res_array_single

* lc_res_array: written by python -m launchcells netlist from the cell's sizes; do not edit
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

* lc_res_array_narrow_series: written by python -m launchcells netlist from the cell's sizes; do not edit
.subckt lc_res_array_narrow_series A B SUB
XrD1 SUB SUB SUB sky130_fd_pr__res_high_po_0p35 L=28.18 mult=1
XrD2 SUB SUB SUB sky130_fd_pr__res_high_po_0p35 L=28.18 mult=1
XrD3 SUB SUB SUB sky130_fd_pr__res_high_po_0p35 L=28.18 mult=1
XrD4 SUB SUB SUB sky130_fd_pr__res_high_po_0p35 L=28.18 mult=1
XrS1 A n1 SUB sky130_fd_pr__res_high_po_0p35 L=28.18 mult=1
XrS2 n1 n2 SUB sky130_fd_pr__res_high_po_0p35 L=28.18 mult=1
XrS3 n2 n3 SUB sky130_fd_pr__res_high_po_0p35 L=28.18 mult=1
XrS4 n3 n4 SUB sky130_fd_pr__res_high_po_0p35 L=28.18 mult=1
XrS5 n4 n5 SUB sky130_fd_pr__res_high_po_0p35 L=28.18 mult=1
XrS6 n5 n6 SUB sky130_fd_pr__res_high_po_0p35 L=28.18 mult=1
XrS7 n6 n7 SUB sky130_fd_pr__res_high_po_0p35 L=28.18 mult=1
XrS8 n7 n8 SUB sky130_fd_pr__res_high_po_0p35 L=28.18 mult=1
XrS9 n8 B SUB sky130_fd_pr__res_high_po_0p35 L=28.18 mult=1
.ends lc_res_array_narrow_series

* lc_ring_n: written by python -m launchcells netlist from the cell's sizes; do not edit
.subckt lc_ring_n WELL
.ends lc_ring_n

* lc_ring_n_small: written by python -m launchcells netlist from the cell's sizes; do not edit
.subckt lc_ring_n_small WELL
.ends lc_ring_n_small

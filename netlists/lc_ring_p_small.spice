* lc_ring_p_small: written by python -m launchcells netlist from the cell's sizes; do not edit
.subckt lc_ring_p_small SUB
.ends lc_ring_p_small

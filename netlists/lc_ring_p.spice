* lc_ring_p: written by python -m launchcells netlist from the cell's sizes; do not edit
.subckt lc_ring_p SUB
.ends lc_ring_p

* lc_mim_array_narrow_tall: written by python -m launchcells netlist from the cell's sizes; do not edit
.subckt lc_mim_array_narrow_tall TA TB BOT SUB
XcD1 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=2 L=30 MF=1
XcD2 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=2 L=30 MF=1
XcD3 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=2 L=30 MF=1
XcD4 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=2 L=30 MF=1
XcD5 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=2 L=30 MF=1
XcD6 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=2 L=30 MF=1
XcB1 TB BOT sky130_fd_pr__cap_mim_m3_1 W=2 L=30 MF=1
XcA1 TA BOT sky130_fd_pr__cap_mim_m3_1 W=2 L=30 MF=1
XcB2 TB BOT sky130_fd_pr__cap_mim_m3_1 W=2 L=30 MF=1
XcD7 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=2 L=30 MF=1
XcD8 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=2 L=30 MF=1
XcB3 TB BOT sky130_fd_pr__cap_mim_m3_1 W=2 L=30 MF=1
XcA2 TA BOT sky130_fd_pr__cap_mim_m3_1 W=2 L=30 MF=1
XcB4 TB BOT sky130_fd_pr__cap_mim_m3_1 W=2 L=30 MF=1
XcD9 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=2 L=30 MF=1
XcD10 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=2 L=30 MF=1
XcD11 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=2 L=30 MF=1
XcD12 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=2 L=30 MF=1
XcD13 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=2 L=30 MF=1
XcD14 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=2 L=30 MF=1
.ends lc_mim_array_narrow_tall

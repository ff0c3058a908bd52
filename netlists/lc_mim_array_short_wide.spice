* lc_mim_array_short_wide: written by python -m launchcells netlist from the cell's sizes; do not edit
.subckt lc_mim_array_short_wide TA TB BOT SUB
XcD1 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=11.26 L=2.4 MF=1
XcD2 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=11.26 L=2.4 MF=1
XcD3 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=11.26 L=2.4 MF=1
XcD4 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=11.26 L=2.4 MF=1
XcD5 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=11.26 L=2.4 MF=1
XcD6 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=11.26 L=2.4 MF=1
XcD7 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=11.26 L=2.4 MF=1
XcD8 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=11.26 L=2.4 MF=1
XcA1 TA BOT sky130_fd_pr__cap_mim_m3_1 W=11.26 L=2.4 MF=1
XcA2 TA BOT sky130_fd_pr__cap_mim_m3_1 W=11.26 L=2.4 MF=1
XcA3 TA BOT sky130_fd_pr__cap_mim_m3_1 W=11.26 L=2.4 MF=1
XcA4 TA BOT sky130_fd_pr__cap_mim_m3_1 W=11.26 L=2.4 MF=1
XcA5 TA BOT sky130_fd_pr__cap_mim_m3_1 W=11.26 L=2.4 MF=1
XcD9 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=11.26 L=2.4 MF=1
XcD10 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=11.26 L=2.4 MF=1
XcA6 TA BOT sky130_fd_pr__cap_mim_m3_1 W=11.26 L=2.4 MF=1
XcA7 TA BOT sky130_fd_pr__cap_mim_m3_1 W=11.26 L=2.4 MF=1
XcB1 TB BOT sky130_fd_pr__cap_mim_m3_1 W=11.26 L=2.4 MF=1
XcA8 TA BOT sky130_fd_pr__cap_mim_m3_1 W=11.26 L=2.4 MF=1
XcA9 TA BOT sky130_fd_pr__cap_mim_m3_1 W=11.26 L=2.4 MF=1
XcD11 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=11.26 L=2.4 MF=1
XcD12 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=11.26 L=2.4 MF=1
XcA10 TA BOT sky130_fd_pr__cap_mim_m3_1 W=11.26 L=2.4 MF=1
XcA11 TA BOT sky130_fd_pr__cap_mim_m3_1 W=11.26 L=2.4 MF=1
XcA12 TA BOT sky130_fd_pr__cap_mim_m3_1 W=11.26 L=2.4 MF=1
XcA13 TA BOT sky130_fd_pr__cap_mim_m3_1 W=11.26 L=2.4 MF=1
XcA14 TA BOT sky130_fd_pr__cap_mim_m3_1 W=11.26 L=2.4 MF=1
XcD13 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=11.26 L=2.4 MF=1
XcD14 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=11.26 L=2.4 MF=1
XcD15 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=11.26 L=2.4 MF=1
XcD16 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=11.26 L=2.4 MF=1
XcD17 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=11.26 L=2.4 MF=1
XcD18 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=11.26 L=2.4 MF=1
XcD19 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=11.26 L=2.4 MF=1
XcD20 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=11.26 L=2.4 MF=1
.ends lc_mim_array_short_wide

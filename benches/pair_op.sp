operating point of one lc_pair follower, for signoff sim --schematic only

Xdut ga gb sa sb da db avdd lc_pair
Vdd avdd 0 {vdd}
Isa avdd sa 500u
Isb avdd sb 500u
Vga ga 0 0.4
Vgb gb 0 0.4
Vda da 0 0.2
Vdb db 0 0.2

* a resistor of R_D's model and length alone, because R_D carries no current at balance
Vr r 0 1
Xr r 0 0 sky130_fd_pr__res_high_po_2p85 L=7.52 mult=1

.control
op
let g_ms = 4000 * @m.xdut.xma1.msky130_fd_pr__pfet_01v8[gm]
let gmb_ms = 4000 * @m.xdut.xma1.msky130_fd_pr__pfet_01v8[gmbs]
let gds_ms = 4000 * @m.xdut.xma1.msky130_fd_pr__pfet_01v8[gds]
let rd_kohm = 1e-3 / abs(i(Vr))
let gm_formula_ms = 2 * g_ms / ((g_ms + gmb_ms + gds_ms) * rd_kohm + 2)
print g_ms gmb_ms gds_ms rd_kohm gm_formula_ms
.endc
.end

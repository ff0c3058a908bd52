operating point of one lc_opamp as a follower into 100 ohm, for signoff sim --schematic only

Xdut vocm out out ib pd avdd vss lc_opamp
Vdd avdd 0 {vdd}
Vss vss 0 0
Vcm vocm 0 0.9
Ib ib 0 10u
Vpd pd 0 0
Rl out vocm 100

.control
op
let iq_ua = -1e6 * i(Vdd)
let tail_ua = 1e6 * @m.xdut.xmt.msky130_fd_pr__nfet_01v8[id]
let source_ua = 1e6 * @m.xdut.xm6.msky130_fd_pr__pfet_01v8[id]
let branch_ua = 1e6 * @m.xdut.xm8.msky130_fd_pr__pfet_01v8[id]
let out_p_ua = 1e6 * @m.xdut.xmop.msky130_fd_pr__pfet_01v8_lvt[id]
let out_n_ua = 1e6 * @m.xdut.xmon.msky130_fd_pr__nfet_01v8[id]
let pair_gm_ms = 1e3 * @m.xdut.xm1.msky130_fd_pr__nfet_01v8[gm]
let out_p_gm_ms = 1e3 * @m.xdut.xmop.msky130_fd_pr__pfet_01v8_lvt[gm]
let out_n_gm_ms = 1e3 * @m.xdut.xmon.msky130_fd_pr__nfet_01v8[gm]
print iq_ua tail_ua source_ua branch_ua out_p_ua out_n_ua pair_gm_ms out_p_gm_ms out_n_gm_ms
.endc
.end

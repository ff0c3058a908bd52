op amp noise: lc_opamp as a follower into the channel's load, its quiescent current and input-referred noise

Xf vin of of ibf pd avddf vss lc_opamp
Vddf avddf 0 {vdd}
Vss vss 0 0
Vpd pd 0 0
Vcm vocm 0 0.9
Vin vin 0 dc 0.9 ac 1
Ibf ibf 0 10u

* back-termination of ten segments in parallel, as lc_res_array draws it, far-end termination and ADC load
.subckt back_termination a b sub
XR1 a b sub sky130_fd_pr__res_high_po_5p73 L=7.55 mult=1
XR2 a b sub sky130_fd_pr__res_high_po_5p73 L=7.55 mult=1
XR3 a b sub sky130_fd_pr__res_high_po_5p73 L=7.55 mult=1
XR4 a b sub sky130_fd_pr__res_high_po_5p73 L=7.55 mult=1
XR5 a b sub sky130_fd_pr__res_high_po_5p73 L=7.55 mult=1
XR6 a b sub sky130_fd_pr__res_high_po_5p73 L=7.55 mult=1
XR7 a b sub sky130_fd_pr__res_high_po_5p73 L=7.55 mult=1
XR8 a b sub sky130_fd_pr__res_high_po_5p73 L=7.55 mult=1
XR9 a b sub sky130_fd_pr__res_high_po_5p73 L=7.55 mult=1
XR10 a b sub sky130_fd_pr__res_high_po_5p73 L=7.55 mult=1
.ends back_termination
XTf of ff vss back_termination
Rf ff vocm 50
Cff ff 0 6p

* the schematic's operating point as the starting point, so that the extraction's needs no gmin stepping
.include $ROOT/build/nodeset/lc_opamp.spice

* the default sparse solver, because ngspice's noise analysis does not run with KLU
.control
set noaskquit

op
let iq_ma = -1e3 * i(Vddf)
print iq_ma

noise v(of) Vin lin 1 1meg 1meg
let noise_nv_1mhz = 1e9 * inoise_spectrum
print noise_nv_1mhz
.endc
.end

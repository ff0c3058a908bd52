transconductor alone: G_m at input levels 0.3, 0.4 and 0.5 V, from its ports

Xdut inp inn out ibias pd avdd vss lc_gm
Vdd avdd 0 {vdd}
Vss vss 0 0
Vpd pd 0 0
Ibias ibias 0 50u

* the output held at VOCM
Vout out 0 0.9

Vcm cm 0 0.4
Vd d 0 dc 0 ac 1
Einp inp cm d 0 0.5
Einn inn cm d 0 -0.5

* KLU for the extracted cell: its G_m equals the default solver's to ten digits at tt
.options klu

* the schematic's operating point as the starting point: without it the extraction's operating points at ff_cold
* failed gmin and source stepping and took minutes each in ngspice's transient operating point
.include $ROOT/build/nodeset/lc_gm.spice

.control
set noaskquit
foreach level 0.3 0.4 0.5
  alter vcm dc=$level
  echo "input level $level V"
  ac dec 1 100k 100k
  let gm_ms = -1e3 * real(i(vout))
  print gm_ms
end
.endc
.end

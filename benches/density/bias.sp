device currents of lc_bias at its operating point, every output sinking from AVDD
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice tt
.include @ROOT@/netlists/lc_bias.spice

Xdut avdd avdd avdd avdd pd avdd vss lc_bias
Vdd avdd 0 1.8
Vss vss 0 0
Vpd pd 0 0

.control
set num_threads=1
op
echo "# written by benches/density/bias.sp" > currents.txt
foreach device xmndi xmn1 xmn2_1 xmn2_2 xmn2_3 xmn2_4 xmsu2 xmsu3 xmo_iopa xmo_iopb xmo_igma xmo_igmb xmpd2 xmpd3
  let current = @m.xdut.{$device}.msky130_fd_pr__nfet_01v8[id]
  echo "$device $&current" >> currents.txt
end
foreach device xmpdi xmp1 xmp2 xmsu1 xmpd1
  let current = @m.xdut.{$device}.msky130_fd_pr__pfet_01v8[id]
  echo "$device $&current" >> currents.txt
end
let current = @r.xdut.xrs.x0.rbody[i]
echo "xrs $&current" >> currents.txt
.endc
.end

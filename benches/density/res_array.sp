segment currents of lc_res_array carrying the back-termination's largest current
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice tt
.include @ROOT@/netlists/lc_res_array.spice

Xdut a 0 0 lc_res_array
Iload 0 a 5m

.control
set num_threads=1
op
echo "# written by benches/density/res_array.sp" > currents.txt
foreach segment xrd1 xrd2 xrs1 xrs2 xrs3 xrs4 xrs5 xrs6 xrs7 xrs8 xrs9 xrs10
  let current = @r.xdut.{$segment}.x0.rbody[i]
  echo "$segment $&current" >> currents.txt
end
.endc
.end

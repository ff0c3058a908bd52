device currents of lc_opamp as a follower holding 2.5 mA out of its output and then 2.5 mA into it
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice tt
.include @ROOT@/netlists/lc_opamp.spice

Xdut inp out out ib pd avdd vss lc_opamp
Vdd avdd 0 1.8
Vss vss 0 0
Vinp inp 0 0.9
Ib ib 0 10u
Vpd pd 0 0
Iload out 0 0

.control
set num_threads=1
echo "# written by benches/density/opamp.sp" > currents.txt

* at 0.25 V above and below VOCM (0.9 V) the output holds the 2.5 mA of its 100 ohm path, drawn here by
* a current load so that the current is exact
foreach level 1.15 0.65
  let held = ($level - 0.9)/100
  set held = "$&held"
  alter Vinp dc = $level
  alter Iload dc = $held
  op
  echo "# output at $&v(out) V, $held A out of it" >> currents.txt
  foreach device xmndi xmb2 xmb3 xmb6 xmr3 xmr5 xmr6 xmt xm1 xm2 xm9 xm10 xm11 xm12 xmfn xmabn xmon xmpd4 xmpd5 xmpd6 xmpd8
    let current = @m.xdut.{$device}.msky130_fd_pr__nfet_01v8[id]
    echo "$device $&current" >> currents.txt
  end
  foreach device xmpdi xmb0 xmb1 xmb4 xmb5 xmr4 xm5 xm6 xm7 xm8 xmpd1 xmpd2 xmpd3 xmpd7
    let current = @m.xdut.{$device}.msky130_fd_pr__pfet_01v8[id]
    echo "$device $&current" >> currents.txt
  end
  foreach device xmr1 xmr2 xmfp xmabp xmop
    let current = @m.xdut.{$device}.msky130_fd_pr__pfet_01v8_lvt[id]
    echo "$device $&current" >> currents.txt
  end
end
.endc
.end

device currents of lc_gm at both ends of the input window, with the largest input difference of the settle bench
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice tt
.include @ROOT@/netlists/lc_gm.spice

Xdut inp inn out ibias pd avdd vss lc_gm
Vdd avdd 0 1.8
Vss vss 0 0
Vpd pd 0 0
Ibias ibias 0 50u
Vout out 0 0.9
Vinn inn 0 0.3
Vinp inp 0 0.3

.control
set num_threads=1
echo "# written by benches/density/gm.sp" > currents.txt
foreach level 0.3 0.5
  foreach step -0.05 0 0.05
    let high = $level + $step / 2
    let low = $level - $step / 2
    alter Vinp dc = $&high
    alter Vinn dc = $&low
    op
    echo "# input level $level V, INP - INN $step V" >> currents.txt
    foreach device xmndi xmbn xmbs xmbc xmna xmnb xmca xmcb xmpd4 xmpd5 xmcn xmcc
      let current = @m.xdut.{$device}.msky130_fd_pr__nfet_01v8[id]
      echo "$device $&current" >> currents.txt
    end
    foreach device xmpdi xmb0 xmb1 xmb2 xmsa xmsb xmpd1 xmpd2 xmpd3
      let current = @m.xdut.{$device}.msky130_fd_pr__pfet_01v8[id]
      echo "$device $&current" >> currents.txt
    end
    foreach device xmbp xmma xmmb xmpa xmpb xmci
      let current = @m.xdut.{$device}.msky130_fd_pr__pfet_01v8_lvt[id]
      echo "$device $&current" >> currents.txt
    end
  end
end
.endc
.end

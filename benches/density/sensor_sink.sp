device currents of lc_sensor_sink sinking 3 mA, ISNK from 0.25 V to 3.3 V
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice tt
.include @ROOT@/netlists/lc_sensor_sink.spice

Xdut iset isnk en dvdd vddio vss lc_sensor_sink
Vdvdd dvdd 0 1.8
Vvddio vddio 0 3.3
Vss vss 0 0
Ven en 0 1.8
Vsnk isnk 0 0.25

* as in the sink bench, a current source finds the diode's voltage at 0.3 mA, and the ISET resistor then
* takes the value that draws that current from VDDIO through the diode
Iset iset 0 0.3m
Rset iset 0 1e12

.control
set num_threads=1
op
let resistance = v(iset)/0.3m
set resistance = "$&resistance"
alter Iset dc = 0
alter Rset $resistance

echo "# written by benches/density/sensor_sink.sp" > currents.txt
foreach vsnk 0.25 0.6 1.8 3.3
  alter Vsnk dc = $vsnk
  op
  foreach device xsmi1 xsmn1 xsmn2 xmnoff xmni xmno1 xmno2 xmno3 xmno4 xmno5 xmno6 xmno7 xmno8 xmno9 xmno10 xmnd1 xmnd2
    let current = @m.xdut.{$device}.msky130_fd_pr__nfet_g5v0d10v5[id]
    echo "$device $&current" >> currents.txt
  end
  foreach device xsmi2 xsmp1 xsmp2 xmps xmpa xmpb xmpd1 xmpd2
    let current = @m.xdut.{$device}.msky130_fd_pr__pfet_g5v0d10v5[id]
    echo "$device $&current" >> currents.txt
  end
end
.endc
.end

sensor-bias sink: ISNK against ten times the ISET current

Xdut iset isnk en dvdd vddio vss lc_sensor_sink
Vdvdd dvdd 0 {vdd}
Vvddio vddio 0 {vddio}
Vss vss 0 0
Ven en 0 {vdd}
Vsnk isnk 0 0.25

* the external ISET resistor: a current source first finds the diode's voltage at each setting, and the resistor
* then takes the value that draws that current from VDDIO through the diode
Iset iset 0 0
Rset iset 0 1e12

.control
set worst = 0
foreach sink_ma 1 2 3
  let setting = $sink_ma*1e-4
  set setting = "$&setting"
  alter Rset 1e12
  alter Iset dc = $setting
  op
  let vdiode = v(vddio) - v(iset)
  let resistance = (v(vddio) - vdiode)/$setting
  set resistance = "$&resistance"
  let kohm = resistance/1000
  echo "vdiode_{$sink_ma}ma = $&vdiode"
  echo "rset_{$sink_ma}ma_kohm = $&kohm"
  alter Iset dc = 0
  alter Rset $resistance
  foreach vsnk_mv 250 600 1800 3300
    alter Vsnk dc = $vsnk_mv*1e-3
    op
    let error = 100*(-i(Vsnk)/(10*v(iset)/$resistance) - 1)
    echo "error_{$sink_ma}ma_{$vsnk_mv}mv = $&error"
    if abs(error) > abs($worst)
      set worst = "$&error"
    end
  end
end
echo "sink_error_pct = $worst"
.endc
.end

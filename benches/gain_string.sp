gain network alone: transresistance from the op amp's output end to the tap of each gain setting, from its ports

Xdut op on bp bn inmp inmn g3 g4 g5 dvdd vddio vss lc_gain
Vdvdd dvdd 0 {vdd}
Vio vddio 0 {vddio}
Vss vss 0 0
Vg3 g3 0 0
Vg4 g4 0 0
Vg5 g5 0 0

* the op amps' outputs held at VOCM and the transconductors' current driven into the bottom ends; INM
* carries no current, so through the closed switch it reads the tap
Vop op 0 0.9
Von on 0 0.9
Ip 0 bp 50u
In 0 bn 50u

.control
set noaskquit
op
let high = v(dvdd)
set high = "$&high"
foreach setting 3 4 5
  alter vg3 dc=0
  alter vg4 dc=0
  alter vg5 dc=0
  alter vg$setting dc=$high
  op
  let rt_p_$setting = (v(inmp) - v(op)) / 50e-6
  let rt_n_$setting = (v(inmn) - v(on)) / 50e-6
  print rt_p_$setting rt_n_$setting
end
.endc
.end

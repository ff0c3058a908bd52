channel operating point for the hand analysis of gain, for signoff sim --schematic only

Xdut vin voff vocm outp outn g3 g4 g5 pd avdd dvdd vddio vss lc_channel
Vdd avdd 0 {vdd}
Vdvdd dvdd 0 {vdd}
Vio vddio 0 {vddio}
Vss vss 0 0
Vcm vocm 0 0.9
Vpd pd 0 0
Vin vin 0 dc 0.4 ac 1
Voff voff 0 0.4
Vg3 g3 0 0
Vg4 g4 0 {vdd}
Vg5 g5 0 0
Rterm outp outn 100
Cp outp 0 6p
Cn outn 0 6p

* a transconductor alone, its output held at VOCM and its bias an ideal 50 uA, for its G_m by simulation
Xalone ina inb gout ialone pd avdd vss lc_gm
Ialone ialone 0 50u
Vgout gout 0 0.9
Vina ina 0 dc 0.4 ac 0.5
Vinb inb 0 dc 0.4 ac -0.5

* launchcells/analysis.py reads this run's log: after each "input level" line, the simulated gain at
* 100 kHz of each setting and the lone transconductor's G_m, the small-signal parameters of both halves
* of each transconductor, and the resistances of R_D, R_F's segments and the back-terminations from the
* kit's models
.control
set noaskquit
op
let high = v(dvdd)
set high = "$&high"

foreach level 0.3 0.4 0.5
  alter vin dc=$level
  alter voff dc=$level
  alter vina dc=$level
  alter vinb dc=$level
  foreach setting 3 4 5
    alter vg3 dc=0
    alter vg4 dc=0
    alter vg5 dc=0
    alter vg$setting dc=$high
    ac dec 1 100k 100k
    let low = mag(v(outp) - v(outn))
    let alone = -real(i(Vgout))
    set gain_$setting = "$&low"
    set alone = "$&alone"
  end
  alter vg3 dc=0
  alter vg5 dc=0
  alter vg4 dc=$high
  op
  echo "input level $level V"
  let simulated_3 = $gain_3
  let simulated_4 = $gain_4
  let simulated_5 = $gain_5
  let simulated_gm = $alone
  print simulated_3 simulated_4 simulated_5 simulated_gm
  let pass_vin_gds = @m.xdut.xprotect.xmpass_vin.msky130_fd_pr__nfet_g5v0d10v5[gds]
  let pass_voff_gds = @m.xdut.xprotect.xmpass_voff.msky130_fd_pr__nfet_g5v0d10v5[gds]
  echo "pass gates"
  print pass_vin_gds pass_voff_gds

  foreach path xdut.xgmp xdut.xgmn xalone
    * followers: the sum over the four units of each half
    foreach half a b
      let g = 0
      let gmb = 0
      let gds = 0
      foreach unit 1 2 3 4
        let g = g + @m.{$path}.xpair.xm{$half}{$unit}.msky130_fd_pr__pfet_01v8[gm]
        let gmb = gmb + @m.{$path}.xpair.xm{$half}{$unit}.msky130_fd_pr__pfet_01v8[gmbs]
        let gds = gds + @m.{$path}.xpair.xm{$half}{$unit}.msky130_fd_pr__pfet_01v8[gds]
      end
      let source_gds = @m.{$path}.xms{$half}.msky130_fd_pr__pfet_01v8[gds]
      let cascode_gm = @m.{$path}.xmc{$half}.msky130_fd_pr__nfet_01v8[gm]
      let cascode_gmb = @m.{$path}.xmc{$half}.msky130_fd_pr__nfet_01v8[gmbs]
      let cascode_gds = @m.{$path}.xmc{$half}.msky130_fd_pr__nfet_01v8[gds]
      let fold_current = @m.{$path}.xmc{$half}.msky130_fd_pr__nfet_01v8[id]
      let sink_gm = @m.{$path}.xmn{$half}.msky130_fd_pr__nfet_01v8[gm]
      let sink_gmb = @m.{$path}.xmn{$half}.msky130_fd_pr__nfet_01v8[gmbs]
      let sink_gds = @m.{$path}.xmn{$half}.msky130_fd_pr__nfet_01v8[gds]
      let sink_current = @m.{$path}.xmn{$half}.msky130_fd_pr__nfet_01v8[id]
      let sink_resistor_v = v({$path}.r{$half})
      let mirror_gm = @m.{$path}.xmm{$half}.msky130_fd_pr__pfet_01v8_lvt[gm]
      echo "half $path $half"
      print g gmb gds source_gds cascode_gm cascode_gmb cascode_gds fold_current
      print sink_gm sink_gmb sink_gds sink_current sink_resistor_v mirror_gm
    end

    * resistances from the kit's models: each res_high_po is a head and a body in series. The body's
    * resistance parameter is its value at the model's tnom, so its tc1, tc2 and tnom are printed too.
    echo "resistors $path"
    let rd_head = @r.{$path}.xpair.xrd.x0.rhead[resistance]
    let rd_body = @r.{$path}.xpair.xrd.x0.rbody[resistance]
    let rd_tc1 = @{$path}.xpair.xrd.x0:rbody_model[tc1]
    let rd_tc2 = @{$path}.xpair.xrd.x0:rbody_model[tc2]
    let rd_tnom = @{$path}.xpair.xrd.x0:rbody_model[tnom]
    print rd_head rd_body rd_tc1 rd_tc2 rd_tnom
  end

  foreach side p n
    echo "segments $side"
    foreach segment 1 2 3 4 5
      let rf_head = @r.xdut.xgain.xrf{$side}{$segment}.x0.rhead[resistance]
      let rf_body = @r.xdut.xgain.xrf{$side}{$segment}.x0.rbody[resistance]
      let rf_tc1 = @xdut.xgain.xrf{$side}{$segment}.x0:rbody_model[tc1]
      let rf_tc2 = @xdut.xgain.xrf{$side}{$segment}.x0:rbody_model[tc2]
      let rf_tnom = @xdut.xgain.xrf{$side}{$segment}.x0:rbody_model[tnom]
      print rf_head rf_body rf_tc1 rf_tc2 rf_tnom
    end
    foreach segment 1 2 3 4 5 6 7 8 9 10
      let bt_head = @r.xdut.xbt{$side}.xrs{$segment}.x0.rhead[resistance]
      let bt_body = @r.xdut.xbt{$side}.xrs{$segment}.x0.rbody[resistance]
      let bt_tc1 = @xdut.xbt{$side}.xrs{$segment}.x0:rbody_model[tc1]
      let bt_tc2 = @xdut.xbt{$side}.xrs{$segment}.x0:rbody_model[tc2]
      let bt_tnom = @xdut.xbt{$side}.xrs{$segment}.x0:rbody_model[tnom]
      print bt_head bt_body bt_tc1 bt_tc2 bt_tnom
    end
  end
end

* the pass gate's on-resistance at the top of the input window
alter vin dc=0.55
alter voff dc=0.5
op
let pass_gate_ohm = 1 / @m.xdut.xprotect.xmpass_vin.msky130_fd_pr__nfet_g5v0d10v5[gds]
echo "input window top"
print pass_gate_ohm

* C_F's three capacitors from the kit's model, named by the tap at their lower end, for the string's time constant
let feedback_cap_3_ff = 1e15 * @c.xdut.xgain.xcfp3.c1[capacitance]
let feedback_cap_4_ff = 1e15 * @c.xdut.xgain.xcfp4.c1[capacitance]
let feedback_cap_5_ff = 1e15 * @c.xdut.xgain.xcfp5.c1[capacitance]
print feedback_cap_3_ff feedback_cap_4_ff feedback_cap_5_ff
.endc
.end

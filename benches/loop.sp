channel loop: both op amps' loops in place, broken behind the gain switches, at each gain setting

* the channel's parts joined as lc_channel joins them, with each op amp's inverting input taken from the
* gain network's INM through a series voltage probe and fed a shunt current probe. The parts sit in a
* subcircuit instantiated as Xdut, so that the channel's node set names the same nets.
.subckt loop_channel VIN VOFF VOCM OUTP OUTN G3 G4 G5 PD AVDD DVDD VDDIO VSS
Xprotect VIN VOFF vin_i voff_i AVDD VSS lc_protect
Xgmp vin_i voff_i tp5 igmp PD AVDD VSS lc_gm
Xopp VOCM inm_opp op iopp PD AVDD VSS lc_opamp
Xbtp op OUTP VSS lc_res_array
Xgmn voff_i vin_i tn5 igmn PD AVDD VSS lc_gm
Xopn VOCM inm_opn on iopn PD AVDD VSS lc_opamp
Xbtn on OUTN VSS lc_res_array
Xgain op on tp5 tn5 inmp inmn G3 G4 G5 DVDD VDDIO VSS lc_gain
Xbias iopp iopn igmp igmn PD AVDD VSS lc_bias

* loop probes, off at the operating point
Vxp inm_opp inmp dc 0 ac 0
Vxn inm_opn inmn dc 0 ac 0
Ixp 0 inm_opp dc 0 ac 0
Ixn 0 inm_opn dc 0 ac 0
.ends loop_channel

Xdut vin voff vocm outp outn g3 g4 g5 pd avdd dvdd vddio vss loop_channel
Vdd avdd 0 {vdd}
Vdvdd dvdd 0 {vdd}
Vio vddio 0 {vddio}
Vss vss 0 0
Vcm vocm 0 0.9
Vpd pd 0 0
Vin vin 0 0.4
Voff voff 0 0.4
Vg3 g3 0 0
Vg4 g4 0 {vdd}
Vg5 g5 0 0

* far-end load: the 100 ohm differential termination and 6 pF on each side
Rterm outp outn 100
Cp outp 0 6p
Cn outn 0 6p

.include $ROOT/build/nodeset/lc_channel.spice
.options klu

.control
set noaskquit
let logic_high = @vdvdd[dc]
set logic_high = "$&logic_high"

foreach setting 3 4 5
  alter vg3 dc=0
  alter vg4 dc=0
  alter vg5 dc=0
  alter vg$setting dc=$logic_high

  * double injection at both inverting inputs, in antiphase for the differential mode and in phase for
  * the common mode; with the probes in series, Tv and Ti combine to the exact return ratio
  foreach phase 180 0
    alter @v.xdut.vxp[acmag]=1
    alter @v.xdut.vxn[acmag]=1
    alter @v.xdut.vxn[acphase]=$phase
    alter @i.xdut.ixp[acmag]=0
    alter @i.xdut.ixn[acmag]=0
    ac dec 25 10k 10g
    set voltage_plot = $curplot
    let tv = -v(xdut.inmp)/v(xdut.inm_opp)
    alter @v.xdut.vxp[acmag]=0
    alter @v.xdut.vxn[acmag]=0
    alter @i.xdut.ixp[acmag]=1
    alter @i.xdut.ixn[acmag]=1
    alter @i.xdut.ixn[acphase]=$phase
    ac dec 25 10k 10g
    let ti = i(v.xdut.vxp)/(1 - i(v.xdut.vxp))
    let tloop = ({$voltage_plot}.tv * ti - 1)/({$voltage_plot}.tv + ti + 2)
    let tloop_db = db(tloop)
    let tloop_deg = 180/pi*cph(tloop)
    meas ac ugf when tloop_db=0 fall=1
    meas ac phase_at_ugf find tloop_deg at=ugf
    meas ac at_100k find tloop_db at=100k
    meas ac phase_100k find tloop_deg at=100k
    let margin = 180 + phase_at_ugf
    set margin_$phase = "$&margin"
    set ugf_$phase = "$&ugf"
    set at_100k_$phase = "$&at_100k"
    set phase_100k_$phase = "$&phase_100k"
    alter @i.xdut.ixp[acmag]=0
    alter @i.xdut.ixn[acmag]=0
  end
  set pm_dm_$setting = $margin_180
  set pm_cm_$setting = $margin_0
  set ugf_dm_$setting = $ugf_180
  set ugf_cm_$setting = $ugf_0
  set loop_dm_$setting = $at_100k_180
  set loop_cm_$setting = $at_100k_0
  set loop_dm_deg_$setting = $phase_100k_180
  set loop_cm_deg_$setting = $phase_100k_0
end

* figures, each rebuilt from its string in the last plot
let pm_dm_3 = $pm_dm_3
let pm_cm_3 = $pm_cm_3
let pm_dm_4 = $pm_dm_4
let pm_cm_4 = $pm_cm_4
let pm_dm_5 = $pm_dm_5
let pm_cm_5 = $pm_cm_5
let ugf_dm_3_mhz = 1e-6 * $ugf_dm_3
let ugf_cm_3_mhz = 1e-6 * $ugf_cm_3
let ugf_dm_4_mhz = 1e-6 * $ugf_dm_4
let ugf_cm_4_mhz = 1e-6 * $ugf_cm_4
let ugf_dm_5_mhz = 1e-6 * $ugf_dm_5
let ugf_cm_5_mhz = 1e-6 * $ugf_cm_5
let loop_dm_db_3 = $loop_dm_3
let loop_cm_db_3 = $loop_cm_3
let loop_dm_db_4 = $loop_dm_4
let loop_cm_db_4 = $loop_cm_4
let loop_dm_db_5 = $loop_dm_5
let loop_cm_db_5 = $loop_cm_5
let loop_dm_deg_3 = $loop_dm_deg_3
let loop_cm_deg_3 = $loop_cm_deg_3
let loop_dm_deg_4 = $loop_dm_deg_4
let loop_cm_deg_4 = $loop_cm_deg_4
let loop_dm_deg_5 = $loop_dm_deg_5
let loop_cm_deg_5 = $loop_cm_deg_5
let loop_db_3 = min(loop_dm_db_3, loop_cm_db_3)
let loop_db_4 = min(loop_dm_db_4, loop_cm_db_4)
let loop_db_5 = min(loop_dm_db_5, loop_cm_db_5)
let margin_3 = min(pm_dm_3, pm_cm_3)
let margin_4 = min(pm_dm_4, pm_cm_4)
let margin_5 = min(pm_dm_5, pm_cm_5)
let margin_deg = min(margin_3, min(margin_4, margin_5))
let loop_db = min(loop_db_3, min(loop_db_4, loop_db_5))
print pm_dm_3 pm_cm_3 ugf_dm_3_mhz ugf_cm_3_mhz loop_dm_db_3 loop_cm_db_3 loop_dm_deg_3 loop_cm_deg_3 loop_db_3
print pm_dm_4 pm_cm_4 ugf_dm_4_mhz ugf_cm_4_mhz loop_dm_db_4 loop_cm_db_4 loop_dm_deg_4 loop_cm_deg_4 loop_db_4
print pm_dm_5 pm_cm_5 ugf_dm_5_mhz ugf_cm_5_mhz loop_dm_db_5 loop_cm_db_5 loop_dm_deg_5 loop_cm_deg_5 loop_db_5
print margin_deg loop_db
.endc
.end

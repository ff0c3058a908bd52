===============
Op amp and bias
===============

The op amp (lc_opamp) is the transresistance stage of each instrumentation amplifier. It forces the
transconductor's output current through R_F and drives its output through the 50 Ω
back-termination into the far-end load. The bias (lc_bias) sets one reference current and sinks a
copy of it from each stage of the channel. Both exist as schematics only. Their netlists in
netlists/ are written by ``python -m launchcells netlist`` from the sizes in launchcells/opamp.py
and launchcells/bias.py, and every element is a kit device.

The figures below come from three characterisation benches of signoff/channel.toml, run on the
schematics at the five channel corners:

.. code-block:: sh

   signoff sim signoff/channel.toml opamp_step --schematic --samples 0
   signoff sim signoff/channel.toml opamp_op --schematic --samples 0
   signoff sim signoff/channel.toml bias_startup --schematic --samples 0

No row of the specification holds these figures. ``signoff run signoff/channel.toml`` does not run
the three benches, because no row uses them.

Op amp
======

The op amp is a folded cascode with an NMOS input pair and a class-AB common-source output stage
in the Monticelli scheme. The input pair M1 and M2 folds into the PMOS sources M5 and M6. The PMOS
cascodes M7 and M8 feed two branches that end in the NMOS cascodes M11 and M12 and the mirror M9
and M10. The left branch carries a floating current source (MFP, MFN), and the right branch carries
the class-AB control (MABP, MABN) between the two output gates gp and gn. The gates of the floating
devices are set by two replica diode stacks, MR1 over MR2 from AVDD and MR6 under MR5 from VSS. Each
stack repeats an output device and a floating device at the current density meant for them, and the
output devices are 34 times as wide as their replicas. The translinear loop of each stack then sets
the output device's quiescent current near 34 times the stack's 10 µA. The opamp_op bench gives 350 µA
at tt and 265 µA (sf) to 464 µA (ff_cold) over the corners, because the floating devices do not carry
exactly the replicas' density.

INM drives the folding node of the mirrored branch, so the output inverts INM. All local bias
voltages are made from the IBIAS current, which enters a PMOS diode (MB0) and is mirrored to the
tail, the cascode gates and the replica stacks.

The first stage is sized for its slew current. In the channel the transconductor's current step,
with 0.5 ns edges, drives the op amps into slewing. The tail MT therefore has 12 fingers in place of
the earlier 6 (240 µA), and each top source M5, M6 has 13 fingers in place of 8 (167 µA). The tail,
the sources and the branch devices keep about their current density, and the pair M1 and M2, which
is unchanged in size, carries twice its former current. Because the tail's current exceeds a
source's, a fully steered pair empties one folding node, and the slew current is limited to the
source's 167 µA (design review, finding S4). The effect on the channel's settling is given in
Channel, section Settling.

Compensation is split between two cap_mim_m3_1 capacitors from OUT to the low-impedance source
nodes of the two output-side cascodes. Xcc1 goes to the source of the PMOS cascode M8 (node fb), and
Xcc2 to the source of the NMOS cascode M12 (node sb). No high-impedance node carries a compensation
capacitor. The bottom plate of each capacitor is on OUT, which is driven hard, and the top plate on
the cascode source.

The PMOS output device, its replica and the floating PMOS devices are pfet_01v8_lvt. With the
standard pfet_01v8 the PMOS replica stack needs two source-gate voltages near 1 V each, which do
not fit under 1.8 V.

PD high turns the op amp off. A local inverter makes its complement, and switches pull IBIAS, the
PMOS cascode gate, the PMOS floating gate and gp to AVDD, and the tail and NMOS cascode gates, the
NMOS floating gate and gn to VSS. The output is then undriven.

.. list-table:: Ports of lc_opamp
   :header-rows: 1

   * - Port
     - Function
   * - INP
     - non-inverting input, VOCM in the channel
   * - INM
     - inverting input, the transconductor's output and the bottom of R_F
   * - OUT
     - output, into the back-termination
   * - IBIAS
     - bias current input, 10 µA drawn out of the port by the bias
   * - PD
     - power-down, active high
   * - AVDD, VSS
     - supply and ground; NMOS bodies at VSS, PMOS wells at AVDD

.. list-table:: Sizes of lc_opamp (OpampSizes); W per finger, L, fingers, in µm
   :header-rows: 1

   * - Size
     - Devices
     - W, L, nf
     - Current at tt
   * - pair
     - M1, M2
     - 8, 0.15, 4
     - half the tail's, 119 µA each
   * - tail
     - MT
     - 8, 1, 12
     - 237 µA
   * - source
     - M5, M6
     - 6, 0.5, 13
     - 168 µA each
   * - pcascode
     - M7, M8
     - 5, 0.15, 8
     - 49 µA each
   * - ncascode, sink
     - M11, M12 and M9, M10
     - 4, 0.25, 2 and 4, 0.5, 3
     - 49 µA each
   * - float_p, float_n
     - MFP, MABP (lvt) and MFN, MABN
     - 2, 0.35, 3 and 1, 0.25, 3
     - share the branch current
   * - out_p, out_n
     - MOP (lvt) and MON
     - 8.5, 0.35, 10 and 5, 0.15, 6
     - 350 µA and 347 µA
   * - replica_out_p, replica_out_n
     - MR1 (lvt) and MR6
     - 2.5, 0.35, 1 and 0.88, 0.15, 1
     - 10 µA
   * - replica_float_p, replica_float_n
     - MR2 (lvt) and MR5
     - 2, 0.35, 1 and 1, 0.25, 1
     - 10 µA
   * - bias_p, bias_n
     - MB0, MB1, MB5, MR4 and MB2, MB3, MR3
     - 4, 0.5, 1 and 4, 1, 1
     - 10 µA each
   * - bias_pcascode, bias_ncascode
     - MB4 and MB6
     - 0.42, 0.25, 1 and 0.5, 1, 1
     - 10 µA each
   * - cc1, cc2
     - Xcc1, Xcc2
     - 8 × 8 and 21 × 21
     - 0.13 pF and 0.90 pF at tt, from the kit's camimc and cpmimc

The currents at tt are from the opamp_op bench of the commands above, the operating point of a
follower connected into 100 Ω. Its branch current (branch_ua) is 43 µA (fs) to 56 µA (sf) over the
corners.

Bias
====

The reference is a self-biased beta multiplier. The diode MN1 and four parallel devices MN2 of the
same size, with the res_high_po_1p41 resistor RS (35.5 µm long) in their common source, set the
current. The PMOS mirror MP1 and MP2 closes the loop. Four NMOS sinks take current from IOPA, IOPB,
IGMA and IGMB, one for each stage of the channel. The op amps' sinks MO_IOPA and MO_IOPB are one
unit of the diode's size and take the reference current. The transconductors' sinks MO_IGMA and
MO_IGMB are each five such units in parallel and take five times the reference current, because
the transconductor's I_SF bias diode is fed 50 µA (Channel, section Transconductor).

The loop also rests at zero current. The start-up circuit is a long PMOS pull-up MSU1 (0.42 µm by
20 µm) against the NMOS MSU2, whose gate is the reference's nbias. While nbias is low, node kick
rises and the injector MSU3 pulls the PMOS gates down until the loop conducts. Then MSU2 holds kick
near VSS and MSU3 is off. No run measures the pull-up's current alone. In the bias_startup bench
the bias cell's own AVDD current (bias_ua) exceeds twice the mirrored reference (iref_ua) by 0.5 to
1.0 µA, which holds the pull-up's share together with leakage and the mirror's error.

PD high turns the pull-up off, holds kick at VSS, pulls the PMOS gates of the loop to AVDD and nbias
to VSS. Every output then sinks only leakage.

.. list-table:: Ports of lc_bias
   :header-rows: 1

   * - Port
     - Function
   * - IOPA, IOPB
     - 10 µA sinks for the two op amps' IBIAS
   * - IGMA, IGMB
     - 50 µA sinks for the two transconductors
   * - PD
     - power-down, active high
   * - AVDD, VSS
     - supply and ground

.. list-table:: Sizes of lc_bias (BiasSizes); W, L in µm
   :header-rows: 1

   * - Size
     - Devices
     - Value
   * - diode, ratio
     - MN1, MN2
     - 4 × 2, four MN2 in parallel
   * - mirror
     - MP1, MP2
     - 4 × 2
   * - resistor, resistor_l
     - RS
     - res_high_po_1p41, 35.5
   * - startup_pullup, startup_sense, startup_inject
     - MSU1, MSU2, MSU3
     - 0.42 × 20, 1 × 1, 1 × 0.5
   * - output
     - MO_IOPA, MO_IOPB, MO_IGMA, MO_IGMB
     - 4 × 2 for each unit
   * - gm_units
     - MO_IGMA, MO_IGMB
     - 5 units of output in parallel

Benches
=======

The step bench (benches/opamp_step.sp) holds two op amps in the channel's transresistance
configuration. INP of each is at VOCM (0.9 V), and an ideal current source stands in for each
transconductor. The two currents step in antiphase between −55 µA and +55 µA (1.1 mS times a
100 mV step) with 0.5 ns edges. R_F is a res_high_po_1p41 segment 14.5 µm long, about 3.6 kΩ at the
gain-4 tap, and C_F is a 12.5 µm square cap_mim_m3_1 across it. Each output drives ten
res_high_po_5p73 segments in parallel (the back-termination as lc_res_array draws it), and the two
far ends are joined by 100 Ω with 6 pF to ground on each. The transconductor's own output
capacitance is not in this bench.

The bench prints these figures:

* settling_ns, the larger of settling_rise_ns and settling_fall_ns, each the time from the input's
  50 % point until the far-end differential output stays within 0.1 % of its step of its final
  value. Because the two halves are mirror images, the two edges give the same figure.
* settling_ns_without_c1 and settling_ns_without_c2, the same with Xcc1 or Xcc2 of both op amps made
  negligible (1e-18 F). An edge that has not settled by the end of its window counts as 98 ns.
* phase_margin_deg, the smaller of pm_dm and pm_cm, the margins of the loop broken at both inverting
  inputs in antiphase (differential mode) and in phase (common mode). ugf_mhz and ugf_cm_mhz are the
  unity-gain frequencies of those loops. Each loop gain is found by double injection, a series
  voltage probe and a shunt current probe at the break, which gives the exact return ratio with the
  gate and the feedback network loading each other.
* dc_gain_db, the differential loop gain at 10 kHz, which is the op amp's gain into its channel load
  because the feedback factor is one at low frequency.
* iq_ma and noise_nv_1mhz, from a third op amp connected as a follower into the same load, its
  supply current with 10 µA into IBIAS and its input-referred noise density at 1 MHz.
* rf_kohm, cf_ff and rf_cf_ns, R_F from the operating point and C_F from the device.

The start-up bench (benches/bias_startup.sp) feeds lc_opamp from lc_bias. AVDD rises from zero in
1 µs with PD low, PD is high from 6 µs to 11 µs, and the run ends at 20 µs. VOCM follows AVDD at
half its value, and the transconductor's current (55 µA at VOFF + 50 mV) follows AVDD in
proportion. The op amp drives R_F and C_F as above into 50 Ω, 50 Ω to VOCM and 6 pF. The bench
prints recover_us, the larger of recover_ramp_us (from the end of the ramp) and recover_pd_us (from
the fall of PD), each the time until the op amp's bias current and its output stay within 1 % of
their values at the end of that phase. pd_current_ua is the mean AVDD current of the bias and the op
amp from 9 µs to 10.9 µs. recover_us_without_startup repeats the run with MSU3 multiplied by 1e-9
and judges it against the intact run's final values; 99 means that it never came within 1 %.
iref_ua and bias_ua are the reference current and the bias cell's own AVDD current before PD.

Both benches set reltol to 1e-5. At the default of 1e-3 the 10 µA reference current wandered by
about 3 % from one solution to the next, which is wider than the 1 % band.

Results
=======

.. list-table:: Op amp and bias on the schematic, from the opamp_step and bias_startup commands above at each corner
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - sf
     - fs
   * - settling_ns, both edges
     - 8.57
     - 9.78
     - 7.03
     - 7.53
     - 9.77
   * - settling_ns_without_c1
     - 7.30
     - 9.98
     - 6.22
     - 7.94
     - 8.85
   * - settling_ns_without_c2
     - 98.00
     - 98.00
     - 98.00
     - 98.00
     - 98.00
   * - pm_dm, degrees
     - 71.3
     - 73.3
     - 64.6
     - 71.1
     - 72.7
   * - pm_cm, degrees
     - 66.0
     - 70.7
     - 54.2
     - 64.1
     - 72.0
   * - ugf_mhz (differential)
     - 176
     - 149
     - 240
     - 186
     - 153
   * - dc_gain_db
     - 41.3
     - 45.1
     - 39.7
     - 41.1
     - 40.9
   * - iq_ma, one op amp
     - 0.741
     - 0.717
     - 0.842
     - 0.668
     - 0.784
   * - noise_nv_1mhz, nV/√Hz
     - 29.0
     - 28.3
     - 28.0
     - 29.1
     - 29.0
   * - rf_cf_ns
     - 1.158
     - 1.526
     - 0.850
     - 1.158
     - 1.158
   * - recover_us
     - 0.115
     - 0.123
     - 0.104
     - 0.111
     - 0.118
   * - recover_us_without_startup
     - 99
     - 99
     - 99
     - 99
     - 99
   * - pd_current_ua
     - 0.073
     - 0.177
     - 0.010
     - 0.001
     - 3.204
   * - iref_ua
     - 9.93
     - 9.57
     - 10.00
     - 9.86
     - 9.99
   * - bias_ua
     - 20.6
     - 19.7
     - 21.0
     - 20.4
     - 20.7

The targets of the plan for this step are met with these exceptions:

* The bias's own current stays under 0.2 mA at every corner. The op amp's quiescent current stays
  under 0.8 mA at four corners but is 0.842 mA at ff_cold, because of the larger first stage.
* The start-up circuit recovers in well under 5 µs, and without it the loop stays at zero current at
  every corner, so the bench catches a missing start-up circuit.
* pd_current_ua is largest at fs, where the wide pfet_01v8_lvt output device leaks with its gate at
  AVDD. The channel has two op amps, so their share of the channel's 10 µA limit at fs is about
  two thirds.
* Removing Xcc2 takes settling past 20 ns at every corner, but removing Xcc1 does not (see below).
* The common-mode phase margin at ff_cold (pm_cm) has fallen from 68.0° with the earlier first
  stage, because the pair's transconductance grew with its current. This shortfall is open and is
  to be settled with the op amp's layout.

A larger Xcc2, a smaller pair or a smaller tail raises the margin, but each costs the channel's
settling or its gain accuracy. The table below gives scratch runs of the step bench and of the
channel's settle bench at gain setting 4, which are not kept in the repository, beside the kept
design. The scratch runs of the channel were made before the transconductor's bias capacitors and its
eleven-unit sink bias were added, which moved the kept design's settling at setting 4 from 11.4 to
15.2 ns to 10.1 to 13.5 ns. Xcc2 stays at 21 µm and the tail at 12 fingers because the channel's
settling row is binding.

.. list-table:: Phase margin against settling, kept design and scratch variants; settling in ns
   :header-rows: 1

   * - Variant
     - Smallest phase margin, degrees
     - Op-amp step settling
     - Channel settling at gain setting 4
   * - Xcc2 21 µm square, kept
     - 54.2 (ff_cold, common mode)
     - 7.0 to 9.8
     - 10.1 to 13.5 (fs worst), from ``signoff run signoff/channel.toml``
   * - Xcc2 24 µm square, scratch
     - 63.9 (ff_cold, common mode)
     - 8.6 to 12.0
     - 11.9 to 18.7 (fs worst)
   * - Xcc2 26 µm square, scratch
     - 69.9
     - 9.5 to 13.2
     - 13.3 to 21.1
   * - Pair halved to 16 µm of width, Xcc2 23 µm square, scratch
     - 62.2
     - 7.5 to 10.5
     - 11.5 to 18.6
   * - Tail of 10 fingers, scratch
     - 58.6 (ff_cold, common mode)
     - 6.1 to 10.2
     - 9.8 to 16.1

With the transconductor's capacitors in place, a tail of 10 fingers gave 9.6 to 17.6 ns over all
three gain settings, but its branch current of 61 to 74 µA lowered the output devices' quiescent
current and the loop gain, and the hand analysis of the channel's gain then missed the simulated gain
by 7.6 % at fs against the 5 % it must hold. With the sources cut to 11 fingers to restore the
branch current the analysis held (4.0 %), but settling at fs and gain setting 5 reached 19.4 ns.

Split compensation and the dropped-capacitor fault
==================================================

The two capacitors do not act alike. Xcc2 closes the compensating loop around the NMOS output
device, which has the larger transconductance (about 5 mS against 3 mS for the PMOS at tt), through
the NMOS cascode into gn. Xcc1 acts through the PMOS cascode on gp, and gp reaches gn only through
the floating class-AB control, a path of a few kΩ at the branch current of 49 µA. This explanation is
reasoned from the operating point and the runs below, and no run separates the two paths. Without
Xcc2 the loop rings or oscillates. Without Xcc1 the NMOS path keeps the loop stable, and it settles
at most 0.4 ns later than the intact op amp at ss_hot and sf and faster at the other corners.

Four sizings of the pair were run at tt, ss_hot and sf by ``signoff sim`` of the step bench on the
schematic written from each sizing. Settling is in ns. These runs were made with the earlier first
stage (a tail of 6 fingers and sources of 8) and all other sizes as above, so the row of the chosen
sizing differs from the results above.

.. list-table:: Settling with each split capacitor removed, over four sizings (cc1, cc2 as MiM sides in µm)
   :header-rows: 1

   * - Sizing
     - Corner
     - Intact
     - Without Xcc1
     - Without Xcc2
   * - 8, 21 (chosen)
     - tt, ss_hot, sf
     - 10.67, 11.64, 9.45
     - 8.34, 11.78, 9.25
     - 98.00, 97.80, 98.00
   * - 6, 17
     - tt, ss_hot, sf
     - 7.94, 11.11, 8.47
     - 8.75, 10.73, 8.39
     - 98, 98, 98
   * - 20, 10
     - tt, ss_hot, sf
     - 17.38, 20.43, 16.08
     - 11.11, 11.46, 9.49
     - 98, 49.44, 98
   * - 24, 15
     - tt, ss_hot, sf
     - 22.90, 26.81, 21.19
     - 8.44, 10.24, 8.08
     - 98, 54.08, 98

A larger Xcc1 slows the intact op amp past the 14 ns budget long before the loop comes to depend on
it, and the op amp without Xcc1 then settles faster than the intact one. No sizing of the two
capacitors meets the intact budget and fails without Xcc1. The patch of the channel's
compensation_cap_dropped fault (tests/faults/compensation_cap_dropped.patch) therefore removes Xcc2
from both op amps, and removing Xcc1 is a weakness that the planted fault cannot show. In
``signoff run signoff/channel.toml`` the channel's settle bench without Xcc2 reads 40 ns, the end of
its window, at every corner, and the run reports the fault caught by the settling row.

Checks of the benches
=====================

tests/test_opamp.py runs the step bench at tt with an ideal one-pole op amp (gain 10⁴, pole at
300 kHz) in place of lc_opamp. R_F and C_F agree within 5 % with the kit's model cards
(rcon + L·rsheet of res_high_po_1p41 and camimc·W·L + cpmimc·2(W + L) of the MiM). With the ideal
op amp the closed loop is first-order in R_F·C_F, and both edges settle within 10 % of the
first-order time for a 0.5 ns ramp. In one run of run_ideal_step from tests/test_opamp.py outside
pytest the formula gave 8.01 ns and the bench 8.22 ns. With one edge given a
3 ns ramp, in either order, settling_ns follows the slower edge. The same tests check that each
schematic holds only kit devices and that the two compensation capacitors are separate named
instances on the nodes given above.

The same file runs the start-up bench at tt with behavioural stand-ins for lc_bias and lc_opamp whose
bias current and output recover with single time constants. recover_pd_us comes within 5 % of the
slower of the two first-order recoveries, and recover_ramp_us within 10 %, with either signal the
slower one. The run without the start-up injector gives 99, and a cell instance with missing ports
makes the test fail.

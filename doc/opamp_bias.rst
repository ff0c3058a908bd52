===============
Op amp and bias
===============

The op amp (lc_opamp) is the transresistance stage of each instrumentation amplifier. It forces the
transconductor's output current through R_F and drives its output through the 50 Ω
back-termination into the far-end load. The bias (lc_bias) sets one reference current and sinks a
copy of it from each stage of the channel. Both are laid out. Their netlists in netlists/ and their
layouts are written by ``python -m launchcells`` from the sizes in launchcells/opamp.py and
launchcells/bias.py, and every element is a kit device. ``signoff run signoff/channel.toml`` holds
both layouts to DRC, to LVS against the netlists, and to extraction with wire resistance and
capacitance.

The figures below come from the characterisation benches of signoff/channel.toml (section Benches),
run on the schematics and on the extracted cells at the five channel corners. No row of the
specification holds these figures, so ``signoff run signoff/channel.toml`` does not run these
benches.

Op amp
======

The op amp is a folded cascode with an NMOS input pair and a class-AB common-source output stage
in the Monticelli scheme. The input pair M1 and M2 folds into the PMOS sources M5 and M6. The PMOS
cascodes M7 and M8 feed two branches that end in the NMOS cascodes M11 and M12 and the mirror M9
and M10. The left branch carries a floating current source (MFP, MFN), and the right branch carries
the class-AB control (MABP, MABN) between the two output gates gp and gn. The gates of the floating
devices are set by two replica diode stacks, MR1 over MR2 from AVDD and MR6 under MR5 from VSS. Each
stack repeats an output device and a floating device at the current density meant for them, and the
output devices are about 11 times as wide as their replicas. The translinear loop of each stack then
sets the output device's quiescent current near 11 times the stack's 30 µA. The opamp_op bench gives
317 µA at tt and 267 µA (sf) to 354 µA (fs) over the corners, because the floating devices do not
carry exactly the replicas' density.

INM drives the folding node of the mirrored branch, so the output inverts INM. All local bias
voltages are made from the IBIAS current, which enters a PMOS diode (MB0) and is mirrored to the
tail, the cascode gates and the replica stacks.

The first stage is sized for its slew current and for margin against its own wiring. In the channel
the transconductor's current step, with 0.5 ns edges, drives the op amps into slewing. The tail MT
carries 238 µA at tt, and each top source M5, M6 carries 1.4 times as much (334 µA), so that a fully
steered pair leaves every folding node in saturation. The ratio of tail to source is 0.67 to 0.79 over
the corners, at most 0.8 by design. Each fold branch then carries 181 to 238 µA, against 43 to 56 µA
in the first design, and the floating devices and the replica stacks are sized for that current. The
top sources are drawn as two devices each, common-centroid, so that their fingers stay within the
latch-up reach. The bias branches that feed the cascode gates and the floating gates' diodes (MB3,
MB5, MR3, MR4) carry 30 µA, three times IBIAS, so that those gates recover quickly after an edge.

The PMOS cascodes M7 and M8 have L = 0.3 µm. At 0.15 µm, as first drawn, M8's output resistance of
2.4 kΩ limited the resistance at gp to about 46 kΩ, and the loop gain in place fell to 30 dB at
100 kHz. The longer cascodes need a higher gate voltage, which the longer MB4 gives, and shorter top
sources with a lower saturation voltage.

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
     - 12, 0.7, 8
     - 238 µA
   * - source
     - M5, M6, two devices each
     - 13, 0.4, 5
     - 334 µA each
   * - pcascode
     - M7, M8
     - 12.5, 0.3, 8
     - 215 µA each
   * - ncascode, sink
     - M11, M12 and M9, M10
     - 12, 0.25, 4 and 10.4, 0.3, 3
     - 215 µA each
   * - float_p, float_n
     - MFP, MABP (lvt) and MFN, MABN
     - 10.5, 0.35, 2 and 7.5, 0.25, 2
     - share the branch current
   * - out_p, out_n
     - MOP (lvt) and MON
     - 5, 0.35, 10 and 3, 0.15, 10
     - 317 µA each
   * - replica_out_p, replica_out_n
     - MR1 (lvt) and MR6
     - 4.4, 0.35, 1 and 2.64, 0.15, 1
     - 30 µA
   * - replica_float_p, replica_float_n
     - MR2 (lvt) and MR5
     - 6, 0.35, 1 and 3, 0.25, 1
     - 30 µA
   * - bias_p, bias_n
     - MB0, MB1 and MB2
     - 2.8, 0.4, 1 and 4, 0.7, 1
     - 10 µA each
   * - bias_p_branch, bias_n_branch
     - MB5, MR4 and MB3, MR3
     - 8.4, 0.4, 1 and 12, 0.7, 1
     - 30 µA each
   * - bias_pcascode, bias_ncascode
     - MB4 and MB6
     - 2.75, 0.5, 1 and 1, 1, 1
     - 30 µA each
   * - cc1, cc2
     - Xcc1, Xcc2
     - 6 × 6 and 27.5 × 27.5
     - 0.08 pF and 1.53 pF at tt, from the kit's camimc and cpmimc

The currents at tt are from ``signoff sim signoff/channel.toml opamp_op --schematic``, the operating
point of a follower connected into 100 Ω, which draws 1.11 mA at tt and 1.04 mA (ff_cold) to 1.15 mA
(ss_hot) over the corners. Its branch current (branch_ua) is 181 µA (ff_cold) to 238 µA (ss_hot). MON
has ten fingers of 3 µm, so that each of its five drain straps carries a fifth of the held output
current (section Layout).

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

Layout
======

Op amp
------

The op amp is drawn by launchcells/opamp_layout.py from the rows and channels of
launchcells/floorplan.py. Its devices stand in ten rows. The rows are paired, and each pair lies in
one closed ring, a p+ ring on VSS around the n-channel pairs and an n-well ring on AVDD around the
p-channel pairs. Each row touches the upper or the lower side of its ring, so that every diffusion
lies within the latch-up reach of the ring's taps. From the bottom up the pairs hold:

* the bias n-channel devices MB2, MB3, MR3, MB6 and the power-down switches, and the tail MT;
* the mirror M9 and M10, and the NMOS cascodes M11 and M12;
* the input pair M1 and M2, and the NMOS output row of MR6, MR5, MON, MFN, MABN and the gn switch;
* the PMOS output row of MR1, MR2, MFP, MABP, MOP and the gp switch, and the PMOS cascodes M7 and M8;
* the sources M5 and M6, and the bias p-channel devices MB0, MB1, MB5, MR4, MB4 and the switches.

Matched devices stand in rows with a dummy at each end. The input pair is drawn as M1, M2, M2, M1 in
units of two fingers, common-centroid about the row's middle, and the cascodes M11, M12 and M7, M8
likewise. Each top source is two devices, drawn as M5, M6, M6, M5 about the row's middle. The mirror
and the two halves of the tail stand side by side. The replica
stacks stand beside the output devices that they copy. Each dummy is covered whole in metal1 and tied
to its row's rail.

Each device's sources and drains are joined by metal2 buses across its fingers, the source bus at the
top of the fingers and the drain bus at their foot, to keep down the coupling between the two nets. A
device of one finger has a via at the middle of each stripe instead. One metal2 riser from each bus
and one from the gate run down to a channel of metal3 tracks below the row, sources on the left and
drain and gate on the right. Nets that reach more than one channel are joined by metal4 jumpers. fb,
sb and OUT run on the left, beside the capacitors. Every other net's jumper runs over the rows at the
middle of its risers, where its tracks are shortest, and AVDD and VSS share one column right of
those.

The split capacitors stand at the left of the rows, level with the input pair and the NMOS output
row, in a p+ ring of their own, which is tied in metal1 to the ring of those rows. Their bottom plates
reach OUT through metal3 and their top plates reach fb and sb through metal5, so that the links cross
no track.

The layout of the second design is 91.7 µm by 222.0 µm, and signoff gives its area as 20,356 µm²
(14,899 µm² for the first design). OUT, IBIAS, PD, AVDD and
VSS are labelled on metal4 at the top ends of their jumpers, and INP and INM on metal3 at the right
ends of their tracks. The inner nets fb, sb, gp, gn, vbn and tail are labelled, so that a bench can
probe them on the extracted netlist. ``make rings`` finds six closed rings with every transistor and
both capacitors inside them.

MON and MOP carry the held output current of 2.5 mA. Each has ten fingers, so that a drain strap
carries a fifth of the device's current, an inner source strap a fifth and an outer one a tenth.
Their buses are 1 µm of metal2 with two via1 cuts on each strap, and their risers are 1.4 µm wide,
with three by three via2 cuts onto 1.6 µm tracks of metal3. The metal width check of ``make density``
(Primitives, section Metal width check) holds every wire of OUT, AVDD and VSS to the current that it
carries, with the currents of the op amp as a follower that sources and then sinks 2.5 mA. It judges
250 wires of the second design and finds none over its limit. The least margin is 6.4 %, in MON's 1 µm
VSS bus of metal2 with 2.62 mA against the 2.8 mA limit. The mcon cuts inside the generated stripes
are not recorded, because the device cache does not keep them.

Bias
----

The bias is drawn by launchcells/bias_layout.py. It is 66.1 µm by 46.7 µm inside one p+ substrate
ring on VSS, and signoff gives its area as 3091 µm². At the bottom the n-channel devices sit in a p+
ring of their own. The reference row (a dummy, MO_IOPA, MN2, MN2, MN1, MN2, MN2, MO_IOPB, a dummy)
lies under the output row (a dummy, the ten units of MO_IGMA and MO_IGMB in the order ABBAABBAAB, a
dummy), with one nbias gate bus between them. The start-up devices MSU2 and MSU3 and the switches
MNDI, MPD2 and MPD3 sit above the two rows in the same ring. Above that ring, an n-well ring on AVDD
holds MP1 and MP2 between dummies, the start-up pull-up MSU1 and the switches MPDI and MPD1. RS stands
upright at the left between two dummy segments. Its lower end is level with the reference row's rs
bus, and its upper end and both dummies are tied to the outer ring. Three metal3 channels carry the
inner nets, and four metal4 jumpers at the right join nbias, pbias, kick and pdb across them.

.. list-table:: Ports and labelled nets of the bias layout
   :header-rows: 1

   * - Port or label
     - Layer
     - Place
   * - IOPA, IGMA
     - metal2
     - left ends of their buses, between RS and the n-channel ring
   * - IOPB, IGMB
     - metal2
     - right ends of their buses, at the right edge
   * - PD
     - metal3
     - left end of its track in the channel between the rings
   * - AVDD
     - metal3
     - left end of its track in the top channel
   * - VSS
     - metal3
     - left end of its track in the channel inside the n-channel ring
   * - nbias, pbias (labels)
     - metal3
     - their tracks in the channel between the rings

``make rings`` finds three closed rings with every transistor and the three resistor bodies inside
them. No net of the bias carries 1 mA, so the metal width check judges none of its wires.

Benches
=======

The op amp and the bias are characterised by five benches. Three of them read only ports, nets and
the bench's own elements, so they run on the extracted cells as well as on the schematics. The other
two alter a device inside a cell. Extraction renumbers the devices and any ngspice error voids a run,
so those two run on the schematics only.

.. list-table:: Benches of the op amp and the bias
   :header-rows: 1

   * - Bench
     - Figures
     - Netlists
   * - opamp_step
     - settling_ns, settling_rise_ns, settling_fall_ns, phase_margin_deg, pm_dm, pm_cm, ugf_mhz,
       ugf_cm_mhz, dc_gain_db, rf_kohm, cf_ff, rf_cf_ns
     - extracted or schematic
   * - opamp_noise
     - iq_ma, noise_nv_1mhz
     - extracted or schematic
   * - opamp_split
     - settling_ns_without_c1, settling_ns_without_c2, and settling_ns for reference
     - schematic only
   * - bias_startup
     - recover_us, recover_ramp_us, recover_pd_us, pd_current_ua, iref_ua, bias_ua
     - extracted or schematic
   * - bias_startup_removed
     - recover_us_without_startup
     - schematic only

The step bench (benches/opamp_step.sp) holds two op amps in the channel's transresistance
configuration. INP of each is at VOCM (0.9 V), and an ideal current source stands in for each
transconductor. The two currents step in antiphase between −55 µA and +55 µA (1.1 mS times a 100 mV
step) with 0.5 ns edges. R_F is a res_high_po_1p41 segment 14.5 µm long, about 3.6 kΩ at the gain-4
tap, and C_F is a 12.5 µm square cap_mim_m3_1 across it. Each output drives ten res_high_po_5p73
segments in parallel (the back-termination as lc_res_array draws it), and the two far ends are
joined by 100 Ω with 6 pF to ground on each. The transconductor's own output capacitance is not in
this bench. C_F is the bench's own capacitor, so reading its value is legal on an extracted netlist.

The input edges have their 50 % points at 5 ns and 45 ns, and the transient ends at 85 ns. Each edge
is judged in a window of about 40 ns, against the far-end differential output at the end of that
window (44.7 ns and 84.9 ns). The maximum time step is 0.2 ns. The pulse corners are breakpoints,
and the truncation-error control with reltol at 1e-5 takes steps near 0.1 ns while the output
settles, so the maximum step binds only where the output rests.

The step bench prints these figures:

* settling_ns, the larger of settling_rise_ns and settling_fall_ns, each the time from the input's
  50 % point until the far-end differential output stays within 0.1 % of its step of its final
  value. Because the two halves are mirror images, the two edges give nearly the same figure. An
  edge that is still outside the band 1 ns before the end of its window counts as 40 ns.
* phase_margin_deg, the smaller of pm_dm and pm_cm, the margins of the loop broken at both inverting
  inputs in antiphase (differential mode) and in phase (common mode). ugf_mhz and ugf_cm_mhz are the
  unity-gain frequencies of those loops. Each loop gain is found by double injection, a series
  voltage probe and a shunt current probe at the break, which gives the exact return ratio with the
  gate and the feedback network loading each other. The probes are sources of the bench.
* dc_gain_db, the differential loop gain at 10 kHz, which is the op amp's gain into its channel load
  because the feedback factor is one at low frequency.
* rf_kohm, cf_ff and rf_cf_ns, R_F from the operating point and C_F from the bench's capacitor.

The step bench selects ngspice's KLU solver. On the extracted pair of op amps it takes a few seconds
where the default sparse solver spent minutes in the operating point alone. ngspice's noise analysis
does not run with KLU, so the follower that the step bench held before is a bench of its own. The
noise bench (benches/opamp_noise.sp) connects one op amp as a follower into the same load and prints
iq_ma, its supply current with 10 µA into IBIAS, and noise_nv_1mhz, its input-referred noise density
at 1 MHz, with the default solver.

The split bench (benches/opamp_split.sp) has the same two op amps, feedback networks and loads,
without the follower and the loop probes. It runs the step three times, intact and with Xcc1 or Xcc2
of both op amps made negligible (1e-18 F), and prints settling_ns, settling_ns_without_c1 and
settling_ns_without_c2 with the definition above. Its input edges keep their 50 % points at 20 ns
and 120 ns, its windows end at 118 ns and 218 ns, and its maximum step is 50 ps. An edge that is
still outside the band 1 ns before the end of its window counts as 98 ns. Without Xcc2 the op amp
still rings at the end of a 98 ns window at every corner. A 40 ns window could show only that it
takes longer than 40 ns, so the split bench keeps the former windows and step, and its figures stay
comparable with the earlier runs. It never runs on an extracted netlist.

The start-up bench (benches/bias_startup.sp) feeds lc_opamp from lc_bias. AVDD rises from zero in 1 µs
with PD low, PD is high from 3 µs to 8 µs, and the run ends at 10 µs. VOCM follows AVDD at half its
value, and the transconductor's current (55 µA at VOFF + 50 mV) follows AVDD in proportion. The op amp
drives R_F and C_F as above into 50 Ω, 50 Ω to VOCM and 6 pF. The bench prints recover_us, the larger
of recover_ramp_us (from the end of the ramp) and recover_pd_us (from the fall of PD), each the time
until the op amp's bias current and its output stay within 1 % of their values at the end of that
window (2.9 µs and 9.9 µs). A signal that is still outside its band 50 ns before the end of its window
counts as 99 µs. So does a bias current under 1 µA or an output under 20 mV at the end of either
window, because an op amp that never starts rests within its own 1 % band. pd_current_ua is the mean
AVDD current of the bias and the op amp from 6 µs to 7.9 µs, which begins 3 µs after PD rises, as in
the former bench. iref_ua and bias_ua are the reference current and the bias cell's own AVDD current
before PD. The bias current is read through the bench's source Vib and the bias cell's supply current
through Vbias. The maximum time step is 10 ns. The supply and PD corners are breakpoints, and the fast
part of each recovery is taken in steps near 0.2 ns, so the maximum step sets the resolution of the
slow tail only.

The bench without the start-up circuit (benches/bias_startup_removed.sp) keeps the former sequence,
with PD high from 6 µs to 11 µs, a run of 20 µs and a maximum step of 5 ns. It runs the intact
circuit for the final values, then multiplies MSU3 by 1e-9 and judges the second run against them,
because a loop resting at zero current would pass its own 1 % band. recover_us_without_startup is
the larger of the two recoveries, and 99 means that the op amp never came within 1 %. The windows of
4.9 µs after the ramp and 8.9 µs after PD give a loop that starts late through leakage the time to
show a finite recovery.

All five benches set reltol to 1e-5. At the default of 1e-3 the 10 µA reference current wandered by
about 3 % from one solution to the next, which is wider than the 1 % band.

The figures of the op amp and the bias are made by these commands, with each of the corners tt,
ss_hot, ff_cold, sf and fs given to ``--corner``:

.. code-block:: sh

   signoff sim signoff/channel.toml opamp_step --schematic --corner tt
   signoff sim signoff/channel.toml opamp_noise --schematic --corner tt
   signoff sim signoff/channel.toml opamp_split --schematic --corner tt
   signoff sim signoff/channel.toml bias_startup --schematic --corner tt
   signoff sim signoff/channel.toml bias_startup_removed --schematic --corner tt

Without ``--schematic`` the commands for opamp_step, opamp_noise and bias_startup run the benches on
the extracted cells, with parasitics = "rc".

The former opamp_step and bias_startup benches ran the step with windows of 98 ns and a 50 ps
maximum step, and the start-up over 20 µs with a 5 ns maximum step. Against them, run by the same
commands on the same schematics, the shorter windows and coarser steps moved settling_ns by at most
0.020 ns (ss_hot) and recover_us by at most 0.41 % (ss_hot) at the five corners. No figure other than
the settling and recovery times moved by more than 0.01 %. On the schematic one run of the step
bench, still with the follower, took 5.3 s to 6.8 s of wall time against 35 s to 44 s for the former
bench, and one run of the start-up bench 2.4 s to 3.8 s against 6.2 s to 8.1 s. The split bench took
20 s to 27 s, most of it in the ringing run without Xcc2, and the bench without the start-up circuit
6.2 s to 8.7 s.

The start-up bench keeps the default solver. With KLU and reltol at 1e-5 its run on the extracted
cells finished in about 55 s at some corners and had not finished after 20 minutes at others, while
the default solver finished every corner in about two minutes.

Results
=======

The schematic figures below are from the commands of section Benches with ``--schematic``, and the
extracted ones from the same commands without it, on the layouts described in section Layout.

.. list-table:: Op amp and bias on the schematic, at each corner
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - sf
     - fs
   * - settling_ns, both edges
     - 7.84
     - 10.59
     - 5.16
     - 7.79
     - 8.00
   * - settling_ns_without_c1
     - 7.95
     - 10.74
     - 5.35
     - 7.82
     - 8.21
   * - settling_ns_without_c2
     - 8.41
     - 10.83
     - 41.89
     - 8.13
     - 9.36
   * - pm_dm, degrees
     - 75.4
     - 74.0
     - 76.1
     - 74.0
     - 76.7
   * - pm_cm, degrees
     - 72.8
     - 70.8
     - 73.7
     - 70.3
     - 75.0
   * - ugf_mhz (differential)
     - 138
     - 106
     - 202
     - 129
     - 144
   * - dc_gain_db
     - 47.8
     - 43.4
     - 51.9
     - 44.7
     - 49.4
   * - iq_ma, one op amp
     - 1.112
     - 1.149
     - 1.043
     - 1.087
     - 1.121
   * - noise_nv_1mhz, nV/√Hz
     - 38.9
     - 39.8
     - 34.8
     - 40.1
     - 37.9
   * - rf_cf_ns
     - 1.158
     - 1.526
     - 0.850
     - 1.158
     - 1.158
   * - recover_us
     - 0.114
     - 0.122
     - 0.103
     - 0.110
     - 0.118
   * - recover_us_without_startup
     - 99
     - 99
     - 99
     - 99
     - 99
   * - pd_current_ua
     - 0.055
     - 0.142
     - 0.006
     - 0.001
     - 2.719
   * - iref_ua
     - 9.93
     - 9.58
     - 10.01
     - 9.86
     - 10.00
   * - bias_ua
     - 20.6
     - 19.7
     - 21.0
     - 20.4
     - 20.7

.. list-table:: Op amp and bias extracted with wire resistance and capacitance, at each corner
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - sf
     - fs
   * - settling_ns, both edges
     - 13.78
     - 13.46
     - 10.56
     - 13.80
     - 14.15
   * - pm_dm, degrees
     - 67.4
     - 66.8
     - 67.2
     - 66.4
     - 68.7
   * - pm_cm, degrees
     - 63.2
     - 62.1
     - 62.6
     - 60.9
     - 65.5
   * - ugf_mhz (differential)
     - 106
     - 76
     - 157
     - 99
     - 110
   * - dc_gain_db
     - 46.3
     - 38.8
     - 51.3
     - 42.8
     - 48.2
   * - iq_ma, one op amp
     - 1.071
     - 1.096
     - 1.020
     - 1.052
     - 1.080
   * - noise_nv_1mhz, nV/√Hz
     - 37.9
     - 38.9
     - 34.1
     - 38.6
     - 37.4
   * - recover_us
     - 0.223
     - 0.249
     - 0.195
     - 0.222
     - 0.222
   * - pd_current_ua
     - 0.057
     - 0.137
     - 0.008
     - 0.002
     - 2.907
   * - iref_ua
     - 9.98
     - 9.61
     - 10.06
     - 9.91
     - 10.04
   * - bias_ua
     - 20.6
     - 19.7
     - 21.0
     - 20.5
     - 20.8

The figures are those of the second design (section Second design: kept sizes). Notes:

* The bias's own current stays under 0.2 mA at every corner. One op amp draws 1.02 to 1.15 mA, against
  under 0.8 mA in the first design, because each fold branch carries about four times the current.
* The start-up circuit recovers in well under the 5 µs budget, extracted as on the schematic, and
  without it the loop stays at zero current at every corner, so the bench catches a missing start-up
  circuit.
* pd_current_ua is largest at fs, where the wide pfet_01v8_lvt output device leaks with its gate at
  AVDD. The channel has two op amps, so their share of the channel's 10 µA limit at fs is under
  three fifths.
* Without Xcc2 the op amp's own step still settles in 8.1 to 10.8 ns at four corners and in 41.9 ns at
  ff_cold. In the channel the settle bench without Xcc2 fails the settling row, which is what the
  planted fault needs (section Split compensation and the dropped-capacitor fault). Without Xcc1 the
  step settles at most 0.21 ns later.
* The noise density at 1 MHz is 34 to 40 nV/√Hz, against 28 to 29 nV/√Hz in the first design. The
  channel's noise row holds (the channel reference, Results).
* Extracted, the op amp settles in 10.6 to 14.2 ns and misses the 10 ns budget at every corner
  (section Budgets of the second design).

The first design traded phase margin against settling as below. These scratch runs of the step bench
and of the channel's settle bench at gain setting 4 are not kept in the repository.

In the first design a larger Xcc2, a smaller pair or a smaller tail raised the margin, but each cost
the channel's settling or its gain accuracy. The scratch runs of the channel were made before the transconductor's bias capacitors and its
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
     - 55.5 (ff_cold, common mode)
     - 6.9 to 9.8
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

Extracted budget
================

This section records the drawings of the first design. The plan's budget for its extracted pair of op
amps was settling within 14 ns and a phase margin of at
least 60° at every corner, and a recovery within 5 µs. The recovery holds with a wide margin. Settling
and the phase margin do not hold, and both stay open with the figures below. The layout was
drawn four times. Each drawing passed DRC and LVS and was run with ``signoff sim
signoff/channel.toml opamp_step``, extracted with wire resistance and capacitance. The first two
drawings were run at tt only, and the first with the former step bench, whose windows were longer.

.. list-table:: Extracted settling and common-mode phase margin at tt, by drawing
   :header-rows: 1

   * - Drawing
     - Settling (ns)
     - pm_cm (degrees)
   * - Each row in a ring of its own inside an outer substrate ring, all jumpers and the capacitors
       right of the rows, the floating devices among the bias devices
     - 14.45
     - 54.6
   * - Rows paired in rings, the floating devices and the output gates' switches beside the output
       devices, jumpers packed right of the rows, the capacitors at the left
     - 15.16
     - 57.1
   * - As above, with jumpers of the least width, the source and drain buses at opposite ends of the
       fingers, and the inputs labelled on their tracks (10.0 to 17.8 ns and 48.3° to 61.1° over the
       corners)
     - 14.85
     - 57.8
   * - As above, with each jumper placed over the rows at the middle of its risers, kept
     - 15.51
     - 62.4

The kept drawing has the larger phase margin at four corners and the smaller area, at the cost of
about 0.5 ns of settling. Wire resistance adds about 1 ns to the settling at tt: the same drawing
extracted with capacitance alone settles in 14.5 ns.

Scratch runs on the netlist extracted with capacitance alone, at tt, show where the time goes. They
edit a copy of the extracted netlist, which is not kept. With every wiring capacitance removed the op
amp settles in 8.8 ns, as on the schematic. Removing the wiring capacitance of one net at a time, on
the second drawing, gave 10.9 ns for ca, 11.4 ns for gn, 11.5 ns for fa, 11.7 ns for gp and 11.7 ns for
INM, against 14.0 ns with all of it. On the kept drawing the same runs gave 9.9 ns for the NMOS cascode
gate vbnc, 11.1 ns for fa and 11.2 ns for ca, against 14.5 ns. The nodes of the folded cascode and its
bias thus carry the loss, and the bias gates through the signal nets that the wiring couples to them.
An ideal 0.5 pF capacitor from vbpc to AVDD gave 11.5 ns and 60.6° in the same scratch runs. On the
schematic a pfet_01v8 capacitor of 10 µm by 6 µm in that place slowed settling from 8.6 ns to 9.9 ns
and lowered pm_cm from 66.0° to 57.3°, so it was not kept. The common-mode margin at ff_cold is under
60° on the schematic already (55.5°). Meeting the budget after extraction needs a first stage with more
margin for these capacitances, which is a change of the op amp's design and not of its layout.

Run budget
==========

Each bench below was timed alone on one core at tt, as the wall time of ``taskset -c N signoff sim
signoff/channel.toml BENCH --corner tt --samples 0``, first with ``--schematic`` and then without, one
after the other. The time includes signoff's extraction of the cells, 6.6 s for lc_opamp. The earlier
times are those of the first drawing, whose rings had continuous contact bands, and of benches without
a node set.

.. list-table:: One run on one core at tt (s)
   :header-rows: 1

   * - Bench
     - Schematic, earlier
     - Extracted, earlier
     - Schematic, now
     - Extracted, now
   * - opamp_step (two op amps, KLU)
     - 2.5
     - 71.7
     - 2.3, 3.0
     - 36.7, 37.7
   * - opamp_noise (one op amp, default solver)
     - 1.5
     - 12.2
     - 1.3
     - 8.5
   * - bias_startup (the bias and one op amp, default solver)
     - 4.2
     - 128.1
     - 2.2
     - 117.7

The two pairs of opamp_step times come from two such runs on different cores of a shared machine. The
extracted step thus runs 12 to 16 times as long as on its schematic, against the run-cost step's goal
of at most ten times, which is not met. Timed as ngspice alone on one core, from the same decks, the
schematic took 2.1 s and the extraction 33.6 s.

Three changes brought the extracted step from 71.7 s to about 37 s:

- The step and noise benches include build/nodeset/lc_opamp.spice, which ``make`` writes from
  benches/nodeset/opamp.sp, the schematic's operating point of the step bench's pair and the noise
  bench's follower at tt. Without it each of the step bench's six operating points needed gmin
  stepping. A scratch deck of the operating point alone, run with ngspice on the extracted pair, took
  11.0 s with gmin stepping and 6.6 s from the node set, parsing included.
- The step bench's loop-gain sweeps take 25 points a decade instead of 50. At the five corners on the
  schematic this moved the phase margins by at most 0.03° and the crossover frequencies by at most
  0.07 %, and left the settling unchanged.
- The rings draw single contact cuts at most 0.6 µm apart in place of continuous bands, which
  shrinks the reduced supply networks (the primitives reference, Layout scheme).

.. list-table:: Extracted resistors and nodes (``signoff extract signoff/channel.toml``)
   :header-rows: 1

   * - Cell
     - Resistors, earlier
     - Resistors, now
     - VSS resistors and nodes, earlier
     - VSS resistors and nodes, now
     - AVDD resistors and nodes, earlier
     - AVDD resistors and nodes, now
   * - lc_opamp
     - 10,646
     - 8,517
     - 8,046 on 286
     - 5,873 on 252
     - 1,831 on 225
     - 1,875 on 223
   * - lc_bias
     - 2,489
     - 2,145
     - 2,126 on 119
     - 1,838 on 120
     - 231 on 31
     - 175 on 27

The supply networks still carry most of the time. Scratch runs of the step deck with ngspice alone,
from the node set and with 50 points a decade, on copies of the extracted netlist, took 36.8 s as
extracted, 12.1 s with VSS's resistors shorted and 29.3 s with AVDD's shorted. With both shorted, on
the earlier drawing's netlist, the run took 9.3 s. signoff reduces each net to the nodes that
devices and capacitors touch, and Magic's resistance extraction ties the body of every n-channel
device to the tap ring's upper sides at the device's x position, often to two rings. Each body thus
reaches a ring, whose tap, local interconnect and metal1 run in parallel with a rung at every cut, and
the reduction of such a ladder leaves every pair of bodies joined: 72 of the 252 VSS nodes are bodies,
each with about 45 resistors, and 99 are inner nodes of the wiring, each with about 77. In scratch
extractions, which the ring check refuses, single cuts with the chains broken at the corners gave 2,996
VSS resistors and 32.0 s for the step, and contacts in runs of 1 µm every 5 µm gave 1,637 and 22.9 s.
The closed loop of each ring thus sets much of the mesh, and the ring check needs it. What remains is
the number of n-channel devices whose bodies reach the rings: 73 in lc_opamp, 15 of them dummies. The
second design of the op amp counts them with its sizes.

A later set of scratch runs split the extracted step's time by analysis, with ngspice's resource
report after each analysis of signoff's deck at tt, alone on one core. The deck took 27.6 s against
0.94 s for the schematic's. The operating point took 0.2 s, the transient 15.4 s and each of the four
loop-gain sweeps 2.2 to 2.7 s. The transient took 493 time points and 1,480 iterations, against 602
and 1,673 on the schematic, so each iteration cost 10 ms against 0.2 ms: 7.2 s went to loading the
matrix and 6.2 s to factoring it. With VSS and AVDD each merged into one node the deck took 6.9 s,
and with VSS alone merged 11.9 s. The reduced VSS network holds many weak links: half of its 5,873
resistors exceed 585 kΩ and a quarter exceed 26 MΩ. Dropping the 2,953 resistors above 1 MΩ took the
deck to 23.4 s, and dropping the 4,176 above 100 kΩ to 19.8 s, with the settling and both margins
unchanged within 0.001 ns and 0.001°. Those links are part of signoff's extraction and stay. A
transient maximum step of 1 ns in place of 0.2 ns took the transient from 493 to 249 time points
and moved the settling by 0.14 ns, more than the 0.1 ns allowed, so the step stays at 0.2 ns. The
ratio of ten is therefore not reached by the bench or the solver. It rests on the number of device
terminals on the supply nets, which the second design must keep at or under the first's.

The second design was timed the same way, one bench after the other on one core at tt, with
``signoff sim signoff/channel.toml BENCH --corner tt --samples 0`` with and without ``--schematic``.
Its extraction holds 8,168 resistors, 5,733 of them on VSS among 243 nodes and 1,680 on AVDD among 197.

.. list-table:: Second design, one run on one core at tt (s)
   :header-rows: 1

   * - Bench
     - Schematic
     - Extracted
   * - opamp_step
     - 3.2
     - 37.9
   * - opamp_noise
     - 2.0
     - 16.4
   * - bias_startup
     - 2.6
     - 135.9

The extracted step thus runs 12 times as long as on its schematic, as the first design's did.

Second design: first sizing study
=================================

The second design must keep the tail at or under 80 % of each top source, every signal-path device at
least 50 mV out of triode at every corner and input level, the op-amp step fast enough to settle within
10 ns once extracted with phase margins of at least 60°, and every row of the channel met. A first
study tried three sets of sizes on the schematic only. Each ran at the five corners with ``signoff sim
signoff/channel.toml BENCH --schematic --samples 0`` in a scratch clone, beside scratch benches that
print each device's V_DS and V_DSAT, which are not kept. None was adopted
as it stood. The kept sizes came from the second study (section Second design: kept sizes).

.. list-table:: Sizes changed from the first design (W µm, L µm, fingers)
   :header-rows: 1

   * - Attempt
     - Changes
   * - 1
     - tail 8/0.5/12 with bias_n 4/0.5, source 5/0.35/20 with bias_p 2.5/0.35, pcascode 5/0.15/20,
       ncascode 4/0.25/10, sink 4/0.5/14, bias_pcascode 0.8/0.25, bias_ncascode 0.5/1.5, float_p
       2/0.35/10 and float_n 1/0.25/10, out_p 7/0.35/10 with replica_out_p 2.06/0.35
   * - 2
     - as 1, with tail 8/0.5/10, bias_p 2.4, bias_pcascode 0.7, float_n 3/0.25/10 with replica_float_n
       3/0.25, out_p 6/0.35/10 with replica_out_p 1.54 and replica_out_n 0.77, and cc2 22 µm
   * - 3
     - as 2, with tail 7.4/0.5/12, bias_p 2.2, bias_pcascode 0.6, float_n 1/0.5/10 with replica_float_n
       1/0.5, and cc2 22.5 µm

The top sources of attempt 1 reach the models' 100 µm width at L = 0.35 µm to carry 1.25 times the
tail, and the branch devices scale with them. Attempts 2 and 3 lower the tail for margin on the ratio
and the phase margin.

.. list-table:: Currents over the five corners (µA, the ratio at tt, ss_hot, ff_cold, sf and fs)
   :header-rows: 1

   * - Design
     - Tail
     - Top source
     - Tail over source
     - Branch
     - Op amp's supply
     - Channel's supply (mA)
   * - first
     - 232 to 240
     - 161 to 173
     - 1.42, 1.39, 1.45, 1.35, 1.47
     - 43 to 56
     - 664 to 775
     - 3.79 to 4.05
   * - 1
     - 231 to 243
     - 258 to 323
     - 0.80, 0.74, 0.92, 0.74, 0.87
     - 140 to 205
     - 901 to 981
     - 4.29 to 4.44
   * - 2
     - 193 to 204
     - 269 to 337
     - 0.64, 0.59, 0.74, 0.59, 0.70
     - 171 to 238
     - 960 to 1,069
     - 4.39 to 4.57
   * - 3
     - 214 to 225
     - 292 to 366
     - 0.65, 0.60, 0.75, 0.60, 0.71
     - 183 to 256
     - 939 to 1,017
     - 4.37 to 4.49

At L = 0.35 µm the top sources' output conductance spreads their current by ±11 % over the corners,
which breaks attempt 1's ratio at ff_cold and fs.

.. list-table:: Least saturation margin at rest (mV and device), VIN = VOFF at 0.3, 0.4 and 0.5 V, settings 3 to 5
   :header-rows: 1

   * - Design
     - tt
     - ss_hot
     - ff_cold
     - sf
     - fs
   * - first
     - 47, M8
     - 17, M8
     - 61, M9
     - 51, M10
     - −45, M8
   * - 1
     - 92, M6
     - 77, M6
     - 101, M6
     - 98, M6
     - 33, M8
   * - 2
     - 104, M6
     - 86, M6
     - 117, M6
     - 111, M5
     - 56, M8
   * - 3
     - 100, M8
     - 72, M8
     - 123, M9
     - 123, M5
     - 0, M8

With VIN 50 mV from VOFF at setting 5, the class-AB control devices MABN and MABP of every design,
the first included, leave saturation, by up to 123, 178 and 212 mV in attempts 1 to 3. Through the
settle bench's largest step at setting 5, M1, M2, M5 and M6 stay in saturation in all three attempts
and M7 keeps at least 29 µA, where in the first design M7's current falls to about zero at every
corner. M8 leaves saturation on the edge in every attempt.

.. list-table:: opamp_step: settling_ns, pm_dm and pm_cm (degrees) at each corner
   :header-rows: 1

   * - Design
     - tt
     - ss_hot
     - ff_cold
     - sf
     - fs
   * - first
     - 8.58, 71.3, 66.0
     - 9.82, 73.4, 70.4
     - 6.91, 65.3, 55.5
     - 7.55, 71.1, 64.0
     - 9.79, 72.7, 72.1
   * - 1
     - 6.83, 69.5, 62.5
     - 11.21, 70.2, 62.7
     - 5.59, 65.9, 57.6
     - 6.60, 69.0, 60.2
     - 9.43, 69.0, 63.0
   * - 2
     - 10.92, 74.0, 65.5
     - 13.02, 71.8, 63.9
     - 8.56, 73.3, 64.2
     - 10.08, 71.0, 61.4
     - 9.09, 80.3, 71.0
   * - 3
     - 8.37, 71.6, 64.6
     - 10.24, 71.9, 64.6
     - 6.51, 69.9, 62.3
     - 8.84, 71.0, 62.4
     - 10.96, 72.8, 67.8

.. list-table:: Channel settle bench on the schematic: settling_ns at settings 3, 4 and 5
   :header-rows: 1

   * - Design
     - tt
     - ss_hot
     - ff_cold
     - sf
     - fs
   * - 1
     - 12.6, 12.8, 14.3
     - 16.3, 15.7, 16.7
     - 10.4, 10.4, 11.4
     - 12.5, 12.6, 14.4
     - 12.7, 13.0, 14.4
   * - 2
     - 9.4, 12.4, 18.5
     - 16.1, 18.7, 22.6
     - 8.8, 9.6, 14.0
     - 14.1, 15.9, 18.2
     - 12.8, 11.7, 18.1
   * - 3
     - 12.9, 13.9, 16.3
     - 16.3, 16.8, 20.3
     - 10.4, 11.2, 12.6
     - 13.0, 14.3, 16.9
     - 13.4, 14.4, 16.3

Attempt 1 meets every row of the channel at every corner on the schematic, with the psrr bench run at
the nominal sample alone and not over the 30 mismatch samples. Its gain lies 3.77 to 4.03
at setting 4, its noise 74 to 104 µV, its linearity at most 0.58 %, its recovery at most 0.99 µs and
gate_v at most 1.08 V. Its power-down current at fs rises from 3.2 µA to 5.85 µA, and the hand
analysis of gain agrees within 3.66 %. It misses the tail ratio at ff_cold and fs, M8's 50 mV at fs,
60° of common-mode margin at ff_cold, and a schematic step fast enough for 10 ns once extracted. With
Xcc2 removed it settles at tt in 40.0, 22.9 and 12.5 ns at settings 3, 4 and 5, so the planted fault
still fails the row, but setting 5 now settles. Attempts 2 and 3 meet the ratio and the phase margins
but fail the channel's 20 ns at ss_hot.

For scale, an ideal op amp with a gain of 10⁴ and a pole at 300 kHz, in a scratch copy of the step
bench, settles in 8.21, 10.76, 6.07, 8.21 and 8.21 ns at the five corners, set by R_F·C_F. A scratch
run of attempt 2 with 100 pF on every bias node settled in 6.7, 10.3, 6.3, 7.6 and 8.6 ns against 10.9,
13.0, 8.6, 10.1 and 9.1 ns, so the bias nodes vfp, vfn and vbpc, which run at 10 µA, slow the larger
devices that they drive. Their currents cannot be raised through the present sizes alone, because the
mirrors share their sizes. At fs the low-threshold output device's V_SG of 0.40 to 0.45 V must hold the
saturation voltages of both M6 and M8.

Attempt 1 was also drawn by launchcells/opamp_layout.py from its sizes, in a scratch clone, and passed
drc, lvs and pex in ``signoff run signoff/channel.toml --only drc,lvs,pex`` with 259 MOS gates. Its
extraction holds 13,916 resistors, 9,359 of them on VSS among 379 nodes, against 5,873 on 252 for the
first design, so the larger devices enlarge the supply mesh that the run-cost step shrank. Its opamp_step
ran 80.0 s extracted against 2.8 s on its schematic, one after the other on one core at tt.

.. list-table:: Attempt 1 extracted: opamp_step (``signoff sim signoff/channel.toml opamp_step --samples 0``)
   :header-rows: 1

   * - Corner
     - settling_ns
     - pm_dm
     - pm_cm
   * - tt
     - 10.54
     - 66.2
     - 56.0
   * - ss_hot
     - 12.63
     - 67.0
     - 56.8
   * - ff_cold
     - 8.72
     - 63.3
     - 50.9
   * - sf
     - 10.67
     - 65.1
     - 53.5
   * - fs
     - 10.29
     - 66.5
     - 56.3

Extracted, attempt 1 settles in 8.7 to 12.6 ns, against 15.5 to 18.7 ns for the first design, but above
the 10 ns budget at four corners and with 50.9 to 56.8° of common-mode margin against 60°. With the
other drawn stages in the mixed netlist (``make mixed`` and ``signoff sim build/mixed/channel.toml settle
--schematic --samples 0`` in the scratch clone), the channel settled as below. The rising edge is the
slower everywhere, and at ff_cold it does not settle within its window at any setting, as with the first
design, while the falling edge settles in 12.4 to 14.8 ns there. The five corners ran at once, one
core each, and the run at sf reached signoff's 30-minute limit before setting 5.

.. list-table:: Attempt 1 in the mixed netlist: settling_ns at settings 3, 4 and 5 (the first design's in brackets)
   :header-rows: 1

   * - Corner
     - Setting 3
     - Setting 4
     - Setting 5
   * - tt
     - 22.0 (27.8)
     - 18.4 (30.8)
     - 28.9 (33.6)
   * - ss_hot
     - 22.9 (21.0)
     - 22.6 (25.7)
     - 24.6 (35.8)
   * - ff_cold
     - 40 (40)
     - 40 (40)
     - 40 (40)
   * - sf
     - 19.7 (17.2)
     - 18.4 (27.4)
     - none (31.2)
   * - fs
     - 28.8 (34.5)
     - 31.3 (36.0)
     - 33.1 (37.3)

Second design: kept sizes
=========================

The kept sizes came from two further rounds of attempts on the schematic at the five corners, each
recorded with the tail ratio, the least saturation margin, the step bench, the channel's settle bench
and the supply current. A scratch bench solved the channel at VIN = VOFF = 0.3, 0.4 and 0.5 V at gain
settings 3 to 5 and printed each op amp's tail over its top sources and every signal-path device's
V_DS − V_DSAT. It is not kept. The attempts went in this order:

* Sources of L = 0.5 µm with 12.5 µm fingers brought the tail under 0.8 of each source at every
  corner. Floating devices sized to their replicas' current density took MFN out of triode, and a
  higher PMOS cascode gate with a narrower MOP gave M8 its 50 mV at fs. The phase margins then fell to
  54 to 58°.
* A larger Xcc1 and Xcc2 restored the margins. Less tail current broke the channel's settling at ss_hot
  and setting 5 (22.2 ns), and so did a narrower MOP (21.0 and 22.3 ns).
* Each top source was split into two devices of five fingers, which lowered its saturation voltage, and
  a sink with less gate area on the mirror node took about 3 ns off the extracted step.
* With Xcc1 at 10 µm the settle bench no longer caught the loss of Xcc2 (12.9, 13.0 and 11.9 ns at tt).
  Xcc1 of 6 µm restores it.
* The loop gain in place at 100 kHz had fallen to 29.8 dB (sf), because the 0.15 µm PMOS cascodes limit
  the resistance at gp. Cascodes of 0.3 µm with a longer MB4 and shorter top sources raised it to at
  least 41.8 dB, and Xcc2 of 27.5 µm kept the in-place margin. Cascodes of 0.25 µm with NMOS cascodes
  of 0.5 µm gave 39.0 dB and slowed the step.

The two rounds are listed below with the worst figure of the five corners. Round one started from the
first design's sizes, and round two from round one's sizes with the sink of b22. The full tables of each attempt were kept
in the scratch clones, not in the repository.

.. list-table:: Second study, round one: worst of the five corners on the schematic
   :header-rows: 1

   * - Attempt
     - From
     - Change
     - Tail ratio, greatest
     - Least margin, mV
     - Step at tt and ss_hot, ns
     - Least pm, degrees
     - Loop gain at 10 kHz, least, dB
     - Outcome
   * - b1
     - first design
     - tail 12/1/8, source 12.5/0.5/8, branch devices widened
     - 0.880
     - −37 MFN
     - 6.22, 10.62
     - 61.8
     - 37.7
     - MFN in triode
   * - b2
     - b1
     - bias branches at 30 µA, floating devices at the replicas' density
     - 0.765
     - −91 M8
     - 8.22, 10.93
     - 54.9
     - 36.9
     - M8 in triode at fs
   * - b3
     - b2
     - out_p 6, pcascode 12.5/0.15/8, bias_pcascode 2.5, bias_ncascode 1/1
     - 0.776
     - 32 M8
     - 8.36, 10.99
     - 55.8
     - 35.1
     - M8 32 mV at fs
   * - b4
     - b3
     - out_p 5, tail 12/0.7/8
     - 0.780
     - 56 M8
     - 8.45, 11.08
     - 54.4
     - 34.1
     - phase margin 54.4°
   * - b5
     - b4
     - cc1 10 µm, cc2 26 µm
     - 0.780
     - 56 M8
     - 7.10, 10.02
     - 66.4
     - 34.1
     - every row met; channel 18.4 ns (sf, setting 5)
   * - b6a
     - b5
     - bias_p 2.2
     - 0.751
     - 48 M6
     - 7.27, 10.11
     - 66.8
     - 33.6
     - M6 48 mV at ss_hot
   * - b6b
     - b5
     - tail 11/0.7/8
     - 0.716
     - 52 M8
     - 7.37, 10.12
     - 68.0
     - 33.6
     - channel 22.2 ns (ss_hot, setting 5)
   * - b7
     - b5
     - out_p 4.5, cc1 12 µm, cc2 24 µm
     - 0.751
     - 50 M6
     - 6.95, 9.81
     - 61.2
     - 32.6
     - channel 21.0 ns (ss_hot, setting 5)
   * - b8
     - b7
     - bias_pcascode 2.3, cc1 10 µm, cc2 26 µm
     - 0.749
     - 55 M8
     - 7.19, 9.91
     - 64.8
     - 32.8
     - channel 22.3 ns (ss_hot, setting 5)
   * - b9
     - b8
     - out_p 5
     - 0.749
     - 41 M8
     - 7.27, 10.12
     - 66.7
     - 33.8
     - M8 41 mV at fs
   * - b10
     - b9
     - source 12.5/0.5/5, two devices each
     - 0.729
     - 38 M8
     - 7.25, 10.10
     - 66.4
     - 34.1
     - M8 38 mV at fs
   * - b11
     - b10
     - bias_pcascode 3
     - 0.735
     - 46 M6
     - 7.24, 10.07
     - 66.6
     - 33.5
     - M6 46 mV at ss_hot
   * - b12
     - b10
     - bias_pcascode 2.75
     - 0.733
     - 56 M6
     - 7.25, 10.09
     - 66.5
     - 33.7
     - every row met; channel 18.3 ns (sf, setting 5)
   * - b13
     - b12
     - ncascode 12.5/0.25/2
     - 0.733
     - 56 M6
     - 7.84, 10.85
     - 67.7
     - 33.4
     - fewer n-channel fingers; step slower
   * - b16
     - b12
     - float_p 10.5/0.35/2, float_n 7.5/0.25/2
     - 0.733
     - 56 M6
     - 7.14, 10.01
     - 66.3
     - 33.8
     - loss of Xcc2 no longer fails the channel (13.0 ns at tt)
   * - b17
     - b16
     - cc1 6 µm
     - 0.733
     - 56 M6
     - 7.25, 10.32
     - 66.4
     - 33.8
     - extracted 10.2 to 13.6 ns, pm_cm 58.7° (sf)
   * - b18
     - b17
     - cc2 28 µm
     - 0.733
     - 56 M6
     - 7.49, 10.29
     - 70.8
     - 33.8
     - channel 21.7 ns (ss_hot, setting 5)
   * - b19
     - b18
     - tail 12.5/0.7/8
     - 0.739
     - 51 M6
     - 7.49, 10.31
     - 70.4
     - 33.6
     - extracted 10.9 to 14.6 ns
   * - b20
     - b17
     - sink 9.1/0.35/4
     - 0.733
     - 56 M6
     - 7.66, 10.50
     - 67.9
     - 33.6
     - extracted 10.5 ns (tt); 7,589 VSS resistors
   * - b21
     - b17
     - sink 6.5/0.25/4
     - 0.734
     - 51 M7
     - 7.86, 10.59
     - 69.2
     - 33.4
     - extracted 7.6 to 13.4 ns; 6,134 VSS resistors
   * - b22
     - b21
     - sink 10.4/0.3/3
     - 0.734
     - 56 M6
     - 7.78, 10.56
     - 68.5
     - 33.5
     - extracted 7.6 to 13.4 ns, pm_cm 59.95° (sf)
   * - b23
     - b22
     - cc2 27 µm
     - 0.734
     - 56 M6
     - 7.83, 10.54
     - 70.7
     - 33.5
     - extracted 8.0 to 14.0 ns; loop gain about 34 dB

.. list-table:: Second study, round two, from b23 at first: worst of the five corners on the schematic, in-place figures with C_F across the whole string
   :header-rows: 1

   * - Attempt
     - Change
     - Loop gain in place at 100 kHz, least, dB
     - In-place margin, least, degrees
     - Tail ratio, greatest
     - Least margin, mV
     - Step at tt and ss_hot, ns
     - Outcome
   * - c1
     - PMOS cascodes 12.5/0.3/8
     - 31.7
     - 63.6
     - 1.015
     - −86, M6
     - 10.98, 11.87
     - M5 and M6 in triode
   * - c2
     - and bias_pcascode 2.75/0.5
     - 41.1
     - 53.9
     - 0.744
     - 33, M5
     - 7.77, 10.49
     - margins
   * - c3
     - cascodes at 0.25 µm, NMOS cascodes at 0.5 µm
     - 39.0
     - 52.3
     - 0.745
     - 26, M5
     - 9.02, 11.31
     - slower, margins
   * - c4
     - c2 with top sources 20 µm wide
     - 40.7
     - 52.9
     - 0.700
     - 51, M8
     - 7.74, 10.49
     - refused by the latch-up reach
   * - c5
     - c4 with MB4 narrower
     - 39.4
     - 52.8
     - 0.697
     - 35, M8
     - 7.75, 10.51
     - margins
   * - c6
     - c4 with MB4 wider
     - 41.3
     - 53.1
     - 0.703
     - 52, M5
     - 7.73, 10.47
     - in-place margin
   * - c7
     - c6 with cc2 30 µm
     - 41.3
     - 59.9
     - 0.703
     - 52
     - 8.38, 11.03
     - step too slow
   * - c8
     - c6 with cc2 28 µm
     - 41.3
     - 55.7
     - 0.703
     - 52
     - 7.85, 10.51
     - refused by the latch-up reach
   * - c9
     - top sources 13/0.4, bias_p narrower
     - 42.4
     - 57.1
     - 0.801
     - 59
     - 7.90, 10.63
     - tail ratio
   * - c10
     - c9 with bias_p 2.7
     - 40.8
     - 56.7
     - 0.763
     - 50
     - 7.95, 10.65
     - no margin on saturation
   * - c11
     - c9 with bias_p 2.8
     - 41.8
     - 56.9
     - 0.786
     - 56
     - 7.92, 10.64
     - channel 18.7 ns
   * - c12
     - c11 with cc2 27 µm
     - 41.8
     - 54.2
     - 0.786
     - 56
     - 7.80, 10.58
     - in-place margin
   * - c13
     - c11 with cc2 27.5 µm
     - 41.8
     - 55.6
     - 0.786
     - 56, M5
     - 7.84, 10.59
     - kept

.. list-table:: Kept sizes on the schematic (``signoff sim signoff/channel.toml BENCH --schematic --samples 0``)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - sf
     - fs
   * - tail over top source (at most 0.8)
     - 0.713
     - 0.675
     - 0.786
     - 0.673
     - 0.752
   * - least V_DS − V_DSAT at rest, mV (at least 50)
     - 70, M5
     - 65, M6
     - 77, M5
     - 56, M5
     - 61, M8
   * - in-place margin, least of settings and modes, degrees (at least 55)
     - 64.6
     - 66.7
     - 61.4
     - 65.5
     - 63.1
   * - in-place loop gain at 100 kHz, least, dB (at least 40)
     - 43.6
     - 41.8
     - 47.8
     - 42.2
     - 42.5
   * - channel settling at settings 3, 4 and 5, ns (at most 20)
     - 12.7, 14.0, 14.3
     - 12.8, 17.4, 18.2
     - 9.7, 10.5, 12.7
     - 13.2, 14.2, 14.6
     - 12.3, 13.9, 14.2

The tail ratio and the saturation margins are from the scratch bench, the in-place figures from
benches/loop.sp and the channel's settling from benches/settle.sp, with the gain network's C_F split as
a compensated divider (the channel reference, Gain selection). The hand analysis of gain, with the loop
gain in place, agrees with the simulated gain within 1.16 to 1.53 % (``make analysis``). The op amps
draw 1.04 to 1.15 mA each.

Budgets of the second design
============================

The second design was judged against five budgets. Two hold and three do not.

.. list-table:: Budgets of the second design, extracted figures at each corner
   :header-rows: 1

   * - Budget
     - tt
     - ss_hot
     - ff_cold
     - sf
     - fs
   * - extracted op-amp step, ns (at most 10)
     - 13.78
     - 13.46
     - 10.56
     - 13.80
     - 14.15
   * - extracted pm_dm and pm_cm, degrees (at least 60)
     - 67.4, 63.2
     - 66.8, 62.1
     - 67.2, 62.6
     - 66.4, 60.9
     - 68.7, 65.5
   * - in-place margin on the mixed parts, least, degrees (at least 55)
     - 55.6
     - 57.9
     - 51.5
     - 56.4
     - 54.2
   * - in-place loop gain at 100 kHz on the mixed parts, least, dB (at least 40)
     - 43.3
     - 41.3
     - 47.4
     - 42.1
     - 41.1
   * - mixed netlist's settling at settings 3, 4 and 5, ns (at most 16)
     - 18.8, 21.1, 22.7
     - 18.4, 26.0, 30.2
     - 14.8, 16.0, 20.0
     - 19.2, 21.5, 23.9
     - 18.8, 21.0, 22.6

The extracted step is from ``signoff sim signoff/channel.toml opamp_step --samples 0``, the in-place
figures from ``signoff sim signoff/channel.toml loop --samples 0``, which substitutes the extractions of
lc_opamp, lc_bias, lc_gm, lc_protect and lc_gain, and the mixed netlist's settling from ``make mixed``
and ``signoff sim build/mixed/channel.toml settle --schematic --samples 0``. The loop gain and the
extracted phase margins hold at every corner. The extracted step misses 10 ns at every corner, the
margin in place misses 55° at ff_cold and fs, and the mixed netlist misses 16 ns everywhere but at
settings 3 and 4 at ff_cold. It also misses the settling row's 20 ns at settings 4 and 5 at every
corner but setting 4 at ff_cold.

Attempt b23 of the study, with 0.15 µm PMOS cascodes, drawn and extracted, stepped in 10.85, 13.99,
7.97, 11.13 and 10.66 ns, faster than the kept sizes at four corners, but its loop gain in place was
about 34 dB. In the mixed netlist it settled in 19.2, 21.5 and 22.9 ns at tt, 18.6, 26.4 and 30.1 ns at
ss_hot and 19.1, 21.4 and 22.9 ns at fs, within 0.4 ns of the kept sizes. The mixed netlist's settling
therefore does not follow the op amp's own extracted step. The first design with the transconductor's
IBIAS capacitor settled in the mixed netlist in 16.9 to 24.8 ns at tt, 20.2 to 28.8 ns at ss_hot and
21.9 to 27.2 ns at fs (the channel reference, Mixed netlist and run cost). The budgets are kept with
these figures, and the settling of the mixed netlist stays open for the channel's layout step, which
must find where the extractions spend the time.

Each missed budget has at least three recorded attempts. The extracted step was drawn and run for
attempt 1 of the first study (8.7 to 12.6 ns), b17 (10.2 to 13.6 ns), b19 to b23 (best b21 and b22,
7.6 to 13.4 ns) and the kept sizes (10.6 to 14.2 ns). At ss_hot no op amp can meet 10 ns on this
bench: an ideal op amp in a scratch copy settles in 10.76 ns there, set by the bench's R_F·C_F. The
faster drawings keep 0.15 µm PMOS cascodes, whose loop gain in place is about 34 dB against the 40 dB
that the hand analysis needs, so the kept sizes trade about 1 to 3 ns of extracted step for the loop
gain. The margin in place on the extractions was run with the first op amp and C_F across the whole
string (39.2° least at tt), with the first op amp and the divider (42.6°, ff_cold) and with the kept
sizes and the divider (51.5°, ff_cold). The mixed netlist was run with the first design (16.9 to
28.8 ns at tt, ss_hot and fs), b23 (18.6 to 30.1 ns) and the kept sizes (14.8 to 30.2 ns).

The extracted lc_opamp holds 8,168 resistors, 5,733 of them on VSS among 243 nodes and 1,680 on AVDD
among 197, against 8,517, 5,873 on 252 and 1,875 on 223 for the first design, so its supply networks
are no larger. It draws 145 MOS gates, against 153.

Split compensation and the dropped-capacitor fault
==================================================

The two capacitors do not act alike. Xcc2 closes the compensating loop around the NMOS output
device, which has the larger transconductance (about 5 mS against 3 mS for the PMOS at tt), through
the NMOS cascode into gn. Xcc1 acts through the PMOS cascode on gp, and gp reaches gn only through
the floating class-AB control, a path of a few kΩ at the first design's branch current of 49 µA. This explanation is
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
from both op amps, and removing Xcc1 is a weakness that the planted fault cannot show.

The study was repeated for the second design's sizes (cc1 6 µm, cc2 27.5 µm) at the five corners, in a
scratch clone whose netlists had Xcc1 removed. The step bench settled in 7.92, 10.73, 5.32, 7.79 and
8.20 ns at tt, ss_hot, ff_cold, sf and fs, against 7.84, 10.59, 5.16, 7.79 and 8.00 ns intact, with
phase margins of 70.6° or more. The channel's settle bench settled in 9.3 to 17.9 ns, within its
20 ns. The loss of Xcc1 thus still passes, and the listed miss stays. With Xcc1 of 10 µm the loss of
Xcc2 no longer failed the channel's settling (12.9, 13.0 and 11.9 ns at tt at settings 3, 4 and 5),
so Xcc1 is 6 µm, with which the channel without Xcc2 settles in 40.0, 40.0 and 12.3 ns at tt, and the
planted fault fails the settling row.

Checks of the benches
=====================

tests/test_opamp.py runs the step bench at tt with an ideal one-pole op amp (gain 10⁴, pole at
300 kHz) in place of lc_opamp. R_F and C_F agree within 5 % with the kit's model cards
(rcon + L·rsheet of res_high_po_1p41 and camimc·W·L + cpmimc·2(W + L) of the MiM). With the ideal
op amp the closed loop is first-order in R_F·C_F, and both edges settle within 10 % of the
first-order time for a 0.5 ns ramp. In one run of run_ideal_step from tests/test_opamp.py outside
pytest the formula gave 8.01 ns and the bench 8.21 ns. With one edge given a 3 ns ramp, in either
order, settling_ns follows the slower edge. The slow ramp starts where the 0.5 ns one does, so that
the rising edge's window ends before the falling ramp begins, and the expected time is counted from
the bench's 50 % point.

With C_F enlarged to a time constant near 4.6 ns both edges settle inside their windows as the
first-order time says, and with one near 18 ns both count as 40 ns. The final value is the output at
the end of the window, so a first-order tail counts as the whole window only while it still moves by
more than the band in the window's last nanosecond, which needs a time constant above about 8 ns.
Between about 6 ns and 8 ns it reads 36 ns to 39 ns. A loop that settles in 20 ns, the channel's
limit, is within a millionth of its step at the end of the window, so the effect is negligible
there. The same tests check that each schematic holds only kit devices and that the two
compensation capacitors are separate named instances on the nodes given above.

The split bench is run at tt with the same ideal op amp, whose split capacitors hang outside its
loop. Its intact settling agrees with the step bench's within 0.05 ns, and removing either capacitor
moves settling by less than 2 %. A second stand-in holds its dominant pole with one split capacitor
against two poles near 1 GHz, and limits its output with a tanh so that it cannot diverge. Without
that capacitor the loop oscillates and the bench prints 98 ns, and without the other it settles as
the intact one does. Both assignments of Xcc1 and Xcc2 are run, so the test fails if either alter
misses its capacitor.

The same file runs the start-up bench at tt with behavioural stand-ins for lc_bias and lc_opamp
whose bias current and output recover with single time constants. recover_pd_us comes within 5 % of
the slower of the two first-order recoveries, and recover_ramp_us within 10 %, with either signal
the slower one. The bench without the start-up circuit gives 99 with a stand-in that needs its
injector. With a stand-in that starts without it, the bench gives the intact recovery after PD
falls, within 5 % of 0.2 µs · ln 100. A stand-in whose bias current ends at 0.9 µA, or whose output
ends at 17.5 mV, gives 99 in the start-up bench, and one at 1.1 µA or 22.4 mV recovers. In each of
the four benches a cell instance with missing ports or an unknown cell makes the test fail.

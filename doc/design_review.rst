=============
Design review
=============

This document is the review table of launchcells. It lists the findings
R1 to R9 of the design review of the architecture and gives the state of
each in this repository. Each row names the failing case, its severity, the
fix adopted in the architecture of launchcells or the reason for none, and
the testbench or run that covers it. Further tables hold three cases from a
second review of the architecture, the findings F1 to F3 of the second round
of the design review, and the classes of primitive sizes that failed DRC or
LVS. The items that the design review of the architecture found to be no
fault are not listed.

The primitives are built and signed off: the Tcl writer for Magic, the
common-centroid degenerated pair, the 1:10 long-L mirror, the resistor and
MiM arrays and the two guard rings, with the ring check and the resistor
width check. The sensor-bias sink and the level shifter are laid out and
signed off at the five sensor-bias corners, and R5, C3 and F1 give those
runs. The op amp and the bias exist as schematics, characterised at the
five channel corners, and R3, R9 and C2 give those runs. The other circuit
parts that the findings R1 to R9, C1 and F2 concern do not exist yet, so
their covering testbenches have not been run.


Findings of the design review
=============================

The failing cases are stated briefly. The design review of the architecture
gives each with its figures and corners. Corner names are those of the locked
specification.

.. list-table:: Findings R1 to R9 and their state
   :header-rows: 1
   :widths: 14 28 8 28 22

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by, and state
   * - R1, noise budget optimistic
     - With the first starting values, 250 µA of follower current and
       R_D of 2 kΩ, the transconductor core alone gives up to 195 µV of
       channel-referred noise at ss_hot against the 150 µV limit. The kit's
       nfet_01v8 has a thermal excess factor near 2, and the NMOS fold sinks
       carry most of the noise with a flicker corner near 1 MHz.
     - High
     - Adopted in the architecture of launchcells, Noise budget. I_SF is
       raised to 500 µA and R_D lowered to 1 kΩ, the fold current is kept
       near 50 µA, and the fold sinks run at large overdrive with long
       channels or are degenerated. Every current source is sized for its
       flicker corner, and the budget is taken from the kit's own .noise.
     - The noise bench on the channel schematic at all five corners, then
       the noise row on the extracted channel.

       Not run yet. The transconductor, the channel and the noise bench do
       not exist.
   * - R2, G_m formula incomplete
     - The ideal formula leaves out body effect, output conductance and the
       fold. The simulated G_m lies 13 to 27 % below it, gain setting 4
       falls to about 3.2 at ss_hot, sf and tt, and the hand analysis misses
       its 5 % agreement at every corner. The back-termination moves the
       far-end gain by a further 8 % between corners.
     - High
     - Adopted in the architecture of launchcells, Transconductor. The
       hand analysis uses the formula given there, which includes g_mb,
       g_ds and the fold fraction k, with every term read from the
       operating point. The R_F taps are set from the simulated G_m, with
       gain setting 4 centred at 4.0 at tt.
     - The hand-analysis test in ``launchcells/analysis.py`` against the ac
       bench at all five corners within 5 %, and the three gain rows.

       Not run yet. ``launchcells/analysis.py``, the transconductor and the
       ac bench do not exist.
   * - R3, dropped compensation capacitor may not fail settling
     - Each op-amp output drives about 100 Ω, so the class-AB stage has a
       gain near one and the split capacitors mostly load its input nodes.
       A macromodel with one capacitor removed settles no slower than the
       intact one and keeps ample phase margin. The planted fault would then
       fail only a design with little settling margin.
     - High
     - Adopted in the architecture of launchcells, Op amp. The capacitors
       are sized as the least that gives margin in both the differential
       and the common-mode load. The op-amp step must show on the schematic
       at tt, ss_hot and sf that removing either capacitor takes settling
       past 20 ns. Where no honest sizing does so, the fault stays open on
       the pending list with this finding, and the design is not weakened
       to catch it.
     - The settle bench on the op-amp schematic, intact and with each
       capacitor removed, then the compensation_cap_dropped fault in the
       channel sign-off.

       Run on the op-amp schematic with the opamp_step bench at all five
       corners (doc/opamp_bias.rst, Results). Intact, settling is 8.90 to
       11.64 ns with 68° or more of phase margin. Without Xcc2 (to the NMOS
       cascode source) no corner settles within 97 ns. Without Xcc1 (to the
       PMOS cascode source) settling is 7.63 to 11.78 ns, so the finding
       holds for Xcc1. Four sizings of the pair at tt, ss_hot and sf show
       that a larger Xcc1 slows the intact op amp past 14 ns before the
       loop depends on it. Open: the fault's patch is not written, and it
       can fail settling only by dropping Xcc2.
   * - R4, input range above the follower's headroom
     - The follower's source sits 0.80 to 0.90 V above its gate. At an
       input of 0.7 V the I_SF source leaves saturation at sf, tt and
       ff_cold, G_m moves by up to 15 % and the transconductor alone
       reaches 0.9 % nonlinearity. Every bench rested at 0.5 V, so none
       would have shown it.
     - Medium
     - Adopted in the architecture of launchcells, Transconductor, and in
       the locked limits. VOFF spans 0.3 to 0.5 V with VIN within 50 mV
       of it, the rest level is 0.4 V, and the gain, linearity and PSRR
       rows are printed at input levels of 0.3, 0.4 and 0.5 V.
     - The ac and dc benches at the three input levels at every corner.

       Not run yet. The channel and the ac and dc benches do not exist.
   * - R5, sink compliance short of the channel's input
     - The sink's output is the sensor's output and thus also VIN, so it
       must hold its current down to the channel's lowest input. A ×10
       thick-oxide mirror sized for 0.6 V of compliance sinks 10.5 % too
       little at 0.3 V and 25.5 % too little at 0.2 V at 3 mA, and the
       sink row was tested only from 0.6 V upwards.
     - High
     - Adopted in the architecture of launchcells, Sensor-bias sink and
       level shifters, and in the locked limits. The sink row is held at
       ISNK of 0.25, 0.6, 1.8 and 3.3 V, and the mirror's output devices
       are sized for a saturation voltage near 0.12 V at 3 mA at ss_hot.
     - The sink bench at every sensor-bias corner, ss_low_supply included.

       Fixed. ``signoff run signoff/sensor_bias.toml`` runs the sink bench
       on the extracted sink at all five sensor-bias corners
       (doc/sensor_bias.rst, Results). At 0.25 V the error is −1.56 to
       −3.76 %, the largest at ss_low_supply and 3 mA. The row's figure,
       the error of largest magnitude, is 4.53 to 5.70 %, at 1 mA and
       3.3 V, against ±10 %. The output units' saturation voltage is
       0.11 V at 3 mA at ss_hot on the schematic (sink_op bench). The
       mirror_one_to_five fault fails the row.
   * - R6, noise row void at ff_cold through the gain switch
     - A fully-on nfet_g5v0d10v5 switch at L = 0.5 µm returns a noise
       figure of NaN at ff_cold, and at sf for widths of 10 µm or more. A
       NaN from any device voids the channel's noise figure at that corner.
     - High
     - Adopted in the architecture of launchcells, Gain selection. The gain
       switches use L of at least 2 µm, where the model stays finite. They
       carry no signal current, so their on-resistance adds under
       1 nV/√Hz.
     - The noise bench at ff_cold and sf on the channel schematic, then on
       the extracted channel.

       Not run yet. The gain switches and the noise bench do not exist.
   * - R7, CI run budget does not close
     - The first benches needed about 178 ngspice runs, each spending
       several seconds loading the kit's models, with long transients and
       five faults that each rebuilt the whole project. This comes to about
       78 minutes on 2 cores against the 60 minute limit.
     - High
     - Adopted in the architecture of launchcells, Benches and Run budget,
       and in the locked limits. Figures of one bench share its runs, the
       two stretch transients run at tt only, and ``make`` has one target
       for each cell, so a patched copy rebuilds only what its patch
       touches. ``.ci/run`` prints the time of each step.
     - The timed ``.ci/run`` on 2 cores, first when the channel is
       extracted.

       Partly exercised. ``.ci/run`` already prints the time of each step,
       but the channel's runs do not exist yet, so the budget is not
       measured.
   * - R8, spur bench measured no supply spur
     - The register's only outputs are the channel's select lines. Toggling
       them switches the gain, which is no spur, and holding them leaves
       DVDD without current, so the spur row would pass without measuring
       anything. Dividing every amplitude by the gain at 100 kHz also reads
       about 11 % high at 50 MHz.
     - Medium
     - Adopted in the architecture of launchcells, Supply rejection beside
       logic. The register is clocked at 50 MHz and rewritten with the
       gain-4 code, a clock buffer and an 8-bit data bus with stated loads
       draw current from DVDD, and each spur is divided by the gain at its
       own frequency. The bench prints the DVDD current and the gain
       setting.
     - The spur bench, whose DVDD current must be non-zero and whose gain
       setting must stay at 4.

       Not run yet. The register, its XSPICE model and the spur bench do
       not exist.
   * - R9, settling budget worked at the typical corner
     - At ss_hot R_F·C_F is 31 % larger than at tt, so a pole placed at
       100 MHz at tt falls to 77 MHz and alone needs more than 14 ns. With
       an op amp 30 % slower at ss_hot the falling edge takes about 22 ns
       against the 20 ns limit.
     - Medium
     - Adopted in the architecture of launchcells, Settling budget. The
       R_F·C_F pole is held at 100 MHz or more at ss_hot, about 130 MHz at
       tt, and the op-amp loop with its 100 Ω load and the capacitance of
       its inverting input is made at least three times faster.
     - The settle bench on the op-amp schematic at tt and ss_hot in the
       op-amp step, then the settling row on the extracted channel.

       Run on the op-amp schematic with the opamp_step bench. R_F·C_F is
       1.158 ns at tt and 1.526 ns at ss_hot (32 % larger), a pole at
       137 MHz and 104 MHz. Settling of the op-amp pair into the far-end
       load is 10.67 ns at tt and 11.64 ns at ss_hot, and 8.90 to 11.33 ns
       at the other corners. The loop's unity-gain frequency is 97 to
       146 MHz, below three times the R_F·C_F pole, because C_F itself is in
       the loop, and the settling figure is what the budget holds. Open:
       the transconductor's output capacitance is not in this bench, and
       the extracted settling row is not run.


Cases from a second review
==========================

A second review of the architecture, made by reading it and without
simulation, found the three cases below. Each held for the architecture as
read. The rule in each row is the one that the part must follow when it is
built.

.. list-table:: Cases C1 to C3 and their state
   :header-rows: 1
   :widths: 14 34 34 18

   * - Case
     - Failing case
     - Rule for the part
     - State
   * - C1, sensor node can put 3.3 V on the 1.8 V input gates
     - ISNK and VIN are one node. When reset clears SINK_EN, the sensor
       follower's output can rise towards 3.3 V while VIN drives the
       1.8 V oxide of the pfet_01v8 follower gates. No row would show it,
       because the channel benches keep VIN at or below 0.55 V and the sink
       bench has no channel.
     - The channel input must survive VIN at 3.3 V, for example through a
       thick-oxide nfet with its gate at AVDD in series with the follower
       gates at VIN and a matching one at VOFF. A bench must check the internal
       gate voltage with VIN at 3.3 V.
     - Not built yet. On the pending list.
   * - C2, bias start-up and power-down release not tested
     - The self-biased beta multiplier has a stable state at zero current.
       Benches that start from a solved operating point with PD low cannot
       show a weak or missing start-up circuit. Nor can they show the
       opposite fault, a start-up circuit that keeps injecting current
       while PD is high.
     - A transient bench at every corner ramps AVDD from zero and then
       pulses PD. The bias and the output must recover within a stated
       time, and the start-up circuit must be disabled while PD is high.
     - Built for lc_bias feeding lc_opamp (bias_startup bench, all five
       corners, doc/opamp_bias.rst). Recovery takes 0.07 to 0.09 µs after
       PD falls and is complete by the end of the ramp. With the start-up
       injector removed the loop stays at zero current at every corner.
       AVDD current with PD high is 0.001 to 3.2 µA. The start-up circuit's
       pull-up is off and its drive held at VSS while PD is high. The
       channel's startup bench is still on the pending list.
   * - C3, level shifter not tested at its worst supply and process
     - The pull-downs are weakest with slow NMOS and low DVDD, and the
       loads strongest with fast PMOS and high VDDIO. DVDD and VDDIO are
       separate supplies, so DVDD at 1.62 V with VDDIO above 3.3 V can
       occur. The architecture sized the shifter only at ss with 1.62 V and
       3.0 V.
     - The shifter is sized for the slow NMOS and fast PMOS corner at
       −40 °C with DVDD at 1.62 V and VDDIO at 3.6 V, and that case is in
       the flip test. The case named sf for that corner, but in this kit sf
       is fast NMOS and slow PMOS (F1), so the locked corner is
       fs_cold_split.
     - Fixed. The shifter bench runs on the extracted shifter at every
       sensor-bias corner, fs_cold_split included (doc/sensor_bias.rst,
       Results). With 200 fF on each output Y reaches its far rail in
       4.13 to 6.18 ns on the rising edge and 1.75 to 4.22 ns on the
       falling edge, the slowest falling edge at fs_cold_split. The
       weak_shifter_pulldown fault fails the flip row.


Findings of the second round
============================

The second round of the design review covered the input protection, the
start-up bench and the shifter corner that C1 to C3 added to the
architecture.

.. list-table:: Findings F1 to F3 and their state
   :header-rows: 1
   :widths: 14 28 8 28 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by, and state
   * - F1, shifter corner used the kit's easiest process case
     - In this kit's model library sf is fast NMOS and slow PMOS, and fs
       the opposite. At −40 °C with DVDD at 1.62 V and VDDIO at 3.6 V the
       thick-oxide pull-down over load current ratio is 0.68 at sf and 0.29
       at fs. A cross-coupled shifter with a width ratio of 2.25 flips at
       ss_low_supply and at sf and never at fs.
     - High
     - The locked corner is fs_cold_split (fs, −40 °C, DVDD 1.62 V, VDDIO
       3.6 V), copied into signoff/sensor_bias.limits.toml, and the
       shifter's pull-down to load width ratio must exceed about 2.5 with
       margin.
     - The shifter bench at every sensor-bias corner, fs_cold_split
       included.

       Fixed. The pull-downs are four times as wide as the loads, and the
       extracted shifter flips at all five corners (C3). On the schematic
       at fs_cold_split with this design's loads of 1.5 µm and 200 fF on
       each output, a width ratio of 2.0 flips only after 23 ns and 2.4
       after 11 ns, both past the 10 ns limit, and 3.0 flips in 7 ns, so
       the need for a ratio above about 2.5 holds here too. These runs
       are ``signoff sim signoff/sensor_bias.toml shifter --schematic
       --corner fs_cold_split`` with the pull-down width changed
       (doc/sensor_bias.rst, Level shifter).
   * - F2, protected input node floats
     - Only gates hang on the node between the input pass gate and the
       followers, so with VIN at 3.3 V the pass gate's subthreshold current
       keeps charging it. Its settled voltage depends on the simulator's
       minimum conductance and on the length of a transient, so the
       input_stress row would pass or fail by the bench's settings.
     - Medium
     - A bleeder from each inner node to VSS, a long-L nfet_01v8 with its
       gate at AVDD that needs no bias and stays on in power-down, matched
       on VOFF. The stress figure is taken from a DC operating point.
     - The stress bench at every channel corner.

       Not run yet. The channel and the stress bench do not exist.
   * - F3, a 120 µm thick-oxide pass gate has no model
     - The kit's ngspice model library bins nfet_g5v0d10v5 only up to
       100 µm of total width, and w = 101 µm with nf = 10 or w = 120 µm
       with nf = 12 stop ngspice with "could not find a valid modelname".
       The primitives checked DRC and LVS at every accepted size but not
       the models' range.
     - Low
     - Every device refuses a total width w·nf above 100 µm and an L above
       20.2 µm, the end of the continuous library's bins, in both the
       layout function and the netlist writer. The pass gate is to be two
       devices of 60 µm.
     - tests/test_sizes.py refuses both failing sizes and accepts 100 µm.
       An operating point of each was run here once with both model
       libraries: both sizes simulate with the continuous library that
       signoff loads and stop with the library in libs.tech/ngspice, which
       takes w = 100 µm with nf = 10.

       Fixed in the primitives. The pass gate and the channel benches do
       not exist yet.


Size classes of the primitives
==============================

A random draw of primitive sizes found the classes P1 to P3, each judged by
``signoff run --only drc,lvs``. After their fixes, ten more sizes at the
edges of the accepted ranges were drawn once and judged the same way, and
four of them failed. These became P4 to P7. Every class is now covered by the
cells listed in the primitives reference under Cells at the edges, which
``signoff run signoff/primitives.toml`` holds clean in DRC, LVS and
extraction, and by refusal tests in tests/test_sizes.py.

.. list-table:: Size classes P1 to P7 and their state
   :header-rows: 1
   :widths: 14 32 32 22

   * - Class
     - Failing case and cause
     - Fix
     - Covered by, and state
   * - P1, transistor W or L off the 0.01 µm grid
     - lc_pair with L = 0.175 µm or 0.305 µm and lc_mirror_1to10 with
       W = 6.445 µm and L = 0.185 µm failed LVS. The generators draw each
       device about its centre on the 5 nm grid, so W and L are drawn
       rounded to 0.01 µm. The same holds for resistor lengths and MiM
       sizes.
     - Every W and L off the 0.01 µm grid is refused, with the size Magic
       would draw, by the layout function and the netlist writer. The
       default resistor array length is now written 7.55 µm, which Magic
       drew for 7.545 µm.
     - Fixed. lc_pair_grid_short, lc_pair_grid_wide and lc_mirror_grid
       hold the drawn sizes.
   * - P2, MiM units near 2.2 µm long
     - The A and B metal5 tracks of a row lay 1.6 µm above and below the
       units' centre. A unit shorter than about 4 µm left its via4 beyond
       its top plate (metal4 spacing, unconnected units), and the tracks of
       neighbouring rows overlapped (TA shorted to TB).
     - One track in each gap between rows, A and B in turn, each unit
       joined by a via4 in the gap and a metal4 jog from its plate, and a
       row pitch that holds the via4 pad with 0.4 µm of metal4 spacing on
       each side.
     - Fixed. lc_mim_array_short, lc_mim_array_short_wide and
       lc_mim_array_short_row. The failing sizes are off the grid, so the
       cells hold the sizes Magic drew for them.
   * - P3, res_high_po_0p35 arrays
     - The via1 area over each segment end was inset 0.1 µm from each side
       of a 0.25 µm wide end, which left 0.05 µm, and Magic draws no cut
       there. Every segment end was a net of its own.
     - The via1 area is widened to one whole cut where the end is
       narrower, and the Tcl writer refuses any contact area smaller than
       one cut.
     - Fixed. lc_res_array_narrow, lc_res_array_narrow_dummies,
       lc_res_array_narrow_odd and lc_res_array_narrow_series.
   * - P4, res_high_po at its shortest length
     - lc_pair_one_finger and lc_res_array_single at l = 0.5 µm failed
       P+poly.1a. The generator draws the body 0.16 µm shorter than l, so
       0.34 µm against 0.35 µm.
     - Resistor lengths under 0.51 µm are refused.
     - Fixed. Both cells are signed off at l = 0.51 µm, and 0.5 µm is a
       refusal test.
   * - P5, fingers beyond the taps' latch-up reach
     - lc_pair with w = 25 µm and nf = 4 failed LU.3, and a thick-oxide
       mirror with w = 50 µm and nf = 2 failed LU.2, because the ring is the
       cell's only tap.
     - The ring drawing refuses any transistor whose diffusion lies 15 µm
       or more from the centre line of the ring's licons. This distance
       matched Magic's rule when drawn at the limit, clean at w = 9.81 µm
       and failing LU.3 at 9.82 µm for four pair fingers.
     - Fixed. lc_pair_wide_fingers and lc_mirror_thick_wide hold the
       widest accepted fingers, and the next 0.01 µm is a refusal test.
   * - P6, narrow long MiM units
     - lc_mim_array with w = 2 µm and l = 30 µm failed via3.1 + 2·via3.4: a
       via4 over a 1.6 µm wide top plate cut its MiM contact into slivers.
     - The fix of P2 keeps every via4 off the MiM contact. Its first form
       spaced the via pads 0.3 µm from the plates, which failed met4.5b on
       plates wider than 3 µm, so the spacing is 0.4 µm.
     - Fixed. lc_mim_array_narrow_tall.
   * - P7, thick-oxide pair
     - lc_pair accepted pfet_g5v0d10v5 and drew it in a thin-oxide n-well
       ring, which failed diff/tap.19.
     - The pair accepts pfet_01v8 and pfet_01v8_lvt only.
     - Fixed. A refusal test.


States
======

The tables use the following states:

Not run yet
   The part that the finding concerns is not built, and the testbench or
   run that covers it does not exist. No figure for the finding has been
   produced in this repository.

Partly exercised
   Part of the fix is in place and runs in this repository, but the figure
   that the finding concerns is not yet produced.

Not built yet. On the pending list.
   The part that the case concerns is not built and appears on the
   project's pending list. The rule applies when the part is designed.

Fixed
   The fix is in place, and the tests and sign-off runs named in the row
   pass in this repository.

A row changes state only when its covering testbench or run has been run in
this repository. Its state then records the result of that run against the
locked limits.

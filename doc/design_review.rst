=============
Design review
=============

This document is the review table of launchcells. It lists the findings
R1 to R9 of the design review of the architecture and gives the state of
each in this repository. Each row names the failing case, its severity, the
fix adopted in the architecture of launchcells or the reason for none, and
the testbench or run that covers it. A second table holds three cases from a
second review of the architecture. The items that the design review of the
architecture found to be no fault are not listed.

Only the primitives are built so far: the Tcl writer for Magic, the
common-centroid degenerated pair, the 1:10 long-L mirror, the resistor and
MiM arrays and the two guard rings, with the ring check and the resistor
width check. None of the parts that the findings concern exists yet, so no
covering testbench or run has been run.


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

       Not run yet. The op amp, the settle bench and the fault's patch do
       not exist.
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

       Not run yet. The sink and the sink bench do not exist. The 1:10
       mirror primitive built so far is the nfet_01v8 version, not the
       sink's mirror.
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

       Not run yet. The op amp, the channel and the settle bench do not
       exist.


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
     - Not built yet. On the pending list.
   * - C3, level shifter not tested at its worst supply and process
     - The pull-downs are weakest with slow NMOS and low DVDD, and the
       loads strongest with fast PMOS and high VDDIO. DVDD and VDDIO are
       separate supplies, so sf at −40 °C with DVDD at 1.62 V and VDDIO at
       3.3 V can occur. The architecture sizes the shifter only at ss with
       1.62 V and 3.0 V.
     - The shifter is sized for sf at −40 °C with DVDD at 1.62 V and VDDIO
       at 3.3 V or more, and that case is added to the flip test.
     - Not built yet. On the pending list.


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

A row changes state only when its covering testbench or run has been run in
this repository. Its state then records the result of that run against the
locked limits.

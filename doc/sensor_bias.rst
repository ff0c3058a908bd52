==================================
Sensor-bias sink and level shifter
==================================

The sink (lc_sensor_sink) biases the image sensor's output source follower, whose output is also the
channel's VIN. It sinks ten times a setting current, which an external resistor from ISET to ground
draws from VDDIO. The level shifter (lc_level_shifter) turns a 1.8 V logic line into a 3.3 V one. The
sink holds one shifter for SINK_EN, and the channel's gain switches will use further ones.

Both cells are laid out, and their layouts and netlists are written from the same sizes by
``python -m launchcells`` from launchcells/sink.py and launchcells/shifter.py. Every device is a
thick-oxide kit device, so each cell lies in one thick-oxide region inside one closed outer substrate
ring. The substrate rings are the cell's only substrate ties, and all of them are on VSS. ``signoff
run signoff/sensor_bias.toml`` signs both off at the five sensor-bias corners, on the extracted
netlists, together with nine further shifter cells at other sizes, which it holds to DRC and LVS.

Sink
====

An external resistor from ISET to ground draws the setting current I_SET from VDDIO through the
diode MPA. Its copy MPB passes the same current into the diode MNI of the n-channel mirror, whose ten
output units MNO1 to MNO10 sink 10·I_SET at ISNK. I_SET of 0.1 to 0.3 mA sets ISNK to 1 to 3 mA.

The sink is on while SINK_EN is high. The shifter turns SINK_EN into YB at VDDIO level. With YB low
the switch MPS connects the sources of MPA and MPB to VDDIO. With YB high MPS opens, so the external
resistor pulls ISET to ground and draws no current, and MNOFF holds the mirror's gates at VSS, so that
ISNK sinks nothing and can rise to 3.3 V.

ISNK must hold its current from the channel's lowest input, 0.25 V, up to 3.3 V. The output units are
sized for a saturation voltage of 0.11 V at 3 mA at ss_hot, and their channel length of 1.5 µm keeps
the rise of the current towards 3.3 V within about 6 %. MPA and MPB are 4 µm long to keep down the
error that the larger source-drain voltage of MPB adds. Each unit of the mirror is eight devices. The
eight devices of MNI are spread along the row, one after each five output devices, so that MNI sees
the same gradient as the outputs.

.. list-table:: Ports of lc_sensor_sink
   :header-rows: 1

   * - Port
     - Function
   * - ISET
     - Setting input. A resistor from ISET to ground sets I_SET, and ISNK sinks 10·I_SET.
   * - ISNK
     - Sink output to the sensor follower and VIN. Holds its current from 0.25 V to 3.3 V.
   * - SINK_EN
     - Enable at DVDD level. High turns the sink on.
   * - DVDD
     - Supply of the shifter's input inverter, 1.62 V to 1.98 V.
   * - VDDIO
     - Supply of the reference and the shifter's loads, 3.0 V to 3.6 V.
   * - VSS
     - Ground, the sources of the mirror and the substrate ring.

.. list-table:: Sizes of lc_sensor_sink (W is the total width of one device)
   :header-rows: 1

   * - Devices
     - Type
     - W (µm)
     - L (µm)
     - Fingers
     - Devices in parallel
   * - MPS, VDDIO switch
     - pfet_g5v0d10v5
     - 100
     - 0.5
     - 8
     - 1
   * - MPA, ISET diode, and MPB, its copy
     - pfet_g5v0d10v5
     - 100
     - 4
     - 8
     - 2 each
   * - MNI, mirror input
     - nfet_g5v0d10v5
     - 100
     - 1.5
     - 4
     - 8
   * - MNO1 to MNO10, mirror outputs
     - nfet_g5v0d10v5
     - 100
     - 1.5
     - 4
     - 8 each
   * - MNOFF, gate clamp
     - nfet_g5v0d10v5
     - 1
     - 0.5
     - 1
     - 1
   * - Dummies
     - as the row
     - 100
     - as the row
     - as the row
     - 2 per row

The layout is one strip 1034 µm long and 30 µm high, and signoff gives its area as 31609 µm². The
shifter is at its left end. The reference row follows in its own VDDIO well ring, with MPS beside the
interleaved MPA and MPB (ABBA) between dummies. The mirror row fills the rest, with 88 devices of
25 µm fingers between two dummies. Its source and output buses are 12 µm and 9 µm of metal2 with
metal3 over them, and the VSS and ISNK ports are at the middle of the row. The strip's height is set
by the latch-up reach of the ring's taps, which every n-channel diffusion must lie within. The sink is
extracted with wire resistance, because the mirror's ratio depends on the drop along the source bus.

Level shifter
=============

An inverter on DVDD drives the pull-down MN2 with the complement of A, while A drives MN1. The
cross-coupled loads MP1 and MP2 restore the high side to VDDIO. Y follows A and YB is its complement.
The inverter is built of thick-oxide devices too, so that the whole cell lies in one thick-oxide region
with one ring. Its p-channel device sits in its own well at DVDD, and the loads in a well at VDDIO.

The pull-downs are weakest at slow NMOS and low DVDD, and the loads strongest at fast PMOS and high
VDDIO. In this kit fs is the slow NMOS and fast PMOS corner, so fs_cold_split (fs, −40 °C, DVDD
1.62 V, VDDIO 3.6 V) is the hardest case. The pull-downs are four times as wide as the loads. On the
schematic at fs_cold_split with 200 fF on each output, a ratio of 1.6 never flips, 2.0 flips in 23 ns
and 2.4 in 11 ns, all past the 10 ns limit, while 3.0 flips in 7 ns. Those runs changed
ShifterSizes.pulldown and ran ``signoff sim signoff/sensor_bias.toml shifter --schematic --corner
fs_cold_split``.

.. list-table:: Ports of lc_level_shifter
   :header-rows: 1

   * - Port
     - Function
   * - A
     - Input at DVDD level.
   * - Y
     - Output at VDDIO level, high when A is high.
   * - YB
     - Complement of Y.
   * - DVDD
     - Supply of the input inverter and body of its p-channel device.
   * - VDDIO
     - Supply and body of the loads.
   * - VSS
     - Ground and substrate ring.

.. list-table:: Sizes of lc_level_shifter
   :header-rows: 1

   * - Devices
     - Type
     - W (µm)
     - L (µm)
   * - MI1, inverter n-channel
     - nfet_g5v0d10v5
     - 1
     - 0.5
   * - MI2, inverter p-channel
     - pfet_g5v0d10v5
     - 3
     - 0.5
   * - MN1 and MN2, pull-downs
     - nfet_g5v0d10v5
     - 6
     - 0.5
   * - MP1 and MP2, loads
     - pfet_g5v0d10v5
     - 1.5
     - 0.5

The layout is 25.9 µm by 30.6 µm, and signoff gives its area as 792 µm². The n-channel devices sit in
a row at the bottom inside a substrate ring of their own, and the two wells above them, with a routing
channel below, between and above, and metal4 jumpers on the right. The cell's outer substrate ring
encloses all of it. Every source and drain stripe of every finger has its own riser to its net's
track. The gate contacts of a device's fingers are joined in metal1 on the side that faces the middle
channel, and the riser lands on the middle finger's contact. The n-channel devices are spaced 1.92 µm
apart, so that the row grows with their widths across the fingers.

In the middle channel the gate risers of MI1 and MN1 and the one of MI2 all end on A's track, from
below and from above. The DVDD well therefore moves right from its first place, in steps of 5 nm,
until the riser of MI2 lies at least 0.6 µm from the other two. At the default sizes it stays in its
first place. AB's track lies below A's, so that the riser of MN2, which ends on AB's track, never
reaches the risers that come down from the wells.

Accepted sizes
--------------

ShifterSizes gives W of one finger, L and the number of fingers of each pair of devices. The netlist
writer and the layout accept every size that the kit and its models accept, and refuse the rest with
a message that names the limit:

* W of at least 0.42 µm, the kit's least thick-oxide width.
* L from 0.5 µm, the kit's least thick-oxide length, to 20.19 µm, because the continuous model library's last
  bin ends below 20.2 µm.
* A total width W·nf of at most 100 µm, where the models end.
* Each size on the generator's 0.01 µm grid.

In addition, every diffusion must lie less than 15 µm from the taps of its ring (LU.2 and LU.3). The
n-channel row and each well have a ring of their own, so the taps lie above and below every device.
Fingers up to 26.51 µm wide (n-channel) and 26.39 µm wide (p-channel) are therefore accepted at any L
and number of fingers. A wider finger is accepted only where the device is narrow enough across its
fingers for a side of its ring to reach it, such as a pull-down of 100 µm in one finger. The layout
function measures each distance and refuses a device that lies too far. The netlist is still written
for such a size, because the limit belongs to the layout.

The cells below are built by ``make`` and signed off in signoff/sensor_bias.toml beside the default
shifter. Signoff holds them to DRC and LVS, and the benches run on the default shifter only.

.. list-table:: Shifter cells at the edges of the accepted sizes, each Size(W, L, fingers)
   :header-rows: 1

   * - Cell
     - Sizes that differ from the default
     - Size (µm)
   * - lc_level_shifter_fingers
     - every device of 0.42 µm fingers: MI1 (0.42, 0.5, 2), MI2 (0.42, 0.5, 3), MN1 and MN2
       (0.42, 0.5, 4), MP1 and MP2 (0.42, 0.5, 2)
     - 29.1 by 22.4
   * - lc_level_shifter_tall
     - MN1 and MN2 (100, 0.5, 1), the widest total width
     - 25.9 by 124.6
   * - lc_level_shifter_wide
     - MI2 (26.39, 20.19, 2), MN1 and MN2 (26.51, 20.19, 3), the widest fingers that the taps reach
       across devices of the longest L
     - 136.8 by 74.5

The six cells lc_level_shifter_draw_1 to lc_level_shifter_draw_6 hold sizes from a random draw with
W from 0.42 to 20 µm, L from 0.5 to 1.5 µm and up to four fingers. Each of them was drawn with DRC
errors and LVS mismatches before every finger was wired and the n-channel devices were spaced by
their widths. All six are now accepted and signed off.

.. list-table:: Sizes of the drawn random cells, each Size(W, L, fingers)
   :header-rows: 1

   * - Cell
     - MI1
     - MI2
     - MN1 and MN2
     - MP1 and MP2
   * - lc_level_shifter_draw_1
     - (3.6, 0.82, 3)
     - (7.49, 1.44, 1)
     - (18.21, 1.09, 2)
     - (0.95, 0.7, 1)
   * - lc_level_shifter_draw_2
     - (2.32, 1.1, 2)
     - (4.31, 1.19, 1)
     - (12.75, 0.81, 1)
     - (2.63, 1.02, 3)
   * - lc_level_shifter_draw_3
     - (1.35, 1.48, 4)
     - (2.05, 1.47, 1)
     - (3.84, 1.29, 4)
     - (1.71, 0.66, 1)
   * - lc_level_shifter_draw_4
     - (3.35, 0.6, 4)
     - (3.09, 0.54, 1)
     - (3.98, 1.34, 4)
     - (4.24, 0.9, 1)
   * - lc_level_shifter_draw_5
     - (1.81, 1.12, 2)
     - (7.89, 1.02, 1)
     - (4.95, 1.22, 3)
     - (1.32, 1.04, 3)
   * - lc_level_shifter_draw_6
     - (0.89, 0.96, 4)
     - (2.98, 1.06, 1)
     - (16.47, 0.75, 3)
     - (1.41, 0.55, 2)

The sink draws its shifter with the same code. Its top channel is raised above the reference's well
where the shifter is shorter than the default, so that the VDDIO riser still ties the well and the
YB riser comes down to the switch's gate bus. A sink with the shifter of lc_level_shifter_fingers
was DRC- and LVS-clean in a scratch run of signoff's drc and lvs checks, which CI does not repeat;
before the top channel was raised, LVS found the reference's well unconnected there. A shifter taller than the default is refused in the
sink: the sink's substrate ring grows with it, and a pull-down of 6.5 µm in place of 6 µm already
puts the mirror row's first dummy 15.04 µm from the ring's taps.

Benches
=======

.. list-table:: Benches of signoff/sensor_bias.toml
   :header-rows: 1

   * - Bench
     - What it does
     - Figures
   * - sink
     - For each setting of 1, 2 and 3 mA, an ideal current source of a tenth of the setting first finds
       the voltage across the diode at ISET. The resistor that draws that current from VDDIO through
       the diode, (VDDIO − V_diode)/I_SET, then replaces the source. ISNK is held at 0.25, 0.6, 1.8 and
       3.3 V in turn, and each point's error of the ISNK current against ten times the ISET current is
       printed.
     - sink_error_pct, the error of largest magnitude with its sign (row sink_current); error_*,
       vdiode_* and rset_*_kohm of each point.
   * - shifter
     - A rises at 20 ns and falls at 80.2 ns with 0.2 ns edges. Each output carries 200 fF, about
       the gate of the sink's VDDIO switch.
     - flipped, 1 when Y is within 10 % of its far rail 10 ns after the 50 % point of each edge of A
       (row shifter_flip); static_na, the larger VDDIO current of the two states, each averaged over
       the last 10 ns before the next edge (row shifter_static); t_rise and t_fall, the delays to
       90 % and 10 % of VDDIO.
   * - sink_op
     - The operating point with 0.3 mA into ISET and ISNK at 0.25 V, then with SINK_EN low and ISNK at
       3.3 V. Characterisation only, on the schematic, because it reads a device's saturation voltage.
     - vdsat_mv of one output unit, vgs_mv of the mirror, switch_mv across MPS, sink_ma; off_sink_na
       and off_vddio_na with the sink off.

Results
=======

The figures of the sink and shifter benches below are from ``signoff run signoff/sensor_bias.toml`` on
the extracted netlists (spec/values.csv and each corner's run.log in build/signoff/sensor_bias). Every
row is met at every corner.

.. list-table:: Sink error in % against 10·I_SET, extracted, by setting and ISNK voltage
   :header-rows: 1

   * - Corner
     - Setting
     - 0.25 V
     - 0.6 V
     - 1.8 V
     - 3.3 V
     - R_SET (kΩ)
   * - tt
     - 1 mA
     - −1.69
     - 1.00
     - 3.40
     - 5.32
     - 19.31
   * - tt
     - 2 mA
     - −2.53
     - 0.35
     - 2.63
     - 4.35
     - 8.79
   * - tt
     - 3 mA
     - −3.14
     - −0.04
     - 2.19
     - 3.80
     - 5.38
   * - ss_hot
     - 1 mA
     - −1.56
     - 1.18
     - 3.47
     - 5.25
     - 19.47
   * - ss_hot
     - 2 mA
     - −2.52
     - 0.50
     - 2.69
     - 4.30
     - 8.77
   * - ss_hot
     - 3 mA
     - −3.24
     - 0.08
     - 2.24
     - 3.75
     - 5.30
   * - ff_cold
     - 1 mA
     - −1.86
     - 0.79
     - 3.39
     - 5.54
     - 19.08
   * - ff_cold
     - 2 mA
     - −2.59
     - 0.18
     - 2.60
     - 4.50
     - 8.81
   * - ff_cold
     - 3 mA
     - −3.09
     - −0.18
     - 2.16
     - 3.92
     - 5.47
   * - ss_low_supply
     - 1 mA
     - −2.68
     - −0.09
     - 2.43
     - 4.53
     - 15.19
   * - ss_low_supply
     - 2 mA
     - −3.30
     - −0.58
     - 1.76
     - 3.62
     - 6.83
   * - ss_low_supply
     - 3 mA
     - −3.76
     - −0.89
     - 1.37
     - 3.09
     - 4.13
   * - fs_cold_split
     - 1 mA
     - −1.65
     - 0.99
     - 3.57
     - 5.70
     - 22.51
   * - fs_cold_split
     - 2 mA
     - −2.42
     - 0.34
     - 2.74
     - 4.62
     - 10.52
   * - fs_cold_split
     - 3 mA
     - −2.94
     - −0.03
     - 2.28
     - 4.03
     - 6.62

The row's figure, the error of largest magnitude, is 5.70 % at fs_cold_split, and 4.53 % to 5.54 % at
the other corners, all at 1 mA and 3.3 V. The limit is ±10 %.

.. list-table:: Level shifter, extracted, with 200 fF on each output
   :header-rows: 1

   * - Corner
     - Rising edge (ns)
     - Falling edge (ns)
     - Flipped
     - Static VDDIO current, worse state (nA)
   * - tt
     - 5.12
     - 2.12
     - 1
     - 0.0136
   * - ss_hot
     - 6.17
     - 2.57
     - 1
     - 0.0898
   * - ff_cold
     - 4.13
     - 1.74
     - 1
     - 0.0067
   * - ss_low_supply
     - 5.85
     - 3.07
     - 1
     - 0.0060
   * - fs_cold_split
     - 5.58
     - 4.19
     - 1
     - 0.0072

Each delay runs from the 50 % point of A to 90 % of VDDIO on Y for the rising edge and to 10 % for
the falling edge. The static current is the stretch row's figure, against 100 nA. The extracted netlist
holds no diode between a well and the substrate, so the figure leaves out the leakage of the VDDIO
well.

.. list-table:: Operating points of the sink, schematic
   :header-rows: 1

   * - Corner
     - V_DSAT of an output unit (mV)
     - V_GS of the mirror (mV)
     - Drop across MPS (mV)
     - ISNK (mA)
     - ISNK, off (nA)
     - VDDIO, off (nA)
   * - tt
     - 94.7
     - 871
     - 41.2
     - 2.92
     - 0.93
     - 0.038
   * - ss_hot
     - 111.1
     - 836
     - 50.0
     - 2.91
     - 12.8
     - 0.119
   * - ff_cold
     - 75.7
     - 914
     - 31.8
     - 2.92
     - 0.27
     - 0.030
   * - ss_low_supply
     - 75.9
     - 970
     - 38.5
     - 2.90
     - 0.27
     - 0.027
   * - fs_cold_split
     - 76.0
     - 1004
     - 30.0
     - 2.92
     - 0.27
     - 0.034

These are from ``signoff sim signoff/sensor_bias.toml sink_op --schematic --corner CORNER``. The first
four columns are taken with 0.3 mA into ISET from an ideal current source and ISNK at 0.25 V. V_DSAT
is the model's saturation voltage. ISNK is 3 % short of 3 mA here, as the sink bench's errors at
0.25 V are. The last two columns are taken with SINK_EN low, 5.4 kΩ from ISET to ground and ISNK at
3.3 V.

Checks
======

``signoff run signoff/sensor_bias.toml`` holds both cells to DRC in the kit's KLayout deck and in
Magic's full rules, to LVS, and to the three rows above on the extracted netlists at every corner. Its
two planted faults are patches in tests/faults/ applied to a copy of the project, and each rebuilds
schematic and layout alike:

.. list-table:: Planted faults
   :header-rows: 1

   * - Fault
     - Patch
     - Row that must fail
   * - mirror_one_to_five
     - The mirror gets five output units in place of ten.
     - sink_current
   * - weak_shifter_pulldown
     - The shifter's pull-downs are a tenth as wide (0.6 µm).
     - shifter_flip

``make rings`` runs the ring check on every cell. It finds five closed rings in the sink (the outer
substrate ring, the shifter's row ring and three well rings) and four in each shifter cell, with every
transistor inside one. The
cells hold no resistor, so the resistor width check does not apply. A ring's latch-up reach is
checked for the transistors that it taps, the n-channel ones for a substrate ring and the p-channel
ones in a well ring.

tests/test_sensor_bias.py checks the netlists' structure and ratios, that each layout holds the same
devices as its netlist, that every finger's stripes and gate contacts are wired, that MI2's gate riser
keeps its clearance, that the sink's top channel lies above its reference well, and the refusal of
sizes that cannot be drawn. The shifter's accepted sizes are tested beside the primitives' ones in
tests/test_sizes.py, each with the last accepted size and the first refused one. It also compares the shifter's
static current with the leakage of its two off devices, MN2 and MP1 with A high, simulated alone with
VDDIO across each at ss_hot. The two agree within 0.1 % (0.0890 nA on the schematic), against a
tolerance of 20 %. tests/test_sensor_bias_benches.py runs both benches with ideal stand-in cells: a
negative and a positive worst sink error, each kept with its sign, errors just past ±10 %, a 1:5 and
an exact mirror, a slow rising and a slow falling edge, edges 50 ps either side of the 10 ns limit,
the larger static current in either state, and stand-ins that are garbled or lack a port, which must
fail.

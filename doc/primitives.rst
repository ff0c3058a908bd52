==========
Primitives
==========

The primitives are the matched structures from which the channel is built. Each is a Python function
of its sizes in launchcells/ that returns a placed cell and, from the same sizes, a SPICE subcircuit
in netlists/. Every device comes from Magic's sky130 device generators without a device-level guard
ring. The cell draws its own ring, wiring and port labels, so that matched devices share one ring and
one orientation. Sizes are in micrometres, and every coordinate lies on the 5 nm grid. Every device
W and L lies on the 0.01 µm grid, because the generators draw each device about its centre on the
5 nm grid and would draw any other size rounded. A size that a primitive cannot draw clean, or that
the kit's models do not cover, is refused with a LayoutError that names its limit, by the layout
function and the netlist writer alike, before Magic draws the cell. Accepted sizes lists the limits.

All layouts are built by ``make`` into build/gds and signed off with
``signoff run signoff/primitives.toml``. The figures in this document come from that run and from
``signoff sim signoff/primitives.toml BENCH --corner CORNER``, both on the netlists that signoff
extracts from the layouts.

Layout scheme
=============

Transistors are placed in rows of unit devices. Each unit is framed in metal1: the generator's gate
contacts above and below the fingers are joined by a bar on each side and by a rail at each end of
the unit. Drains and sources leave on metal2 buses that cross the fingers, with one via1 on each
finger stripe of the bus's net. Gate buses run above or below the row and are reached by metal1
stubs from the bars. Dummy units are covered whole in metal1 and tied to the ring.

Every cell is enclosed by one closed ring of tap, contacts, local interconnect and metal1. A p+ tap
ring ties the substrate, and an n-well tap ring ties an n-well that covers its whole interior. The
contacts run along the middle of the 0.6 µm tap band as single licon and mcon cuts at most 0.6 µm
apart, with a cut at each corner. A ring whose shorter side is under 1.27 µm inside keeps a
continuous band of cuts at Magic's pitch. Single cuts keep the extracted supply networks small,
because extraction makes every cut a node between tap, local interconnect and metal1.

The ring is the cell's only tap, so every diffusion inside must lie less than 15 µm from the nearest
of the ring's licons (LU.2, LU.3). The ring drawing takes this distance as the hypotenuse of the
distance to the middle of the tap band and half the cut pitch, measures it for every transistor and
refuses fingers that reach farther.

Degenerated pair
================

lc_pair holds the two pfet_01v8 source followers of a transconductor and the degeneration resistor
R_D between their sources. Each follower is four unit devices. The units are arranged ABBA in the
upper row and BAAB in the lower row, so that both followers share one centroid, with a dummy unit at
each end of both rows. R_D is a single res_high_po segment beside the rows. Everything lies in one
n-well, tied by the ring to WELL, which is also the followers' body.

.. list-table:: Ports of lc_pair
   :header-rows: 1

   * - Port
     - Function
   * - GA, GB
     - gates of followers A and B
   * - SA, SB
     - sources of followers A and B, joined by R_D
   * - DA, DB
     - drains of followers A and B
   * - WELL
     - n-well, the followers' body and the dummies

.. list-table:: Sizes of lc_pair (PairSizes)
   :header-rows: 1

   * - Size
     - Default
     - Meaning
   * - device
     - pfet_01v8
     - follower transistor, pfet_01v8 or pfet_01v8_lvt
   * - w, l, nf
     - 7.5, 0.15, 4
     - finger width, length and fingers of one unit; a follower is four units, 120 µm wide
   * - resistor
     - res_high_po_2p85
     - R_D segment
   * - resistor_l
     - 7.52
     - R_D length, 1.00 kΩ at tt

The pair bench feeds 500 µA into each source, holds the drains at 0.2 V and the gates at 0.4 V,
and gives the pair's transconductance G_m, the differential drain current over the differential
gate voltage, on the extracted netlist. The pair_op bench reads one follower's g, g_mb and g_ds from
the schematic's operating point, with R_D from a resistor of the same model and length, and
recomputes G_m as 2g/((g + g_mb + g_ds)·R_D + 2), the transconductor's formula with k = 1.

.. list-table:: Transconductance of lc_pair (signoff sim signoff/primitives.toml, benches pair and pair_op)
   :header-rows: 1

   * - Corner
     - g
     - R_D
     - G_m, formula on the schematic
     - G_m, extracted
   * - tt
     - 5.72 mS
     - 1.000 kΩ
     - 1.259 mS
     - 1.255 mS
   * - ss_hot
     - 5.13 mS
     - 1.166 kΩ
     - 1.094 mS
     - 1.091 mS
   * - ff_cold
     - 6.55 mS
     - 0.836 kΩ
     - 1.465 mS
     - 1.459 mS

1:10 mirror
===========

lc_mirror_1to10 is one input unit and ten output units in a single row, with the input in the
middle, five outputs on each side and a dummy unit at each end. All units share the gate bus, which
is tied to the input's drain beyond the row. The sources and the ring are VSS.

.. list-table:: Ports of lc_mirror_1to10
   :header-rows: 1

   * - Port
     - Function
   * - IN
     - input current, drain and gate of the input unit
   * - OUT
     - output current, drains of the ten output units
   * - VSS
     - sources, dummies and ring

.. list-table:: Sizes of lc_mirror_1to10 (MirrorSizes)
   :header-rows: 1

   * - Size
     - Default
     - Meaning
   * - device
     - nfet_01v8
     - unit transistor; nfet_g5v0d10v5 draws a thick-oxide mirror with a thick-oxide tap ring
   * - w, l, nf
     - 5, 2, 2
     - finger width, length and fingers of one unit
   * - outputs
     - 10
     - output units

The OUT and VSS buses are 1 µm wide because each carries the whole output current. The mirror's
ratio is held by the mirror_ratio row of the specification, with 100 µA into IN and OUT held at the
voltage of IN. The cell is extracted with wire resistance (parasitics = "rc"), because the ratio
depends on the resistance of the source and output buses.

.. list-table:: Ratio of lc_mirror_1to10 (signoff run signoff/primitives.toml, mirror bench)
   :header-rows: 1

   * - Corner
     - Ratio
   * - tt
     - 10.022
   * - ss_hot
     - 10.019
   * - ff_cold
     - 10.027

Resistor array
==============

lc_res_array is a row of res_high_po segments of one width, joined in parallel by metal2 buses over
both ends or in series as a serpentine, with dummy segments at both ends tied to the ring. The
segment ends carry arrays of via1 cuts. The contact ends of a res_high_po_0p35 segment are only
0.25 µm wide on metal1, so the via1 area over them is widened to one whole cut. The defaults suit
the 50 Ω back-termination: ten 5.73 µm segments in parallel are 57.3 µm wide in all.

.. list-table:: Ports of lc_res_array
   :header-rows: 1

   * - Port
     - Function
   * - A, B
     - ends of the array
   * - SUB
     - substrate, ring and dummy segments

.. list-table:: Sizes of lc_res_array (ResArraySizes)
   :header-rows: 1

   * - Size
     - Default
     - Meaning
   * - resistor
     - res_high_po_5p73
     - segment model, which sets the width
   * - l
     - 7.55
     - segment length
   * - count
     - 10
     - active segments
   * - connection
     - parallel
     - parallel or series
   * - dummies
     - 1
     - dummy segments at each end

The res_array bench gives 50.04 Ω at tt (``signoff sim signoff/primitives.toml res_array --corner tt``
after the length was written as 7.55 µm, which Magic drew before), 58.47 Ω at ss_hot and 41.79 Ω at
ff_cold between A and B.
The sheet resistance of 319.8 Ω per square and the end resistance of 194.82 Ω·µm at each end, the
values that Magic's sky130 resistor generator uses, give 489 Ω for one segment and 48.9 Ω for ten.

``make density`` drives 5 mA, the largest current of the back-termination, through the default
array on its schematic at tt and holds each segment to 100 µA per µm of width. Each segment carries
500 µA, which is 87.26 µA/µm.

Metal width check
=================

The same ``make density`` holds the metal of lc_sensor_sink, lc_opamp and lc_bias to the kit's DC
current density. Every net whose devices carry more than 1 mA in all is judged, and each of its
recorded wires must carry no more than its width times the figure of its layer, each contact or via
array no more than its cuts times the figure of its cut. The figures are the DCCURRENTDENSITY AVERAGE
values, Iavg_max at Tj = 90 °C, of the kit's technology LEF
sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef under PDK_ROOT. The __min and
__max files of the same folder give the same figures.

.. list-table:: Current limits of the metal width check
   :header-rows: 1

   * - Layer
     - LEF layer
     - Limit
   * - m1, m2
     - met1, met2
     - 2.8 mA/µm
   * - m3, m4
     - met3, met4
     - 6.8 mA/µm
   * - m5
     - met5
     - 10.17 mA/µm
   * - mcon
     - mcon
     - 0.36 mA a cut
   * - via1
     - via
     - 0.29 mA a cut
   * - via2, via3
     - via2, via3
     - 0.48 mA a cut
   * - via4
     - via4
     - 2.49 mA a cut

A layout generator records what it draws with ``Cell.carry``, which paints nothing. Each record names
the net, the layer, the width across the current in nm or the number of cuts, the schematic's
devices whose currents add up in the wire, and the share of that sum that the wire carries. A trunk
carries the whole sum. A finger strap, the metal1 stripe of a generated device, carries the fingers
that it serves over all fingers of its device, counting the device's m units. An inner stripe serves
the two fingers beside it and an end stripe one, so an inner drain strap of a ten-finger device
carries a fifth of the device's current. A via array carries the share of the wire that it joins,
and its cuts are counted by the rule with which Magic fills a contact area in GDS
(``magic.cuts``). ``python -m launchcells wires CELL FILE`` writes the records, and
``python -m launchcells.metal WIRES CURRENTS`` judges them.

The currents come from a testbench for each cell under benches/density, run by ngspice on the
schematic netlist at tt with the kit's tt library, because extraction renumbers the devices. Each
writes the drain current of every transistor, and lc_bias also the current of its resistor, once for
each operating point. The largest absolute value of each device is taken. The outputs lie in
build/density/CELL.

.. list-table:: Operating points of the metal width check
   :header-rows: 1

   * - Cell
     - Testbench
     - Operating points
   * - lc_sensor_sink
     - sensor_sink.sp
     - ISET resistor found for 3 mA as in the sink testbench, ISNK at 0.25, 0.6, 1.8 and 3.3 V
   * - lc_opamp
     - opamp.sp
     - follower with 10 µA out of IBIAS, output at 1.15 V sourcing 2.5 mA into a current load, and
       at 0.65 V sinking 2.5 mA
   * - lc_bias
     - bias.sp
     - every output sinking from AVDD, PD low

A net's current is the sum of the currents of the devices named on its wires, each device counted
once. Nets of 1 mA or less are listed as not judged, and a cell with no net above 1 mA is reported
as such. The check fails when a wire is over its limit, and also when a file is missing or a line
does not read, a layer is unknown, a share lies outside (0, 1], a device named by a wire has no
current, or a current names a device of no wire. Every device of a testbench must therefore be named
by some wire of its cell.

The sink records its mirror row's ISNK and VSS buses on metal2, the via2 arrays and metal3 over
them, each output and input unit's finger straps and via1 columns, and the trunks of VDDIO, DVDD and
sw, so that every device of its schematic is named. Its VSS trunk also carries the level shifter and
the disable switch, which reach it through the ring and the right dummy. ``make density`` gives:

.. list-table:: Metal width check of lc_sensor_sink (``make density``)
   :header-rows: 1

   * - Net
     - Current
     - Judged
   * - ISNK
     - 3.1145 mA
     - yes
   * - VSS
     - 3.4176 mA
     - yes
   * - VDDIO
     - 0.60308 mA
     - no
   * - sw
     - 0.60308 mA
     - no
   * - DVDD
     - 3.2 fA
     - no

None of the 854 wires of ISNK and VSS is over its limit. The least margin is 87.64 %, in the 9 µm
metal2 bus of ISNK, which carries 3.1145 mA against 25.2 mA. An inner finger strap of the mirror
carries 2/32 of its device's 0.311 mA at ISNK = 3.3 V, 19.5 µA. The 1 mA rule leaves VDDIO
unjudged. The switch's 0.603 mA reaches the top channel through two via2 cuts, because the kit rates
one at 0.48 mA.

A layout that records no wires makes ``python -m launchcells wires`` fail for its cell, and
``make density`` then fails too, after every other check has run.

MiM array
=========

lc_mim_array holds two ratioed capacitors, A and B, built of equal cap_mim_m3_1 units in a core of
rows by columns. The units of A and B are placed point-symmetrically about the centre of the core,
so that both capacitors share one centroid, and the core is surrounded by a ring of dummy units. All
units share one metal3 bottom plate, BOT. The dummies' top plates are tied to BOT.

The top plates of A and B are joined by metal5 tracks that run in the gaps between rows, one track
in each gap. The gap below the first core row carries B, and the gaps above it carry A and B in
turn, so that each core row reaches one capacitor above it and the other below it. Each unit is
joined to the track of its capacitor by a via4 in the gap and a metal4 jog from its top plate. No
via4 lies over the MiM contact, which a via4 would cut into slivers narrower than via3.1 allows. The
A tracks end in a spine on the left and the B tracks in a spine on the right. The row pitch is at
least the top plate's height plus a via4 pad and 0.4 µm of metal4 spacing on each side, the spacing
that met4.5b asks of plates wider than 3 µm. It is kept for every unit size, which makes the pitch
0.19 µm longer than the unit and a 1 µm gap would.

.. list-table:: Default arrangement of the core
   :header-rows: 0

   * - B
     - A
     - B
     - B
   * - A
     - B
     - B
     - A
   * - B
     - B
     - A
     - B

.. list-table:: Ports of lc_mim_array
   :header-rows: 1

   * - Port
     - Function
   * - TA, TB
     - top plates of capacitors A and B
   * - BOT
     - common bottom plate and the dummies
   * - SUB
     - substrate ring

.. list-table:: Sizes of lc_mim_array (MimArraySizes)
   :header-rows: 1

   * - Size
     - Default
     - Meaning
   * - w, l
     - 6, 6
     - unit size
   * - rows, columns
     - 3, 4
     - core size
   * - a_units
     - 4
     - units of A; the rest of the core is B

The mim_array bench (``signoff sim signoff/primitives.toml mim_array --corner tt``) gives 340.1 fF
for A and 662.2 fF for B at tt, a ratio of 1.947. The area capacitance of 2 fF/µm² and the
perimeter capacitance of 0.19 fF/µm, the values that Magic's sky130 capacitor generator uses, give
76.6 fF for one unit, so 306 fF and 613 fF for the units alone. The difference is the metal5
tracks, spines and jogs, which add about the same to each capacitor and so pull the ratio below 2.

Guard rings
===========

lc_ring_p and lc_ring_n are the rings on their own, drawn around an empty box of 10 µm by 10 µm
(RingSizes). Their single ports are SUB and WELL.

Accepted sizes
==============

The limits on device sizes hold for every primitive that draws the device.

.. list-table:: Device sizes
   :header-rows: 1
   :widths: 22 38 40

   * - Size
     - Accepted
     - Limit
   * - transistor w, one finger
     - 0.42 µm or more, on the 0.01 µm grid
     - kit minimum; generators' grid
   * - transistor l
     - 0.15 µm (nfet_01v8, pfet_01v8), 0.35 µm (pfet_01v8_lvt) or 0.5 µm (nfet_g5v0d10v5,
       pfet_g5v0d10v5) up to 20.19 µm, on the 0.01 µm grid
     - kit minimum; the last bin of the continuous model library that the benches load ends below 20.2 µm
   * - transistor w·nf
     - 100 µm or less
     - the kit's ngspice model library has no bin beyond 100 µm of total width
   * - transistor nf
     - a whole number, 1 or more
     -
   * - res_high_po l
     - 0.51 µm or more, on the 0.01 µm grid
     - the generator draws the body 0.16 µm shorter than l (read from the .mag files that it wrote
       for all five widths at l = 0.5, 0.51 and 0.52 µm), and P+poly.1a needs 0.35 µm
   * - cap_mim_m3_1 w, l
     - 2 to 30 µm, on the 0.01 µm grid
     - kit minimum; the generator's largest

.. list-table:: Sizes of each primitive
   :header-rows: 1
   :widths: 18 18 34 30

   * - Primitive
     - Size
     - Accepted
     - Limit
   * - lc_pair
     - device
     - pfet_01v8, pfet_01v8_lvt
     - the ring and well are thin-oxide; a thick-oxide pfet breaks diff/tap.19
   * - lc_pair
     - w
     - 3.5 µm or more
     - four 0.5 µm source and drain buses cross each finger
   * - lc_pair
     - w, nf
     - every diffusion less than 15 µm from the ring's licons; at nf = 4, w up to 9.81 µm
     - LU.3
   * - lc_pair
     - resistor
     - any of the five res_high_po widths
     -
   * - lc_mirror_1to10
     - device
     - nfet_01v8, nfet_g5v0d10v5
     -
   * - lc_mirror_1to10
     - w
     - 3.4 µm or more
     - the IN, OUT and VSS buses cross each finger
   * - lc_mirror_1to10
     - w, nf
     - every diffusion less than 15 µm from the ring's licons; for nfet_g5v0d10v5 at nf = 2, w up to
       25.56 µm
     - LU.2
   * - lc_mirror_1to10
     - outputs
     - a whole number, 1 or more
     -
   * - lc_res_array
     - resistor
     - any of the five res_high_po widths
     -
   * - lc_res_array
     - count, dummies
     - whole numbers, count 1 or more, dummies 0 or more
     -
   * - lc_res_array
     - connection
     - parallel or series
     -
   * - lc_mim_array
     - rows, columns
     - whole numbers, 1 or more
     -
   * - lc_mim_array
     - a_units
     - 1 to rows·columns − 1, and even unless rows and columns are both odd
     - A and B must share the core's centre
   * - lc_ring_p, lc_ring_n
     - width, height
     - each 0.27 µm or more, and width·height 0.14 µm² or more
     - difftap.3 across the hole; m1.7, the area of a metal1 hole

The latch-up limit depends on how far the arrangement of units places a diffusion from the ring, so
the layout function measures it rather than holding w to a fixed number. A width refused at one
finger count can often be drawn as more fingers of less width. The widths given for four pair
fingers and two thick-oxide mirror fingers are the last accepted ones in tests/test_sizes.py, and
the cells lc_pair_wide_fingers and lc_mirror_thick_wide hold them clean of Magic's LU.2 and LU.3.

Cells at the edges
==================

Next to the defaults, signoff/primitives.toml signs off the cells below, built by ``make`` from the
sizes in launchcells/cells.py. The first ten hold the sizes of three classes that failed DRC or LVS
before their fixes. A size off the 0.01 µm grid is refused, so such a cell holds the size that
Magic drew for it.

.. list-table:: Extra cells of the primitives configuration
   :header-rows: 1
   :widths: 30 42 28

   * - Cell
     - Sizes
     - Edge
   * - lc_pair_grid_short
     - w = 4.07, l = 0.18, nf = 4, res_high_po_1p41, resistor_l = 16.09
     - just on the 0.01 µm grid
   * - lc_pair_grid_wide
     - w = 7.08, l = 0.31, nf = 6, res_high_po_1p41, resistor_l = 4.83
     - just on the 0.01 µm grid
   * - lc_mirror_grid
     - nfet_01v8, w = 6.45, l = 0.19, nf = 2
     - just on the 0.01 µm grid
   * - lc_mim_array_short
     - w = 5.11, l = 2.14, 3 by 3, 2 A units
     - units near 2.2 µm long
   * - lc_mim_array_short_wide
     - w = 11.26, l = 2.4, 3 by 5, 14 A units
     - units near 2.2 µm long
   * - lc_mim_array_short_row
     - w = 17.41, l = 2.18, 1 by 5, 2 A units
     - units near 2.2 µm long, one row
   * - lc_res_array_narrow
     - res_high_po_0p35, l = 13.37, 10 in parallel, no dummies
     - narrowest resistor
   * - lc_res_array_narrow_dummies
     - res_high_po_0p35, l = 17.66, 10 in parallel, 2 dummies
     - narrowest resistor
   * - lc_res_array_narrow_odd
     - res_high_po_0p35, l = 15.85, 11 in parallel, 2 dummies
     - narrowest resistor
   * - lc_res_array_narrow_series
     - res_high_po_0p35, l = 28.18, 9 in series, 2 dummies
     - narrowest resistor, series
   * - lc_pair_one_finger
     - w = 3.5, l = 0.15, nf = 1, res_high_po_0p35, resistor_l = 0.51
     - narrowest and shortest finger, one finger, shortest R_D
   * - lc_pair_long
     - w = 4, l = 20.19, nf = 1, res_high_po_5p73, resistor_l = 40
     - longest L
   * - lc_pair_lvt
     - pfet_01v8_lvt, w = 5, l = 0.35, nf = 2
     - low-threshold followers at their shortest L
   * - lc_pair_wide_fingers
     - w = 9.81, l = 0.15, nf = 4
     - widest finger within the taps' reach at four fingers
   * - lc_mirror_thick
     - nfet_g5v0d10v5, w = 3.4, l = 0.5, nf = 1
     - thick oxide, narrowest and shortest finger
   * - lc_mirror_thick_wide
     - nfet_g5v0d10v5, w = 25.56, l = 0.5, nf = 2
     - widest finger within the taps' reach at two fingers
   * - lc_res_array_single
     - res_high_po_0p35, l = 0.51, one segment in series, no dummies
     - shortest and narrowest segment, one segment
   * - lc_mim_array_large
     - w = 30, l = 30, 1 by 3, 1 A unit
     - largest unit, one row
   * - lc_mim_array_smallest
     - w = 2, l = 2, 2 by 2, 2 A units
     - smallest unit
   * - lc_mim_array_narrow_tall
     - w = 2, l = 30, 2 by 3, 2 A units
     - narrowest top plate of the longest unit
   * - lc_ring_p_small, lc_ring_n_small
     - 0.27 µm by 0.52 µm
     - smallest hole

Checks
======

.. list-table:: Checks of the primitives
   :header-rows: 1

   * - Check
     - Command
     - What it holds
   * - sign-off
     - ``signoff run signoff/primitives.toml``
     - DRC, LVS and extraction of the defaults and of every cell at the edges, the mirror_ratio row at
       tt, ss_hot and ff_cold, and the ring_opened fault
   * - ring check
     - ``make rings``
     - every ring is one closed loop of tap, contacts, local interconnect and metal1, and every
       transistor gate, resistor body and MiM capacitor lies inside a ring
   * - resistor and metal width check
     - ``make density``
     - at most 100 µA per µm of width in each res_high_po segment, and the kit's DC current density in
       every wire and contact array of a net above 1 mA in lc_sensor_sink, lc_opamp and lc_bias
   * - rings without devices
     - ``make deviceless``
     - the four ring cells extract to their one port net and no device

signoff's LVS refuses an analog cell whose schematic holds no device. The four ring cells therefore
stay open in signoff/pending with a row that starts with 'tool:', and ``make deviceless`` stands in.

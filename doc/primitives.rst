==========
Primitives
==========

The primitives are the matched structures from which the channel is built. Each is a Python function
of its sizes in launchcells/ that returns a placed cell and, from the same sizes, a SPICE subcircuit
in netlists/. Every device comes from Magic's sky130 device generators without a device-level guard
ring. The cell draws its own ring, wiring and port labels, so that matched devices share one ring and
one orientation. Sizes are in micrometres, and every coordinate lies on the 5 nm grid.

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
ring ties the substrate, and an n-well tap ring ties an n-well that covers its whole interior.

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
     - follower transistor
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
     - unit transistor; nfet_g5v0d10v5 draws a thick-oxide mirror with a thick-oxide tap ring, which
       is not in the sign-off configuration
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
segment ends carry arrays of via1 cuts. The defaults suit the 50 Ω back-termination: ten
5.73 µm segments in parallel are 57.3 µm wide in all.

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
     - 7.545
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

The res_array bench gives 50.04 Ω at tt, 58.47 Ω at ss_hot and 41.79 Ω at ff_cold between A and B.
The sheet resistance of 319.8 Ω per square and the end resistance of 194.82 Ω·µm at each end, the
values that Magic's sky130 resistor generator uses, give 489 Ω for one segment and 48.9 Ω for ten.

``make density`` drives 5 mA, the largest current of the back-termination, through the default
array on its schematic at tt and holds each segment to 100 µA per µm of width. Each segment carries
500 µA, which is 87.26 µA/µm.

MiM array
=========

lc_mim_array holds two ratioed capacitors, A and B, built of equal cap_mim_m3_1 units in a core of
rows by columns. The units of A and B are placed point-symmetrically about the centre of the core,
so that both capacitors share one centroid, and the core is surrounded by a ring of dummy units. All
units share one metal3 bottom plate, BOT. The top plates of A and B are joined by metal5 tracks over
each core row, A to a spine on the left and B to a spine on the right. The dummies' top plates are
tied to BOT.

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

The mim_array bench gives 341.5 fF for A and 662.7 fF for B at tt, a ratio of 1.940. The area
capacitance of 2 fF/µm² and the perimeter capacitance of 0.19 fF/µm, the values that Magic's sky130
capacitor generator uses, give 76.6 fF for one unit, so 306 fF and 613 fF for the units alone. The difference is the metal5
tracks and spines, which add about the same to each capacitor and so pull the ratio below 2.

Guard rings
===========

lc_ring_p and lc_ring_n are the rings on their own, drawn around an empty box of 10 µm by 10 µm
(RingSizes). Their single ports are SUB and WELL.

Checks
======

.. list-table:: Checks of the primitives
   :header-rows: 1

   * - Check
     - Command
     - What it holds
   * - sign-off
     - ``signoff run signoff/primitives.toml``
     - DRC, LVS, extraction, the mirror_ratio row at tt, ss_hot and ff_cold, and the ring_opened fault
   * - ring check
     - ``make rings``
     - every ring is one closed loop of tap, contacts, local interconnect and metal1, and every
       transistor gate, resistor body and MiM capacitor lies inside a ring
   * - resistor width check
     - ``make density``
     - at most 100 µA per µm of width in each res_high_po segment
   * - rings without devices
     - ``make deviceless``
     - lc_ring_p and lc_ring_n extract to their one port net and no device

signoff's LVS refuses an analog cell whose schematic holds no device. The two ring cells therefore
stay open in signoff/pending with a row that starts with 'tool:', and ``make deviceless`` stands in.

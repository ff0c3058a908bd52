# launchcells

launchcells is a Python library of SKY130 layout primitives and the single-ended-to-differential ADC driver channel that is built from them. The channel drives a fully differential ADC from a CMOS image sensor and sits on a shuttle die beside the user's own logic, in place of a board-level op-amp driver.

Each cell is a Python function of its sizes. It returns a placed layout, which launchcells/magic.py writes as a Magic Tcl script that calls Magic's sky130 device generators and paints the wiring, rings and port labels. Magic writes the GDS. The SPICE subcircuit of every cell is written from the same sizes, never from the layout, and the two meet only in LVS.

## Cells

| Cell | Contents | Ports |
| --- | --- | --- |
| lc_pair | two pfet_01v8 followers in a common-centroid ABBA arrangement over two rows, dummies at both row ends, the degeneration resistor R_D (res_high_po) between the sources, in a closed n-well tap ring | GA, GB, SA, SB, DA, DB, WELL |
| lc_mirror_1to10 | one input and ten output long-L units with the input in the middle, dummies at both ends, in a closed p+ tap ring | IN, OUT, VSS |
| lc_res_array | res_high_po segments of one width in parallel or in series, dummy segments at both ends, in a closed p+ tap ring | A, B, SUB |
| lc_mim_array | cap_mim_m3_1 units of two ratioed capacitors in a common-centroid core, a ring of dummy units, in a closed p+ tap ring | TA, TB, BOT, SUB |
| lc_ring_p | closed p+ tap ring around a given box | SUB |
| lc_ring_n | closed n-well tap ring around a given box | WELL |
| lc_level_shifter | thick-oxide inverter on DVDD, two pull-downs and cross-coupled loads on VDDIO, in a closed p+ tap ring with a p+ tap ring around the n-channel row and a well ring for each supply | A, Y, YB, DVDD, VDDIO, VSS |
| lc_sensor_sink | level shifter, VDDIO switch, 1:1 p-channel reference and 1:10 thick-oxide mirror that sinks ten times the ISET current, in one closed p+ tap ring | ISET, ISNK, SINK_EN, DVDD, VDDIO, VSS |
| lc_opamp | folded cascode with a class-AB output and split compensation, ten rows in pairs, each pair in a closed p+ or n-well tap ring, the two capacitors in a p+ ring of their own | INP, INM, OUT, IBIAS, PD, AVDD, VSS |
| lc_bias | beta-multiplier reference with start-up and power-down and four sinks, in a closed p+ tap ring with a p+ ring around the n-channel rows and an n-well ring | IOPA, IOPB, IGMA, IGMB, PD, AVDD, VSS |
| lc_gm | folded-cascode transconductor: lc_pair with R_D, I_SF and the fold sinks common-centroid in rows with dummies, the sinks' degeneration strips, cascodes and output mirror, in six closed rings | INP, INN, OUT, IBIAS, PD, AVDD, VSS |
| lc_protect | two nfet_g5v0d10v5 pass gates of 60 µm for each input in one thick-oxide region and a thin-oxide bleeder on each inner node, the two inputs mirrored, in one closed p+ tap ring | VIN, VOFF, VIN_I, VOFF_I, AVDD, VSS |
| lc_gain | both amplifiers' tapped R_F strings with Kelvin taps and C_F, the six gain switches and the three level shifters on the axis, the two sides mirrored, in fourteen closed rings | OP, ON, BP, BN, INMP, INMN, G3, G4, G5, DVDD, VDDIO, VSS |

launchcells/cells.py names every cell that `make` builds: the defaults above and, for each primitive, cells at the edges of its accepted sizes, which signoff/primitives.toml signs off with the defaults. A size that a primitive cannot draw clean, or that the kit's models do not cover, is refused before Magic runs. doc/primitives.rst describes each primitive, its sizes, their accepted ranges and its characterised figures. The op amp (lc_opamp) and the bias (lc_bias) are written by launchcells/opamp.py and launchcells/bias.py, laid out by launchcells/opamp_layout.py (with the rows and channels of launchcells/floorplan.py) and launchcells/bias_layout.py, held to DRC, LVS and extraction by signoff/channel.toml, and characterised by its opamp_step, opamp_noise, opamp_op, opamp_split, bias_startup and bias_startup_removed benches, as doc/opamp_bias.rst describes. The loop bench measures both op amps' loops in place in the channel, broken behind the gain switches, on the schematics or on the drawn stages' extractions. The sensor-bias sink and the level shifter are signed off by signoff/sensor_bias.toml, as doc/sensor_bias.rst describes, with shifter cells at the edges of its accepted sizes and at six sizes of a random draw. The transconductor (lc_gm), the input protection (lc_protect) and the gain network (lc_gain) are written by launchcells/gm.py, launchcells/protect.py and launchcells/gain.py, laid out by launchcells/gm_layout.py, launchcells/protect_layout.py and launchcells/gain_layout.py, and held to DRC, LVS and extraction by signoff/channel.toml, which characterises them with its gm_alone, gm_noise and gain_string benches. The channel (lc_channel) and the two-channel cell (lc_channel_pair) exist as schematics, written by launchcells/channel.py, and `signoff run signoff/channel.toml` holds each row of the specification to the channel's schematic with the ac, dc, noise, stress, settle and startup benches and plants the two faults of tests/faults in a copy, as doc/channel.rst describes. signoff/pending lists every part of the specification that is not built or not met.

## Tools

| Tool | Use |
| --- | --- |
| Magic 8.3 | device generators, layout, GDS, extraction |
| Netgen | LVS, called by `signoff` |
| ngspice | benches |
| KLayout | DRC, called by `signoff` |
| `signoff` | the project's sign-off |
| Python 3.11 or newer | the library; `make test` makes a virtual environment in .venv with numpy, scipy, klayout and pytest |

The sky130A PDK must lie under `PDK_ROOT` (default /opt/pdk).

A configuration is signed off only where the last line of `signoff run signoff/NAME.toml` is SIGNOFF PASS. SIGNOFF OPEN means that everything that failed is on signoff/pending, which is not a sign-off.

## Fresh machine

    make
    make test

`make` builds every layout into build/gds and every netlist into netlists, and writes build/nodeset/lc_channel.spice, build/nodeset/lc_opamp.spice and build/nodeset/lc_gm.spice, the starting points of the operating points of the channel's, the op amp's and the transconductor's benches, from operating points of their schematics. `make test` runs the unit tests, the own checks and `signoff run` on each configuration in signoff/, whole, and fails when any of them fails. .ci/run installs what is missing, runs both commands with the time of each step and prints signoff/pending.

The own checks can also be run alone:

| Command | Check |
| --- | --- |
| `make rings` | every guard ring is one closed loop of tap, contacts, local interconnect and metal1, and every device lies inside a ring |
| `make density` | no res_high_po segment of the resistor array carries more than 100 µA per µm of width at 5 mA, and every wire and contact array of a net above 1 mA in lc_sensor_sink, lc_opamp, lc_bias and lc_gm holds the kit's DC current density for the current that it carries |
| `make deviceless` | the ring cells extract to their one port net and no device, where signoff's LVS can't judge them |
| `make analysis` | the hand analysis of gain from the channel schematic's operating point, with the op amps' loop gain in place at 100 kHz from the loop bench, agrees with the simulated gain within 5 % at every corner, input level and gain setting, that loop gain is at least 40 dB, the noise with the pass gates' 4kT/g_ds added holds the noise row, and the hand G_m of the transconductor with its extracted R_D path's wiring agrees with the extracted transconductor's G_m within 5 % at every corner and input level |

`make mixed` writes build/mixed/lc_channel.spice, the channel's schematic with the drawn stages replaced by their extractions from `signoff extract`, and build/mixed/channel.toml, which runs the channel's benches on it with `signoff sim build/mixed/channel.toml BENCH --schematic`. `make mixed MIXED_CELLS=lc_protect` replaces only the named cells. This is characterisation, and no row holds it.

## Repository

| Folder | Contents |
| --- | --- |
| launchcells/ | Tcl writer, primitives, netlist writer, own checks |
| netlists/ | SPICE subcircuits, written by `python -m launchcells netlist` |
| benches/ | ngspice benches |
| signoff/ | configurations, copies of the locked limits, the pending list |
| doc/ | design review table, primitives, op amp and bias, sensor-bias sink and level shifter, channel |
| tests/ | pytest tests, own inputs in tests/cases, outside files in tests/fixtures, fault patches in tests/faults |

PYTHON ?= python3
VENV ?= .venv
RINGPYTHON ?= $(VENV)/bin/python
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PAIRS = lc_pair lc_pair_grid_short lc_pair_grid_wide lc_pair_one_finger lc_pair_long lc_pair_lvt lc_pair_wide_fingers
MIRRORS = lc_mirror_1to10 lc_mirror_grid lc_mirror_thick lc_mirror_thick_wide
RES_ARRAYS = lc_res_array lc_res_array_narrow lc_res_array_narrow_dummies lc_res_array_narrow_odd lc_res_array_narrow_series \
	lc_res_array_single
MIM_ARRAYS = lc_mim_array lc_mim_array_short lc_mim_array_short_wide lc_mim_array_short_row lc_mim_array_large \
	lc_mim_array_smallest lc_mim_array_narrow_tall
RINGS = lc_ring_p lc_ring_n lc_ring_p_small lc_ring_n_small
SHIFTERS = lc_level_shifter lc_level_shifter_fingers lc_level_shifter_tall lc_level_shifter_wide \
	lc_level_shifter_draw_1 lc_level_shifter_draw_2 lc_level_shifter_draw_3 lc_level_shifter_draw_4 \
	lc_level_shifter_draw_5 lc_level_shifter_draw_6
SENSOR_BIAS = $(SHIFTERS) lc_sensor_sink
STAGES = lc_opamp lc_bias lc_gm lc_protect lc_gain
CELLS = $(PAIRS) $(MIRRORS) $(RES_ARRAYS) $(MIM_ARRAYS) $(RINGS) $(SENSOR_BIAS) $(STAGES)
# cells with a schematic and no layout yet
SCHEMATICS = lc_channel lc_channel_pair
CONFIGS = primitives channel sensor_bias

# python sources of each cell, so that a change rebuilds only the cells it touches
COMMON = launchcells/__init__.py launchcells/__main__.py launchcells/cells.py launchcells/magic.py launchcells/netlist.py
$(foreach cell,$(RINGS),$(eval SOURCES_$(cell) = launchcells/rings.py))
$(foreach cell,$(MIRRORS),$(eval SOURCES_$(cell) = launchcells/rings.py launchcells/rows.py launchcells/mirror.py))
$(foreach cell,$(PAIRS),$(eval SOURCES_$(cell) = launchcells/rings.py launchcells/rows.py launchcells/pair.py))
$(foreach cell,$(RES_ARRAYS),$(eval SOURCES_$(cell) = launchcells/rings.py launchcells/res_array.py))
$(foreach cell,$(MIM_ARRAYS),$(eval SOURCES_$(cell) = launchcells/rings.py launchcells/mim_array.py))
$(foreach cell,$(SHIFTERS),$(eval SOURCES_$(cell) = launchcells/rings.py launchcells/route.py launchcells/opamp.py \
	launchcells/shifter.py))
SOURCES_lc_sensor_sink = $(SOURCES_lc_level_shifter) launchcells/rows.py launchcells/sink.py
SOURCES_lc_opamp = launchcells/opamp.py launchcells/opamp_layout.py launchcells/floorplan.py launchcells/rings.py launchcells/rows.py \
	launchcells/route.py
SOURCES_lc_bias = launchcells/opamp.py launchcells/bias.py launchcells/bias_layout.py launchcells/rings.py \
	launchcells/rows.py launchcells/route.py
SOURCES_lc_gm = launchcells/opamp.py launchcells/pair.py launchcells/gm.py launchcells/gm_layout.py \
	launchcells/opamp_layout.py launchcells/floorplan.py launchcells/rings.py launchcells/rows.py launchcells/res_array.py
SOURCES_lc_protect = launchcells/opamp.py launchcells/shifter.py launchcells/protect.py launchcells/protect_layout.py \
	launchcells/rings.py launchcells/route.py
SOURCES_lc_gain = launchcells/opamp.py launchcells/shifter.py launchcells/gain.py launchcells/gain_layout.py \
	launchcells/rings.py launchcells/route.py launchcells/res_array.py
SOURCES_lc_channel = $(SOURCES_lc_gm) launchcells/bias.py launchcells/res_array.py launchcells/shifter.py \
	launchcells/protect.py launchcells/gain.py launchcells/channel.py
SOURCES_lc_channel_pair = $(SOURCES_lc_channel)

.PHONY: all test unit rings deviceless density analysis mixed signoff $(CELLS) $(SCHEMATICS)
.SECONDARY:
.SECONDEXPANSION:

all: $(CELLS) $(SCHEMATICS) build/nodeset/lc_channel.spice build/nodeset/lc_opamp.spice build/nodeset/lc_gm.spice

$(CELLS): %: build/gds/%.gds netlists/%.spice

$(SCHEMATICS): %: netlists/%.spice

build/tcl/%.tcl: $(COMMON) $$(SOURCES_$$*)
	$(PYTHON) -m launchcells tcl $* $@ build/gds/$*.gds

# Magic reports a bad layer or a clamped device size only in its log, so the log is searched too.
build/gds/%.gds: build/tcl/%.tcl
	@mkdir -p build/gds build/log
	rm -f $@
	$(MAGIC) $< > build/log/$*.magic.log 2>&1 </dev/null || { tail -20 build/log/$*.magic.log; exit 1; }
	@! grep -E "Unrecognized layer|must be >=|^Error" build/log/$*.magic.log
	@test -s $@

netlists/%.spice: $(COMMON) $$(SOURCES_$$*)
	$(PYTHON) -m launchcells netlist $* $@

# node sets from the schematics' operating points (the channel at VIN = VOFF, the op amp in its step and noise
# benches), which the benches include so that the operating points of the drawn stages' extractions converge
# without gmin stepping
NODESET_lc_channel = benches/nodeset/channel.sp netlists/lc_channel.spice
NODESET_lc_opamp = benches/nodeset/opamp.sp netlists/lc_opamp.spice
NODESET_lc_gm = benches/nodeset/gm.sp netlists/lc_gm.spice

build/nodeset/%.spice: $$(NODESET_$$*) launchcells/nodeset.py
	@mkdir -p build/nodeset/$*
	sed -e "s|@PDK_ROOT@|$(PDK_ROOT)|" -e "s|@ROOT@|$(CURDIR)|" $< > build/nodeset/$*/bench.sp
	rm -f build/nodeset/$*/voltages.txt
	cd build/nodeset/$* && ngspice -b bench.sp > ngspice.out 2>&1
	$(PYTHON) -m launchcells.nodeset build/nodeset/$*/voltages.txt $@

$(VENV)/bin/pytest: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

unit: all $(VENV)/bin/pytest
	$(VENV)/bin/python -m pytest -q tests

# every guard ring closed, every device inside one
rings: $(VENV)/bin/pytest $(CELLS:%=build/gds/%.gds)
	$(RINGPYTHON) -m launchcells.ringcheck $(CELLS:%=build/gds/%.gds)

# signoff's lvs refuses a cell without devices, so the rings are held to their one net here
deviceless: $(RINGS:%=build/gds/%.gds)
	$(PYTHON) -m launchcells.deviceless build/gds/lc_ring_p.gds lc_ring_p SUB
	$(PYTHON) -m launchcells.deviceless build/gds/lc_ring_n.gds lc_ring_n WELL
	$(PYTHON) -m launchcells.deviceless build/gds/lc_ring_p_small.gds lc_ring_p_small SUB
	$(PYTHON) -m launchcells.deviceless build/gds/lc_ring_n_small.gds lc_ring_n_small WELL

# segment currents of the default resistor array at the back-termination's largest current
build/density/currents.txt: benches/density/res_array.sp netlists/lc_res_array.spice
	@mkdir -p build/density
	sed -e "s|@PDK_ROOT@|$(PDK_ROOT)|" -e "s|@ROOT@|$(CURDIR)|" $< > build/density/res_array.sp
	rm -f $@
	cd build/density && ngspice -b res_array.sp > ngspice.out 2>&1

# device currents and recorded wires of the cells held by the metal width check, one folder for each cell
METAL_CELLS = lc_sensor_sink lc_opamp lc_bias lc_gm

build/density/lc_%/currents.txt: benches/density/%.sp netlists/lc_%.spice
	@mkdir -p $(@D)
	sed -e "s|@PDK_ROOT@|$(PDK_ROOT)|" -e "s|@ROOT@|$(CURDIR)|" $< > $(@D)/bench.sp
	rm -f $@
	cd $(@D) && ngspice -b bench.sp > ngspice.out 2>&1

build/density/%/wires.txt: $(COMMON) $$(SOURCES_$$*)
	$(PYTHON) -m launchcells wires $* $@

# every check runs, and the target fails when any of them fails or cannot run
density: build/density/currents.txt
	@status=0; \
	echo "$(PYTHON) -m launchcells.density netlists/lc_res_array.spice $<"; \
	$(PYTHON) -m launchcells.density netlists/lc_res_array.spice $< || status=1; \
	for cell in $(METAL_CELLS); do \
		$(MAKE) --no-print-directory build/density/$$cell/currents.txt build/density/$$cell/wires.txt && \
		echo "$(PYTHON) -m launchcells.metal build/density/$$cell/wires.txt build/density/$$cell/currents.txt" && \
		$(PYTHON) -m launchcells.metal build/density/$$cell/wires.txt build/density/$$cell/currents.txt || status=1; \
	done; exit $$status

# hand analysis of gain against the channel schematic's simulated gain, and its noise with the pass gates' 4kT/g_ds;
# then the hand G_m of the transconductor with its extracted R_D path against its extracted G_m
analysis: $(VENV)/bin/pytest $(SCHEMATICS:%=netlists/%.spice) $(STAGES:%=netlists/%.spice) build/gds/lc_gm.gds
	$(VENV)/bin/python -m launchcells.analysis
	$(VENV)/bin/python -m launchcells.gm_extracted --schematic-runs build/signoff/channel.sim.gm_op/spec/gm_op

# characterisation: the channel's schematic with the drawn stages in MIXED_CELLS replaced by their extractions, and a
# configuration that runs the channel's benches on it with signoff sim build/mixed/channel.toml BENCH --schematic
MIXED_CELLS ?= $(STAGES)
mixed: netlists/lc_channel.spice $(MIXED_CELLS:%=build/gds/%.gds) $(MIXED_CELLS:%=netlists/%.spice)
	rm -rf build/mixed
	signoff extract signoff/channel.toml $(MIXED_CELLS)
	$(PYTHON) -m launchcells.mixed netlists/lc_channel.spice build/mixed/lc_channel.spice \
		$(MIXED_CELLS:%=build/extracted/%.spice) --config signoff/channel.toml build/mixed/channel.toml

signoff: all
	@status=0; for config in $(CONFIGS); do \
		start=$$(date +%s); signoff run signoff/$$config.toml || status=1; \
		echo "signoff $$config: $$(( $$(date +%s) - start )) s"; \
	done; exit $$status

test: all
	@status=0; $(MAKE) unit || status=1; $(MAKE) rings || status=1; $(MAKE) deviceless || status=1; $(MAKE) density || status=1; $(MAKE) analysis || status=1; $(MAKE) signoff || status=1; exit $$status

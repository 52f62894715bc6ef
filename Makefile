# genpadrx: the main job (`make`), the test command (`make test`), and the one-device
# characterisation decks (`make char`), whose results are recorded in doc/characterisation.md.

PYTHON ?= .venv/bin/python
# The project's Python packages (the sizing tool and its tests, the eye and merge scripts, the plots, the
# klayout module for the latch-up distance, and scikit-rf, the Touchstone reader of tests/test_touchstone.py),
# in a venv that the first target needing it makes.
VENV := .venv/installed
VENV_PKGS := numpy scipy pytest matplotlib klayout scikit-rf
SIGNOFF ?= signoff
CONFIG := signoff/genpadrx.toml
OSDI := $(wildcard $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi)

CHAR_DECKS := $(wildcard char/*.sp)
CHAR_LOGS := $(patsubst char/%.sp,build/char/%.log,$(CHAR_DECKS))

BENCHES := sparam prbs hbm hbm_rating hbm_degraded zap_powered leak ramp release release_os release_search clamp_loop offset power buffer tail_vcm model noise poweroff cdm cdm_rating
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# The ladder's sizing inputs: the total diode capacitance of a leg (480 fF, as before: the same total
# junction edge); the fixed capacitance at each ladder node, which is the pad (40 fF, node 1), the link
# from the node to the core's tap (models/tap_wire.sp: 3.9 fF at node 1, 2.6 fF at the others) and what
# the capacitance-only extraction of the drawn core puts on its tap (`signoff extract
# signoff/esd_ladder_core.toml`, summed over each tap's capacitors, with RX and GATE's on node 4), rounded
# to 1 fF; the receiver's load Y(f) at trim code 100 (models/rx_load.csv, from char/rx_load.sp); and the
# diodes' capacitance per um of edge (doc/characterisation.md, char/junction_cap.sp at tt).
# The band is the binding row's, 0.1 to 8 GHz, and the ladder is weighted to the pad (design review E1):
# --rl-min asks the tool for the largest pad-node share whose ladder still holds 10.4 dB in the tool's
# own model. That target is set from the extraction: the drawn core's return loss at its worst corner
# reads 1.6 to 2.0 dB above the tool's figure (the sparam bench at all five corners, all five blocks
# extracted: tool 11.0 dB -> 12.99 dB at ss_105c, share 0.667; tool 10.0 dB -> 11.43 dB, share 0.702),
# and 10.4 dB gives a share of 0.693 and 12.02 dB at ss_105c, the largest tried that keeps the 11.5 dB
# that design review E1 asks at the worst corner. The fixed capacitances are those of the core drawn
# at the share before (170, 38, 41 and 40 fF); the core drawn at these widths extracts to 175, 33, 37
# and 43 fF, and one more pass moves the small nodes' split only, so the re-sizing stops here
# (doc/failures.md, the ladder weighted to the pad). The 12 GHz stretch row is given up for it.
SIZING_ARGS := --cdiode 480f --cfixed 170f,38f,41f,40f --t1-min 0.35 --tk-min 0.08 \
	--load models/rx_load.csv --fmin 0.1e9 --fmax 8e9 --z0 50 --q 10 --rl-min 10.4 \
	--cn-per-um 0.386f --cp-per-um 0.327f --np-ratio 0.7

.PHONY: all size test pytest signoff char benches-tt load plots hbm-bare model-corners merged cost touchstone cdm-dies

# `make` with no target is the main job (the venv's rule below comes first in the file).
.DEFAULT_GOAL := all

$(VENV):
	python3 -m venv .venv
	.venv/bin/pip install -q --disable-pip-version-check $(VENV_PKGS)
	touch $@

# The drawn cells (layout/draw.py with the kit's PCells): build/layout/CELL.gds, never committed.
# `make layout CELLS=esd_ladder_core` draws one cell.
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
CELLS ?= esd_ladder_core,rail_clamp,rx_term,cml_buffer,tail_mirror,decap
.PHONY: layout
# TMPDIR: the kit's PCell library writes each PCell's preprocessed module to the temporary folder under
# a fixed name and deletes it after loading, so two layouts drawn at once (signoff's two faults, each
# redrawing its copy) can delete each other's; each tree draws with its own.
layout:
	mkdir -p build/tmp
	TMPDIR=$(CURDIR)/build/tmp KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/draw.py -rd out=build/layout -rd cells=$(CELLS)

# The ladder core's, the rail clamp's and the decoupling block's extraction as the benches simulate it
# (design review D1; decap's thousands of fingers are one MOS each in Magic's netlist):
# Magic's netlist (`signoff extract`, build/extracted/CELL.spice) with each group of identical parallel
# fingers merged into one device, m = count (layout/merge_fingers.py), in build/merged/CELL.spice, which
# the cells' `extracted` keys in signoff/genpadrx.toml name. No row measures mismatch in these three.
# The buffer's (design review E5): each device of ip/cml_buffer.sp with its own fingers merged into one
# instance and nothing else merged (merge_fingers.py --schematic), so that each pair device and each load
# draws its mismatch once, as the kit draws one device; Magic writes a finger an instance, which
# averages the kit's dL and dW draws over the fingers. The tail mirror's the same way: its 128 fingers and
# 16 dummies (Magic's one instance a finger, more than half of the IP's MOS instances) into its two devices
# and the dummies, which halved the prbs bench's time at tt with the same eye, tail current and tail node
# to the printed digit (134.6 s against 65.3 s of ngspice, one run each on the machine where CI runs).
# Magic's netlist comes from each cell's own configuration (signoff/CELL.toml), which simulates it as
# extracted: the models configuration names the merged file, so its own `signoff extract` would read it.
MERGED := esd_ladder_core rail_clamp decap
MERGED_BY_DEVICE := cml_buffer tail_mirror
merged: layout $(VENV)
	for c in $(MERGED) $(MERGED_BY_DEVICE); do $(SIGNOFF) extract signoff/$$c.toml $$c || exit 1; done
	mkdir -p build/merged
	for c in $(MERGED); do $(PYTHON) layout/merge_fingers.py build/extracted/$$c.spice build/merged/$$c.spice || exit 1; done
	for c in $(MERGED_BY_DEVICE); do $(PYTHON) layout/merge_fingers.py --schematic ip/$$c.sp build/extracted/$$c.spice build/merged/$$c.spice || exit 1; done

# The line-segment inductors' geometry (layout/inductors.py, the kit's inductor2 PCell): prints the
# datasheet's inductor table and writes the chosen geometries, models/inductors.sp (a generated file,
# committed), which the macro's drawing, its netlist and the inductors' model read.
.PHONY: inductors
inductors:
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/inductors.py -rd out=models/inductors.sp

# The hard macro (layout/genpadrx.py): the drawn leaf cells, the kit's bond pads and inductors, and the
# straps, in build/layout/genpadrx.gds, and the same drawing without its inductors in
# build/layout/genpadrx_wiring.gds (for the macro's own extraction, below). Never committed.
.PHONY: macro-layout
macro-layout: layout
	mkdir -p build/tmp
	TMPDIR=$(CURDIR)/build/tmp KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/genpadrx.py -rd out=build/layout

# The hard macro's own extraction, build/merged/genpadrx.spice, which signoff/genpadrx_macro.toml names as
# the cell's `extracted` netlist (layout/macro_netlist.py): Magic cannot extract the kit's inductor2, so
# `signoff extract` runs on the drawing without its inductors (build/layout/genpadrx_wiring.gds, drawn
# with the macro by `make macro-layout`; its configuration, signoff/extract/genpadrx_wiring.toml,
# lies in a subfolder so that `make signoff` does not sign it off), its identical parallel fingers are
# merged (merge_fingers.py; no row of the macro measures mismatch), and the wiring and the six inductor2
# instances of ip/genpadrx_macro.sp, with models/inductors.sp's geometry, are written as one flat cell.
# Fails when an input is missing.
.PHONY: macro-netlist
macro-netlist: macro-layout $(VENV)
	SIGNOFF="$(SIGNOFF)" $(PYTHON) layout/macro_netlist.py

# The macro's LEF abstract, which the `lef` key of its signoff configuration names: build/lef/CELL.lef
# from the drawn build/layout/CELL.gds (draw it first), by Magic's `lef write` (layout/lef.tcl, which
# says why each option), for each cell of CELLS: genpadrx unless CELLS is given (`make lef
# CELLS=rx_term LEF_PINS_rx_term="INP:input ..."`). LEF_PINS_CELL lists the cell's pins as NAME:KIND
# (input, output, inout, power, ground); genpadrx's are the datasheet's pin table. Magic exits 0 after a
# Tcl error and when it cannot write a file, so the target fails on the script's own status and checks
# and on a LEF with no END LIBRARY alike; a failed run leaves no LEF. Magic's log: build/lef/CELL.log.
# About a minute for decap (304 x 316 um, 4,000 fingers), the largest cell tried.
MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LEF_PINS_genpadrx := PAD_P:input PAD_N:input OUT_P:output OUT_N:output VCM:input IREF:input \
	TRIM2:input TRIM1:input TRIM0:input VDD:power VSS:ground
comma := ,
# CELLS ?= genpadrx for this target alone (CELLS above is the leaf cells' list for `make layout`).
lef: CELLS := $(if $(filter environment command line,$(origin CELLS)),$(CELLS),genpadrx)
.PHONY: lef
lef:
	@test -f $(MAGICRC) || { echo "lef: no Magic set-up at $(MAGICRC) (PDK_ROOT=$(PDK_ROOT))" >&2; exit 1; }
	@mkdir -p build/lef
	@for e in $(foreach c,$(subst $(comma), ,$(CELLS)),"$(c)|$(LEF_PINS_$(c))"); do \
	  c=$${e%%|*}; pins=$${e#*|}; out=build/lef/$$c.lef; rm -f $$out; \
	  test -n "$$pins" || { echo "lef: no LEF_PINS_$$c (each pin of $$c as NAME:KIND)" >&2; exit 1; }; \
	  test -f build/layout/$$c.gds || { echo "lef: no build/layout/$$c.gds (make layout CELLS=$$c)" >&2; exit 1; }; \
	  echo "== $(MAGIC) lef write $$out"; \
	  LEF_GDS=build/layout/$$c.gds LEF_CELL=$$c LEF_OUT=$$out LEF_PINS="$$pins" \
	    $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/lef.tcl < /dev/null > build/lef/$$c.log 2>&1 \
	    || { tail -n 5 build/lef/$$c.log; echo "lef: Magic failed on $$c (build/lef/$$c.log)" >&2; rm -f $$out; exit 1; }; \
	  grep -q '^END LIBRARY' $$out 2>/dev/null \
	    || { tail -n 5 build/lef/$$c.log; echo "lef: Magic wrote no whole $$out (build/lef/$$c.log)" >&2; rm -f $$out; exit 1; }; \
	  grep '^lef.tcl:' build/lef/$$c.log; \
	done

# The main job: size the ladder, draw the six cells and the macro, then every bench at tt (the macro's
# return loss and eye among them, on its own netlist), then the results table.
all: size layout benches-tt macro-tt

size: $(VENV)
	$(PYTHON) -m genpadrx.sizing $(SIZING_ARGS) --write models/ladder_values.sp

# signoff sim exits 1 when a binding row misses, and does not read the pending list: benches/sim_check.py
# passes a run whose only binding misses are on signoff/pending (the CDM rows), and fails anything else.
benches-tt: merged
	@for b in $(BENCHES); do echo "== $$b at tt"; \
	  $(SIGNOFF) sim $(CONFIG) $$b --corner tt --out build/signoff/genpadrx.sim.$$b > build/sim_$$b.log 2>&1; rc=$$?; \
	  cat build/sim_$$b.log; $(PYTHON) benches/sim_check.py $(CONFIG) build/sim_$$b.log $$rc || exit 1; done
	@echo "== results at tt (signoff sim, all six blocks extracted)"
	@for b in $(BENCHES); do cat build/signoff/genpadrx.sim.$$b/spec/table.md 2>/dev/null; done

# The macro's benches at tt on its own netlist (make macro-netlist draws and extracts it first): its return
# loss and its eye at the output pins (each a recorded miss, which the run's check passes as pending).
MACRO_BENCHES := macro_sparam macro_prbs
.PHONY: macro-tt
macro-tt: macro-netlist
	@for b in $(MACRO_BENCHES); do echo "== $$b at tt"; \
	  $(SIGNOFF) sim signoff/genpadrx_macro.toml $$b --corner tt --out build/signoff/genpadrx_macro.sim.$$b > build/sim_$$b.log 2>&1; rc=$$?; \
	  cat build/sim_$$b.log; $(PYTHON) benches/sim_check.py signoff/genpadrx_macro.toml build/sim_$$b.log $$rc || exit 1; done

# The README's test command: the Touchstone view (which tests/test_touchstone.py reads), the tool's tests,
# then signoff on each configuration, then what is open.
test: touchstone pytest signoff
	@echo "== signoff/pending (every figure not yet met, and every part not yet built)"
	@cat signoff/pending

pytest: $(VENV)
	$(PYTHON) -m pytest -q

# Sign-off simulates the drawn cells' extraction and checks their layouts: draw them first.
# At most four simulations at once: the benches contend for memory, and eight at once on an 8-core
# machine cost each run more CPU time (hbm_degraded at tt and ss_0c, 24 runs: 247 CPU s at -j 8, 213 s at
# -j 4); on a machine with fewer cores, as many as it has.
SIGNOFF_JOBS ?= $(shell n=$$(nproc); [ $$n -gt 4 ] && n=4; echo $$n)
signoff: merged macro-netlist lef
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@for c in $(CONFIGS); do echo "== signoff run $$c"; $(SIGNOFF) run $$c -j $(SIGNOFF_JOBS) || exit 1; done

# One-device decks: each names its corner libraries as @PDK@/...; the log's last lines are
# "name = value" figures. A deck that fails to run fails the target.
char: $(CHAR_LOGS)

build/char/.spiceinit:
	@test -n "$(OSDI)" || { echo "no PSP models under PDK_ROOT=$(PDK_ROOT)"; exit 1; }
	mkdir -p build/char
	printf 'set num_threads=1\nset ng_nomodcheck\n' > $@
	for f in $(OSDI); do echo "osdi $$f" >> $@; done

build/char/%.log: char/%.sp build/char/.spiceinit
	sed 's|@PDK@|$(PDK_ROOT)|g; s|@ROOT@|$(CURDIR)|g' $< > build/char/$*.sp
	cd build/char && SPICE_USERINIT_DIR=. ngspice -b $*.sp > $*.log 2>&1 || { tail -20 $*.log; exit 1; }
	! grep -Eiq '^(error|fatal)|timestep too small|aborted' $@ || { grep -Ei 'error|fatal|timestep|aborted' $@; exit 1; }
	grep -E '^[a-z_0-9]+ = ' $@ || { echo "$@: no figures printed"; exit 1; }

# The sizing tool's load: Y(f) at RX from char/rx_load.sp at tt (a generated file, committed).
load: models/rx_load.csv
models/rx_load.csv: build/char/rx_load.log
	{ echo "# generated by make models/rx_load.csv from char/rx_load.sp (tt, trim code 100); do not edit"; \
	  echo "freq_hz,re_y_s,im_y_s"; \
	  awk 'NF == 3 && $$1 + 0 > 0 { printf "%.6e,%.6e,%.6e\n", $$1, $$2, $$3 }' build/char/rx_load.txt; } > $@
build/char/rx_load.log: ip/esd_ladder.sp ip/rx_term.sp ip/cml_buffer.sp ip/tail_mirror.sp ip/esd_ladder_core.sp models/diode_ron.sp

# The README's and the datasheet's plots (doc/plots.py): from the runs that `make test` (signoff run)
# leaves in build/signoff/genpadrx, one HBM zap at tt that writes its waveforms, and the drawn cells.
HBM_WAVE := build/plots_hbm/spec/hbm/tt_zap_1.0/hbm_wave.txt
plots: $(HBM_WAVE) $(VENV)
	$(PYTHON) doc/plots.py
$(HBM_WAVE): benches/hbm.sp build/merged/esd_ladder_core.spice build/merged/rail_clamp.spice
	$(SIGNOFF) sim $(CONFIG) hbm --corner tt --at zap=1 --out build/plots_hbm
build/merged/%.spice:
	$(MAKE) merged

# The HBM bench at tt on the bare MOS cards: a copy of the design with the ladder's ESD junction
# models (the XJ lines of ip/esd_ladder.sp) taken out, to show what the cards alone give (design-
# review R6; doc/characterisation.md). A recorded miss, not a gate: it fails the HBM rows.
hbm-bare: merged
	rm -rf build/bare && mkdir -p build/bare/build
	cp -r ip models benches signoff build/bare/
	cp -r build/layout build/merged build/bare/build/
	sed -i '/^XJ/d' build/bare/ip/esd_ladder.sp
	! grep -q esd_dn build/bare/ip/esd_ladder.sp
	cd build/bare && $(SIGNOFF) sim signoff/genpadrx.toml hbm --corner tt | tee hbm.txt

# The real-number model at every corner (signoff runs its bench at every corner too, for model_eye_height): the
# model's parameters from each corner's block runs, and its eye against the transistors' (MODEL_COMPARE=all:
# the signoff run compares them at tt only, benches/model.py); the results are recorded in doc/datasheet.md.
ALL_CORNERS := tt,ss_0c,ss_105c,ff_105c,ss_105c_bcs
model-corners: merged
	MODEL_COMPARE=all $(SIGNOFF) sim $(CONFIG) model --corner $(ALL_CORNERS) -j 5 --out build/model-corners

# The self-check's test case (tests/test_rnm.py): the parameters that the model's bench writes at tt,
# copied from its run (a generated file, committed with this generator).
tests/cases/rnm_params_tt.svh: merged
	$(SIGNOFF) sim $(CONFIG) model --corner tt --out build/model-tt
	cp build/model-tt/spec/model/tt/rnm_params.svh $@

# Each bench's share of the sign-off's CPU time (design review D1; doc/characterisation.md records it):
# every bench of the models configuration at each row's corners and conditions, as `signoff run` runs
# it, one `signoff sim` a bench under GNU time (user plus sys of the bench's simulators and scripts).
# It runs the benches again, as many CPU-minutes as the sign-off's rows take; writes build/cost.md.
COST_BENCHES := $(BENCHES)
cost: merged
	@mkdir -p build
	@printf '| bench | CPU s (user + sys) |\n|---|---|\n' > build/cost.md
	@for b in $(COST_BENCHES); do \
	  /usr/bin/time -f "%U %S" -o build/cost_$$b.txt $(SIGNOFF) sim $(CONFIG) $$b -j 4 --out build/cost/$$b > build/cost_$$b.log 2>&1 \
	    || { tail -5 build/cost_$$b.log; exit 1; }; \
	  awk -v b=$$b '{ printf "| %s | %.0f |\n", b, $$1 + $$2 }' build/cost_$$b.txt >> build/cost.md; \
	done
	@awk -F'|' 'NR > 2 { t += $$3 } END { printf "| all | %.0f |\n", t }' build/cost.md >> build/cost.md
	@cat build/cost.md


# The Touchstone view (design review D7): the extracted front end's 4-port S-parameters (ports 1 PAD_P,
# 2 PAD_N, 3 OUT_P, 4 OUT_N, 50 ohm; the outputs through DC blocks; benches/touchstone.sp) over 0.1 to
# 20 GHz, at tt and at the return loss's worst corner. The sparam bench runs at all five corners first
# (signoff sim; rl_min_db from each run's log, into build/touchstone/rl_min_db.txt); the corner with the
# least rl_min_db is the worst. Writes build/touchstone/genpadrx_CORNER.s4p (benches/touchstone.py) and
# beside each genpadrx_CORNER.json, the sparam bench's rl_min_db there, which tests/test_touchstone.py
# checks the file against. Generated, never committed.
TS := build/touchstone
touchstone: merged $(VENV)
	rm -rf $(TS) && mkdir -p $(TS)
	$(SIGNOFF) sim $(CONFIG) sparam --corner $(ALL_CORNERS) -j 2 --out $(TS)/sparam
	@for c in $$(echo $(ALL_CORNERS) | tr , ' '); do \
	  v=$$(sed -n 's/^rl_min_db = \([-+0-9.eE]*\)$$/\1/p' $(TS)/sparam/spec/sparam/$$c/run.log); \
	  test -n "$$v" || { echo "touchstone: no rl_min_db in the sparam bench's log at $$c" >&2; exit 1; }; \
	  echo "$$c $$v"; \
	done > $(TS)/rl_min_db.txt
	@cat $(TS)/rl_min_db.txt
	@worst=$$(sort -g -k2 $(TS)/rl_min_db.txt | head -n 1 | cut -d' ' -f1); \
	corners=$$(printf 'tt\n%s\n' $$worst | sort -u | paste -sd, -); \
	echo "== touchstone at $$corners (the return loss's worst corner: $$worst)"; \
	$(SIGNOFF) sim $(CONFIG) touchstone --corner $$corners -j 2 --out $(TS)/ts || exit 1; \
	for c in $$(echo $$corners | tr , ' '); do \
	  d=$(TS)/ts/spec/touchstone/$$c; \
	  $(PYTHON) benches/touchstone.py $(TS)/genpadrx_$$c.s4p $$d/touchstone_sp.txt $$d/touchstone_20g.txt \
	    --comment "genpadrx, the receive pad front end: 4-port S-parameters at corner $$c" \
	    --comment "ports 1 PAD_P, 2 PAD_N (at 0.8 V), 3 OUT_P, 4 OUT_N (through DC blocks), 50 ohm" \
	    --comment "20 fF on each output inside the network; trim code 100; IREF 100 uA" \
	    --comment "made by make touchstone from benches/touchstone.sp (signoff sim, all six blocks extracted)" \
	    || exit 1; \
	  v=$$(awk -v c=$$c '$$1 == c { print $$2 }' $(TS)/rl_min_db.txt); \
	  printf '{"corner": "%s", "rl_min_db": %s, "worst": %s}\n' $$c $$v \
	    $$([ $$c = $$worst ] && echo true || echo false) > $(TS)/genpadrx_$$c.json; \
	done

# The CDM bench over package sizes (design review E2; Characterisation, section "Field-induced CDM over
# package sizes"): the cdm bench at tt for each die capacitance to the field plate in CDM_DIES (the deck's
# cdie), with the chip's decoupling CDM_CDEC (its cdec), one `signoff sim` a die, CDM_JOBS runs at once.
# Writes build/cdm-dies.md: the peak pin current and the thin-oxide and reverse stresses of the four
# discharges at TC 250, and at TC 500 (the stretch rows' TC), each line with the command that made it.
# A missed CDM row is a result here, not a failure: each run must only have run to its end with every
# figure printed (benches/sim_check.py). About 4 CPU-minutes with the three dies below (the 55 pF runs
# take 19 s each: their window is 26.5 ns). `make cdm-dies CDM_CDEC=100p` re-runs the table at another
# decoupling; a die added to CDM_DIES takes its basis from CDM_BASIS_<value>.
CDM_DIES ?= 3.835p 6.8p 55p
CDM_CDEC ?= 10p
CDM_JOBS ?= 2
CDM_BASIS_3.835p := the cdm bench's die, a small die in a small package (the TC 250 rows run on it)
CDM_BASIS_6.8p := JS-002's small verification module, for a mid-size package
CDM_BASIS_55p := JS-002's large verification module, for a large package (an AI accelerator's)
CDM_OUT := build/cdm-dies
# The CDM rows at another die or decoupling are this table's results, not the sign-off's: sim_check reads
# them from a list of its own (build/cdm-dies/pending), so that a miss there is printed, not a failure.
cdm-dies: merged $(VENV)
	@rm -rf $(CDM_OUT) && mkdir -p $(CDM_OUT)
	@printf '%s\n' "genpadrx:spec:cdm_vox    a result of make cdm-dies at another die or decoupling" \
	  "genpadrx:spec:cdm_vrev    a result of make cdm-dies at another die or decoupling" > $(CDM_OUT)/pending
	@{ echo "# The cdm bench over package sizes, at tt (made by make cdm-dies)"; echo; \
	  echo "Decoupling cdec = $(CDM_CDEC) from VDD to VSS. Each line's figures are from the command on it (signoff sim, all six blocks extracted)."; \
	  echo "A discharge is +TC or -TC through PAD_P or PAD_N. Rows' limits: vox at most 3.0 V, vrev at most 5.0 V."; echo; \
	  echo "| cdie | basis | TC, pin | ipeak_a (A) | vox_peak_v (V) | vrev_peak_v (V) | command |"; \
	  echo "|---|---|---|---|---|---|---|"; } > build/cdm-dies.md
	@for e in $(foreach c,$(CDM_DIES),"$(c)|$(CDM_BASIS_$(c))"); do \
	  c=$${e%%|*}; b=$${e#*|}; test -n "$$b" || b="(no basis given)"; \
	  cmd="$(SIGNOFF) sim $(CONFIG) cdm --corner tt --at cdie=$$c --at cdec=$(CDM_CDEC) -j $(CDM_JOBS) --out $(CDM_OUT)/$$c"; \
	  echo "== $$cmd"; $$cmd > $(CDM_OUT)/$$c.log 2>&1; rc=$$?; cat $(CDM_OUT)/$$c.log; \
	  $(PYTHON) benches/sim_check.py $(CONFIG) $(CDM_OUT)/$$c.log $$rc $(CDM_OUT)/pending || exit 1; \
	  for tc in 250 -250 500 -500; do for pin in 1 2; do \
	    line=$$(grep -E "^cdm tt .*pin=$$pin( .*)? vcdm=$$tc: " $(CDM_OUT)/$$c.log); \
	    test -n "$$line" || { echo "cdm-dies: no run at cdie=$$c pin=$$pin vcdm=$$tc in $(CDM_OUT)/$$c.log" >&2; exit 1; }; \
	    echo "$$line" | awk -v c="$$c" -v b="$$b" -v tc=$$tc -v pin=$$pin -v cmd="$$cmd" '{ \
	      for (i = 1; i <= NF; i++) { split($$i, kv, "="); sub(/,$$/, "", kv[2]); f[kv[1]] = kv[2] } \
	      if (f["ipeak_a"] == "" || f["vox_peak_v"] == "" || f["vrev_peak_v"] == "") { print "cdm-dies: a figure missing: " $$0 > "/dev/stderr"; exit 1 } \
	      printf "| %s | %s | %+d V, %s | %s | %s | %s | `%s` |\n", c, b, tc, (pin == 1 ? "PAD_P" : "PAD_N"), \
	        f["ipeak_a"], f["vox_peak_v"], f["vrev_peak_v"], cmd }' >> build/cdm-dies.md || exit 1; \
	  done; done; \
	done
	@echo "== build/cdm-dies.md"; cat build/cdm-dies.md

# COIRA make targets. Benches run through signoff, which supplies the kit's
# models, the corner and the cells.

CONFIG := signoff/coira.toml
CORNER ?= tt
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)

# Recorded runs, outside CI
MISMATCH_SEEDS := 20
CROSSED_CORNERS := ss_cold_lowrc ff_hot_lowsupply ff_cold sf fs tt_cold tt_hot
CROSSED_BENCHES := driver cell wake network sleep pa
RUN_COMMIT = $(shell git rev-parse --short HEAD)$(if $(shell git status --porcelain -- cells benches signoff corners scripts model rtl layout), with uncommitted changes)

.PHONY: all check logic logic-cells flow pa wake sleep en-fall cell network model agree agree-corners phase-plot leads layout layout-png trade carrier-stuck vswr band mismatch crossed mim-doubled power-split wire-margin plots test signoff pending lock clean

all: check

# The test command of CI: the tests and both sign-offs, then the list of what
# is still open. The tests and the unit array's sign-off take a core or two
# for a few minutes, so they run beside the whole circuit's sign-off, each
# into its own log, which is printed when all three have ended.
check: logic logic-cells layout
	mkdir -p build/check
	status=0; \
	$(PYTHON) -m pytest -q tests > build/check/test.log 2>&1 & test_pid=$$!; \
	signoff run signoff/unit_array.toml > build/check/unit_array.log 2>&1 & unit_pid=$$!; \
	signoff run $(CONFIG) > build/check/coira.log 2>&1 & coira_pid=$$!; \
	wait $$test_pid || status=1; \
	wait $$unit_pid || status=1; \
	wait $$coira_pid || status=1; \
	cat build/check/test.log build/check/unit_array.log build/check/coira.log; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

logic: build/logic/coira_logic.vvp

build/logic/coira_logic.vvp: $(wildcard rtl/*.sv)
	mkdir -p build/logic
	iverilog -g2012 -s coira_logic -o $@ $^

# The logic synthesized to the kit's standard cells, as a SPICE subcircuit
# for the sleep bench.
logic-cells: build/logic/coira_logic_cells.spice

build/logic/coira_logic_cells.spice: $(wildcard rtl/*.sv) flow/logic_netlist.py
	$(PYTHON) flow/logic_netlist.py --out $@

# One bench at one corner, e.g. make pa CORNER=ss_cold.
pa wake: logic
	signoff sim $(CONFIG) $@ --corner $(CORNER)

sleep: logic-cells
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# Die VDD over carrier start, the code step from 0 to 127 and EN falling, at
# one corner with 0.5 and 0.75 nH leads.
en-fall: logic
	signoff sim $(CONFIG) en_fall --corner $(CORNER) --at lead=0.5n,0.75n

# The stock OpenROAD flow on the logic, in build/flow.
flow:
	sh flow/run.sh

cell network:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# The model's characterisation and its table at one corner, without
# mismatch, and the model against the whole circuit (tt only).
model:
	signoff sim $(CONFIG) model --corner $(CORNER) --samples 0

agree: logic layout
	signoff sim $(CONFIG) agree --corner tt

# The agree bench at codes 16, 32, 64 and 127 at every corner, three corners
# at a time, and its table in build/agree_corners/table.md. The bench takes
# the codes from AGREE_CODES, so the CI row keeps its three codes. signoff
# judges the agree rows at every corner given, so its status is ignored here,
# and the table's script fails on a corner that gave no figures.
AGREE_CORNERS := tt ss_cold ss_hot ff_hot
AGREE_CODES := 16,32,64,127

agree-corners: logic layout
	-AGREE_CODES=$(AGREE_CODES) signoff sim $(CONFIG) agree --corner $(subst $(space),$(comma),$(AGREE_CORNERS)) \
		-j 3 --out build/agree_corners
	$(PYTHON) benches/agree.py --collect build/agree_corners/spec/agree --corners "$(AGREE_CORNERS)" \
		--output build/agree_corners/table.md --run "make agree-corners at commit $(RUN_COMMIT), extracted array"
	cat build/agree_corners/table.md

# The pa bench at tt and ss_hot over package leads of 0.25 to 0.75 nH and drain
# capacitance within 10%, recorded in doc/leads.md. Ten runs, two and then
# four at a time.
# A run that gives no figure still lets the table be written, and then the
# table's script fails.
leads: logic
	-signoff sim $(CONFIG) pa --corner tt,ss_hot -j 2 --out build/leads/nominal
	-signoff sim $(CONFIG) pa --corner tt,ss_hot --at lead=0.25n,0.75n --at cdrain_shift=-0.1,0.1 -j 4 --out build/leads/sweep
	$(PYTHON) benches/leads_table.py build/leads/nominal/spec/values.csv build/leads/sweep/spec/values.csv --output doc/leads.md \
		--blocks "the unit array extracted from its layout, the other blocks on their schematics"

# The unit array's GDS, its extraction with each thermometer cell's fingers
# merged, and its picture. A layout that does not match its schematic gets no
# netlist, so that signoff's lvs can still judge the GDS; pex then fails too.
layout:
	$(KLAYOUT_PYTHON) layout/coira_array.py
	rm -f build/extracted/coira_array_merged.spice
	if signoff extract signoff/unit_array.toml coira_array; then $(PYTHON) layout/merge_fingers.py; \
	else echo "layout: build/gds/coira_array.gds does not match its schematic, no netlist merged" >&2; fi

layout-png: layout
	$(KLAYOUT_PYTHON) layout/plot_layout.py

# Load and unit-cell width swept over a 3 by 3 grid, pa at tt, ss_hot and
# ff_hot on the array drawn at each width, into doc/trade.csv and
# doc/trade.png. 27 runs, six at a time.
trade:
	$(PYTHON) scripts/trade.py --points 2

# The pa bench at ff_hot with the carrier stuck high at code 127: DC current
# of each side and its density in the drawn buses, recorded in doc/.
carrier-stuck: logic layout
	signoff sim records/records.toml carrier_stuck --corner ff_hot --out build/records/carrier_stuck

# Code 127 into a load of VSWR 3:1 at eight phases of its reflection, at the
# corners of highest and lowest swing, into doc/vswr.md. 16 runs, RECORD_JOBS
# at a time. As with leads, every run is made before the table fails on one that
# gave no figure.
# Each record remakes the layout first, which removes the merged extraction
# while it works, so run one record target at a time.
RECORD_JOBS ?= 8
VSWR_PHASES := 0 45 90 135 180 225 270 315
VSWR_CORNERS := ff_hot ss_cold
comma := ,
empty :=
space := $(empty) $(empty)

vswr: logic layout
	-signoff sim records/records.toml vswr --corner $(subst $(space),$(comma),$(VSWR_CORNERS)) \
		--at load_phase=$(subst $(space),$(comma),$(VSWR_PHASES)) -j $(RECORD_JOBS) --out build/records/vswr
	$(PYTHON) scripts/records_table.py build/records/vswr/spec/vswr --corners "$(VSWR_CORNERS)" \
		--parameter load_phase --values "$(foreach phase,$(VSWR_PHASES),$(phase).0)" \
		--columns "pout_dbm:output (dBm):2,drain_eff_pct:drain efficiency (%):1,settled:settled:0,subharmonic_dbc:largest k f0/8 (dBc):1,drain_max_v:drain (V):2,cascode_gate_drain_max_v:cascode gate to drain (V):2,cascode_drain_source_max_v:cascode drain to source (V):2,switch_drain_max_v:thin-switch drain (V):3,vdd_die_max_v:die VDD (V):3" \
		--title "code 127 into a load of VSWR 3:1, maxima over the whole record, extracted array" \
		--run "make vswr at commit $(RUN_COMMIT)" --out doc/vswr.md

# The pa bench at the band's edges and centre, at ss_hot and ff_hot, into
# doc/band.md. Six runs, RECORD_JOBS at a time.
BAND_CORNERS := ss_hot ff_hot
BAND_CARRIERS := 2400000000.0 2440000000.0 2483500000.0

band: logic layout
	-signoff sim records/records.toml pa --corner $(subst $(space),$(comma),$(BAND_CORNERS)) \
		--at f0=$(subst $(space),$(comma),$(BAND_CARRIERS)) -j $(RECORD_JOBS) --out build/records/band
	$(PYTHON) scripts/records_table.py build/records/band/spec/pa --corners "$(BAND_CORNERS)" \
		--parameter f0 --values "$(BAND_CARRIERS)" \
		--columns "pout_dbm:output (dBm):2,drain_eff_pct:drain efficiency (%):1,total_eff_pct:efficiency from both supplies (%):1,phase_shift_deg:phase shift 127 to 16 (deg):1,step_db:step 127 over 16 (dB):1,supply_mw:supply (mW):1" \
		--title "pa bench at the band's edges and centre, f0 in Hz, extracted array" \
		--run "make band at commit $(RUN_COMMIT)" --out doc/band.md

# The tuning MIM doubled and the network retuned to the same load, against
# the design as drawn: pa and model at tt on each, into doc/mim_doubled.md.
# Four runs side by side, about 15 minutes.
mim-doubled:
	$(PYTHON) scripts/mim_doubled.py --run "commit $(RUN_COMMIT)" --table doc/mim_doubled.md

# VDD power of each block from one pa run at tt, each block's VDD through its
# own 0 V source in a copy of the netlists, into doc/power.md. About 16 minutes.
power-split:
	$(PYTHON) scripts/power_split.py --run "commit $(RUN_COMMIT)"

# pa at tt with every wire load not yet drawn doubled, in a copy of the
# netlists, into doc/wire_margin.md. About 16 minutes.
wire-margin:
	$(PYTHON) scripts/wire_margin.py --run "commit $(RUN_COMMIT)"

# Datasheet plots at tt. The evm run's own characterisation gives the model
# table. Give AGREE_POINTS, the agree bench's agree_points.txt, to add the
# transistor points.
AGREE_POINTS ?=
PLOTS_RUN = commit $(RUN_COMMIT)

plots: logic layout
	signoff sim $(CONFIG) pa --corner tt --out build/plots/pa
	signoff sim $(CONFIG) wake --corner tt --out build/plots/wake
	signoff sim $(CONFIG) evm --corner tt --out build/plots/evm
	$(PYTHON) scripts/plots/model_table.py build/plots/evm/spec/evm/tt/characterise/coira_pa.table \
		$(if $(AGREE_POINTS),--points $(AGREE_POINTS)) \
		--run "characterised in the evm bench at tt, extracted array, other blocks on schematics, $(PLOTS_RUN)"
	$(PYTHON) scripts/plots/pa_waveforms.py build/plots/pa/spec/pa/tt/pa_code127.txt \
		--run "pa bench at tt, extracted array, other blocks on schematics, $(PLOTS_RUN)"
	$(PYTHON) scripts/plots/wake.py build/plots/wake/spec/wake/tt \
		--run "wake bench at tt, extracted array, other blocks on schematics, $(PLOTS_RUN)"
	$(PYTHON) scripts/plots/constellation.py build/plots/evm/spec/evm/tt/evm_constellation.txt \
		--run "evm bench at tt, model characterised in the same run, $(PLOTS_RUN)"
	$(PYTHON) scripts/plots/efficiency.py build/plots/evm/spec/evm/tt/characterise/coira_pa.table build/plots/pa/spec/pa/tt \
		--run "model characterised in the evm bench at tt, points from the pa bench at tt, extracted array, other blocks on schematics, $(PLOTS_RUN)"
	$(KLAYOUT_PYTHON) layout/plot_layout.py

# The phase against code with the phase table off and on at tt and ff_hot,
# doc/phase.png. PHASE_RUNS names a sign-off run's spec folder instead of
# running the phase bench here (four whole-circuit passes, about 40 minutes).
PHASE_RUNS ?=
phase-plot: logic layout
	$(if $(PHASE_RUNS),,signoff sim $(CONFIG) phase --corner tt --out build/plots/phase_tt)
	$(if $(PHASE_RUNS),,signoff sim $(CONFIG) phase --corner ff_hot --out build/plots/phase_ff_hot)
	$(PYTHON) scripts/plots/phase.py \
		--run tt $(if $(PHASE_RUNS),$(PHASE_RUNS)/phase/tt,build/plots/phase_tt/spec/phase/tt) \
		--run ff_hot $(if $(PHASE_RUNS),$(PHASE_RUNS)/phase/ff_hot,build/plots/phase_ff_hot/spec/phase/ff_hot) \
		--caption "phase bench at tt and ff_hot, $(PLOTS_RUN), written by scripts/plots/phase.py: model and whole circuit with the extracted array" \
		--out doc/phase.png

mismatch:
	signoff sim $(CONFIG) mismatch --corner tt --samples $(MISMATCH_SEEDS) -j 2 --out build/mismatch
	$(PYTHON) scripts/mismatch_table.py build/mismatch/spec/mismatch --samples $(MISMATCH_SEEDS) \
		--run "commit $(RUN_COMMIT), schematic" --out doc/mismatch.md

# One signoff call a corner, because the network bench has no VDD and signoff
# will not run a bench that ignores {vdd} over corners of different VDD. The
# corners run side by side, one thread each, each in its own folder. Every
# corner runs even when one fails, and the target fails afterwards.
crossed: logic logic-cells layout
	mkdir -p build/crossed
	status=0; pids=; \
	for corner in $(CROSSED_CORNERS); do \
		signoff sim corners/crossed.toml $(CROSSED_BENCHES) --corner $$corner -j 1 --out build/crossed/$$corner \
			> build/crossed/$$corner.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for corner in $(CROSSED_CORNERS); do cat build/crossed/$$corner.log; done; \
	$(PYTHON) scripts/corners_table.py build/crossed --corners "$(CROSSED_CORNERS)" --benches "$(CROSSED_BENCHES)" \
		--run "commit $(RUN_COMMIT), extracted array" --out build/crossed/table.md || status=1; \
	exit $$status

test:
	$(PYTHON) -m pytest -q tests

# Both configurations run, even when the first fails, and either failure fails
# the target.
signoff: logic logic-cells layout
	status=0; \
	signoff run signoff/unit_array.toml || status=1; \
	signoff run $(CONFIG) || status=1; \
	exit $$status

pending:
	@echo "OPEN ITEMS (signoff/pending)"
	@cat signoff/pending

lock:
	signoff lock

clean:
	rm -rf build

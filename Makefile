SIGNOFF ?= signoff
CONFIG := signoff/khamix.toml
CONFIGS := signoff/khamix_core.toml signoff/khamix_term.toml signoff/khamix_bias.toml signoff/khamix.toml
PYTHON ?= python3
PYTHON_EXE ?= python3
NGSPICE_ENV := SPICE_USERINIT_DIR=$(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice PDK=ihp-sg13g2
BLOCK_DECKS := $(wildcard benches/blocks/*.sp)

.PHONY: check test signoff convert blocks losses crossings layout extract bias_extract views pd_cases render plots clean

# the tests run beside the layout and the sign-off, to save CI time
check:
	$(MAKE) -j2 test signoff

test:
	$(PYTHON) -m pytest -q tests

# every configuration runs, side by side to save CI time, and a failure of any of them fails
# the target; each one's output is printed whole when it ends
signoff: extract
	@mkdir -p build/logs; status=0; pids=""; \
	for config in $(CONFIGS); do \
		$(SIGNOFF) run $$config > build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/logs/$$(basename $$config .toml).log; done; \
	echo "Open items (signoff/pending):"; \
	grep -v '^\s*\(#\|$$\)' signoff/pending; \
	exit $$status

# the mixer converting 3432, 6072 and 7656 MHz to 100 and 264 MHz at the typical corner, on
# the extracted core
convert: extract
	$(SIGNOFF) sim $(CONFIG) conversion --corner tt

# the gain loss chain; it reads devices by name, which an extracted core renumbers
losses:
	$(SIGNOFF) sim $(CONFIG) losses --corner tt,ss_hot_bcs --schematic

# block decks at typical, each in its own folder
blocks: $(patsubst benches/blocks/%.sp,build/blocks/%.log,$(BLOCK_DECKS))

build/blocks/%.log: benches/blocks/%.sp ip/*.spice
	@mkdir -p build/blocks/$*
	cd build/blocks/$* && $(NGSPICE_ENV) ngspice -b $(CURDIR)/$< > $(CURDIR)/$@ 2>&1
	@grep -E '^[a-z_0-9]+ *= ' $@ || true

# the drawn core blocks, the core, the termination and the bias block under build/layout,
# device cells from the kit's PCells
layout:
	$(PYTHON) layout/khamix_core.py
	$(PYTHON) layout/khamix_term.py
	$(PYTHON) layout/khamix_bias.py

# the core's extracted netlist, its fingers joined into the kit's multi-finger devices, the
# termination's and the bias block's
extract: layout
	$(SIGNOFF) extract signoff/khamix_core.toml
	$(SIGNOFF) extract signoff/khamix_term.toml
	$(PYTHON) layout/merge_fingers.py build/extracted/khamix_core.spice build/extracted/khamix_core_merged.spice
	$(PYTHON) -m layout.views design build/extracted/khamix_core_merged.spice build/layout/khamix_core.gds build/extracted/khamix_core_design.spice
	$(MAKE) bias_extract

# the bias block alone, drawn, extracted, its fingers joined and its wiring capacitors under
# 0.1 fF dropped; the planted faults in the bias block remake it with this
bias_extract:
	$(PYTHON) layout/khamix_bias.py
	$(SIGNOFF) extract signoff/khamix_bias.toml
	$(PYTHON) layout/merge_fingers.py build/extracted/khamix_bias.spice build/extracted/khamix_bias_merged.spice
	$(PYTHON) -m layout.views trimmed build/extracted/khamix_bias_merged.spice build/extracted/khamix_bias_design.spice

# sparam, conversion and the model on each view of the extracted core, gathered into
# build/views/views.csv; VIEWS, VIEW_CORNERS and VIEW_BENCHES narrow a run, and earlier runs
# of the same netlists stay in the table
VIEWS ?= design fingers fingers_rf joined_rf joined
VIEW_CORNERS ?= tt,ss_cold,ss_hot,ss_hot_bcs,ff_cold
VIEW_BENCHES ?= sparam conversion model
VIEW_JOBS ?= 2
views: extract
	@mkdir -p build/views
	$(PYTHON) -m layout.views rf build/extracted/khamix_core.spice build/views/khamix_core_fingers_rf.spice
	$(PYTHON) -m layout.views rf build/extracted/khamix_core_merged.spice build/views/khamix_core_joined_rf.spice
	$(PYTHON) -m tools.views --views "$(VIEWS)" --corners "$(VIEW_CORNERS)" --benches "$(VIEW_BENCHES)" -j $(VIEW_JOBS)

# the power-down cases of the design review on the extracted mixer, each bench's output under
# build/pd_cases; the leakage also at ff, 1.32 V and 85 C, which no locked corner reaches
PD_CASES ?= pd_ramp pd_cycle pd_no_reference pd_slow
PD_CORNERS ?= tt,ss_cold,ss_hot,ss_hot_bcs,ff_cold
pd_cases: extract
	@mkdir -p build/pd_cases
	for bench in $(PD_CASES); do \
		$(SIGNOFF) sim $(CONFIG) $$bench --corner $(PD_CORNERS) --out build/pd_cases/$$bench > build/pd_cases/$$bench.log 2>&1 || exit 1; \
		grep "^$$bench " build/pd_cases/$$bench.log; \
	done
	$(SIGNOFF) sim $(CONFIG) pd --corner ff_cold --at temp=85 --out build/pd_cases/pd_ff_hot
	$(SIGNOFF) sim $(CONFIG) pd_level --corner ff_cold --out build/pd_cases/pd_level_ff
	$(SIGNOFF) sim $(CONFIG) pd_level --corner tt --at vdd=1.32 --out build/pd_cases/pd_level_tt
	$(SIGNOFF) sim $(CONFIG) pd_droop --corner tt,ss_hot,ss_hot_bcs --out build/pd_cases/pd_droop
	$(SIGNOFF) sim $(CONFIG) pd_droop --corner ff_cold --at temp=85 --out build/pd_cases/pd_droop_ff_hot

# pictures of drawn blocks for the docs; the renderer needs KLayout's Python module
RENDER_CELLS ?= khamix_core khamix_bias
RENDER_DIR ?= doc
render: layout
	@mkdir -p $(RENDER_DIR)
	for cell in $(RENDER_CELLS); do \
		$(PYTHON_EXE) layout/render.py build/layout/$$cell.gds $$cell $(RENDER_DIR)/$$cell.png || exit 1; \
	done

# datasheet plots under doc from the model, conversion and sparam benches at every corner
plots: extract
	$(SIGNOFF) sim $(CONFIG) model conversion sparam --corner tt,ss_cold,ss_hot,ss_hot_bcs,ff_cold -j 5 --out build/signoff/plots
	$(PYTHON) doc/plots.py build/signoff/plots doc

clean:
	rm -rf build

# benches at the corner crossings that CI leaves out, run once by hand
CROSSING_BENCHES ?= gm_ac bias_op if_port cmfb sparam kick conversion
crossings: extract
	@mkdir -p build
	bash -o pipefail -c "bash benches/crossings.sh $(CROSSING_BENCHES) | tee build/crossings.txt"

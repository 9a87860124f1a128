# cusp-gain: main targets. signoff (the project's sign-off command), ngspice and
# klayout are tools of the machine; `make check` is the test command that .ci/run calls.
PY ?= python3
CFG = signoff/cusp-gain.toml

# the drawn core: its script, its GDS (never committed) and its picture
CORE = layout/core.py
GDS = build/layout/cg_core.gds
LAYOUT_PNG = docs/core_layout.png
KIT_KLAYOUT = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
RULES = $(PY) layout/rules.py $(GDS) cg_core

.PHONY: gainlaw test layout pex rules layout-png check mismatch mismatch-offset mismatch-gainlaw hd3-sweeps model-sweep model-thd datasheet-plots crossings clean

# the main job: the gain law of the whole circuit at typical, and its plot
gainlaw: layout pex
	signoff sim $(CFG) gainlaw --corner tt
	$(PY) -m meas.plot_gainlaw build/signoff/cusp-gain.sim.gainlaw/spec/gainlaw/tt docs/gainlaw_tt.png

# the measurement code's tests
test:
	$(PY) -m pytest -q tests

# the drawn core, written by its klayout.db script
# The old GDS is removed first, because a script that writes none must fail here
# rather than leave a stale one for the rules and the sign-off.
layout:
	@test -f $(CORE) || { echo "layout: $(CORE) is missing, so there is no core to draw" >&2; exit 1; }
	rm -f $(GDS)
	mkdir -p $(dir $(GDS))
	@# the kit's pycell library writes and removes /tmp/<module>_pre.py as it loads, so two
	@# builds at once (the planted faults) race on it; each build gets its own TMPDIR
	tmp=$$(mktemp -d) && KLAYOUT_PATH=$(KIT_KLAYOUT) TMPDIR=$$tmp klayout -zz -r $(CORE); \
	  rc=$$?; rm -rf $$tmp; exit $$rc
	@test -s $(GDS) || { echo "layout: $(CORE) ran but wrote no $(GDS)" >&2; exit 1; }

# the core's netlist for the benches: Magic's extraction through signoff, then each
# resistor body's capacitance spread to its ends (layout/pex.py)
PEX = build/extracted/cg_core.reduced.spice
pex:
	rm -f build/extracted/cg_core.spice $(PEX)
	signoff extract -D core_netlist= signoff/cusp-gain-core.toml cg_core
	$(PY) layout/pex.py build/extracted/cg_core.spice $(PEX)

# LU.b and the wide-metal spaces on the GDS that `make layout` wrote (exit 1 on a
# broken rule, 2 when the GDS cannot be read)
rules:
	$(RULES)

# the picture of the drawn core, from the GDS that `make layout` wrote
layout-png:
	$(PY) layout/png.py $(GDS) cg_core $(LAYOUT_PNG)

# what CI runs: the tests, the drawn core and its rules, then the whole sign-off of
# every configuration
# The rules' verdict is held until the sign-off has run, to keep the sign-off's DRC
# in the same log as the rules' figures when a rule is broken.
check: test layout pex
	@echo "== $(RULES)"; rules=0; $(RULES) || rules=$$?; \
	for c in signoff/*.toml; do case $$c in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$c"; signoff run $$c || exit 1; done; \
	echo "== signoff/pending (open items)"; cat signoff/pending; \
	if [ $$rules -ne 0 ]; then echo "check: layout/rules.py failed on $(GDS)" >&2; exit 1; fi

# the gain law under the 30 fixed mismatch seeds at tt (long; recorded in
# docs/runs/gainlaw-mismatch.md by meas.record_mismatch)
mismatch-gainlaw:
	signoff sim $(CFG) gainlaw --corner tt --samples 30
	$(PY) -m meas.record_mismatch build/signoff/cusp-gain.sim.gainlaw/spec/gainlaw docs/runs/gainlaw-mismatch.md

# HD3 against amplitude along the signal path at gsel 0, 0.5 and 1, at tt and ss_hot
# (design review D1, D2; recorded in docs/runs/hd3-sweeps.md by meas.record_hd3)
HD3_AT = --at gsel=0,0.5,1 --at hd3_scale=0.25,0.5,1,1.41,2
hd3-sweeps:
	rm -rf build/hd3 && mkdir -p build/hd3
	for c in tt ss_hot; do \
	  signoff sim $(CFG) hd3 --corner $$c $(HD3_AT) || exit 1; \
	  cp -r build/signoff/cusp-gain.sim.hd3/spec/hd3 build/hd3/$$c; done
	$(PY) -m meas.record_hd3 docs/runs/hd3-sweeps.md build/hd3/tt build/hd3/ss_hot

# the model's control sweep
MODEL_SWEEP = build/model-sweep
model-sweep:
	rm -rf $(MODEL_SWEEP) && mkdir -p $(MODEL_SWEEP)
	signoff sim $(CFG) model --corner tt --out $(MODEL_SWEEP)/cusp-gain.sim.model; \
	$(PY) -m meas.record_model sweep --status $$? \
	  $(MODEL_SWEEP)/cusp-gain.sim.model/spec/model/tt docs/runs/model-sweep.md

# the model's harmonics
# signoff sim exits 1 when a row is missed, as thd is at gsel 0, so each exit code is
# handed to the script, which records the run and fails only where figures are missing.
MODEL_THD = build/model-thd
model-thd:
	rm -rf $(MODEL_THD) && mkdir -p $(MODEL_THD)
	signoff sim $(CFG) model --corner tt --out $(MODEL_THD)/cusp-gain.sim.model; model=$$?; \
	start=$$(date +%s); \
	signoff sim $(CFG) thd -j 2 --corner tt --at gsel=0,0.5,1 --out $(MODEL_THD)/cusp-gain.sim.thd; \
	thd=$$?; $(PY) -m meas.record_model thd --model-status $$model --thd-status $$thd \
	  --thd-seconds $$(( $$(date +%s) - start )) $(MODEL_THD)/cusp-gain.sim.model/spec/model/tt \
	  $(MODEL_THD)/cusp-gain.sim.thd/spec/thd $(MODEL_THD)/va docs/runs/model-thd.md

# the datasheet's curves (docs/gain_corners.png, noise_thd_gain.png, bw_response.png):
# gainlaw, bw and thd (its row's gsel 0, 0.5, 1) at the five locked corners, noise at tt
# and ff_hot_lowv over gsel, then meas/plot_datasheet.py (long, about 30 minutes at -j 2;
# run by hand, outside CI)
# signoff sim exits 1 when a row is missed, as bw, noise and thd are at some corners, so
# only another exit stops here. The plot script refuses every run that failed.
DATASHEET = build/datasheet
DATASHEET_CORNERS = tt,ss_cold,ss_hot,ff_hot,ff_hot_lowv
datasheet-plots: layout pex
	rm -rf $(DATASHEET) && mkdir -p $(DATASHEET)
	for b in gainlaw bw thd; do \
	  signoff sim $(CFG) $$b -j 2 --corner $(DATASHEET_CORNERS) \
	    --out $(DATASHEET)/cusp-gain.sim.$$b || [ $$? -eq 1 ] || exit 1; done
	signoff sim $(CFG) noise -j 2 --corner tt,ff_hot_lowv --at gsel=0,0.25,0.5,0.75,1 \
	  --out $(DATASHEET)/cusp-gain.sim.noise || [ $$? -eq 1 ]
	$(PY) -m meas.plot_datasheet $(DATASHEET) docs

# each block's shortest benches at six crossing corners, on a scratch configuration
# under build/crossings (outside CI; recorded in docs/runs/crossings.md)
crossings:
	$(PY) -m meas.crossings docs/runs/crossings.md --jobs 4

# mid-gain sigma by device group at tt, one signoff sim a group, into docs/notes/mismatch.md
mismatch:
	$(PY) -m meas.mismatch_groups --bench midgain --figure gain_db --unit dB

# the same for the offset at maximum gain
mismatch-offset:
	$(PY) -m meas.mismatch_groups --bench offset --figure vos_mv --unit mV

clean:
	rm -rf build

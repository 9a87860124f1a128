# cusp-gain: main targets. signoff (the project's sign-off command) and ngspice
# are tools of the machine; `make check` is the test command that .ci/run calls.
PY ?= python3
CFG = signoff/cusp-gain.toml

.PHONY: gainlaw test check mismatch mismatch-offset mismatch-gainlaw clean

# the main job: the gain law of the whole circuit at typical, and its plot
gainlaw:
	signoff sim $(CFG) gainlaw --corner tt
	$(PY) -m meas.plot_gainlaw build/signoff/cusp-gain.sim.gainlaw/spec/gainlaw/tt docs/gainlaw_tt.png

# the measurement code's tests
test:
	$(PY) -m pytest -q tests

# what CI runs: the tests, then the whole sign-off of every configuration
check: test
	@for c in signoff/*.toml; do case $$c in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$c"; signoff run $$c || exit 1; done
	@echo "== signoff/pending (open items)"; cat signoff/pending

# second review, case 4: the gain law under the 30 fixed mismatch seeds at tt
# (long; results are recorded in docs/runs/gainlaw-mismatch.md by meas.record_mismatch)
mismatch-gainlaw:
	signoff sim $(CFG) gainlaw --corner tt --samples 30
	$(PY) -m meas.record_mismatch build/signoff/cusp-gain.sim.gainlaw/spec/gainlaw docs/runs/gainlaw-mismatch.md

# mid-gain sigma by device group at tt, one signoff sim a group, into docs/notes/mismatch.md
mismatch:
	$(PY) -m meas.mismatch_groups --bench midgain --figure gain_db --unit dB

# the same for the offset at maximum gain
mismatch-offset:
	$(PY) -m meas.mismatch_groups --bench offset --figure vos_mv --unit mV

clean:
	rm -rf build

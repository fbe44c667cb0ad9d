# anglefeed
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= power
CORNER ?= tt
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

.PHONY: signoff test pytest sim rugged-long crossed sweep linearity model-basis plots clean layout extract \
	layout-png saturation-step overdrive convergence reference layout-bias-gen layout-current-multiplier \
	layout-cascode-bias

# drawn core and its extracted netlist
# The kit's PCell library writes and deletes fixed file names in TMPDIR, so
# two KLayout runs started together (signoff builds faults in parallel) need
# folders of their own.
KLAYOUT_RUN = tmp=$$(mktemp -d) && TMPDIR=$$tmp klayout -zz -r $(1); status=$$?; rm -rf $$tmp; exit $$status

layout:
	@$(call KLAYOUT_RUN,layout/pa_core.py)

build/layout/pa_core.gds: layout/pa_core.py
	@$(call KLAYOUT_RUN,$<)

extract: build/layout/pa_core.extracted.spice

# everything the configurations read from build/layout
DRAWN = build/layout/pa_core.extracted.spice build/layout/bias_gen.gds build/layout/cascode_bias.gds \
	build/layout/current_multiplier.extracted.spice

build/layout/pa_core.extracted.spice: build/layout/pa_core.gds layout/extract_core.py spice/pa_core.spice
	$(PYTHON) layout/extract_core.py build/layout/pa_core.gds spice/pa_core.spice $@

# drawn bias blocks
layout-bias-gen:
	@$(call KLAYOUT_RUN,layout/bias_gen.py)

build/layout/bias_gen.gds: layout/bias_gen.py
	@$(call KLAYOUT_RUN,$<)

layout-cascode-bias:
	@$(call KLAYOUT_RUN,layout/cascode_bias.py)

build/layout/cascode_bias.gds: layout/cascode_bias.py
	@$(call KLAYOUT_RUN,$<)

layout-current-multiplier:
	@$(call KLAYOUT_RUN,layout/current_multiplier.py)

build/layout/current_multiplier.gds: layout/current_multiplier.py
	@$(call KLAYOUT_RUN,$<)

# Magic writes each of the multiplier's 164 fingers as a device, which made the
# amplifier's benches about five times slower, so the simulated netlist has the
# parallel fingers merged and the shorted dummies dropped.
build/layout/current_multiplier.extracted.spice: build/layout/current_multiplier.gds layout/merge_fingers.py \
		spice/current_multiplier.spice
	signoff extract -D merged= signoff/current_multiplier.toml current_multiplier
	$(PYTHON) layout/merge_fingers.py build/extracted/current_multiplier.spice $@

# doc/pa_core_layout.png and doc/bias_layout.png are drawn by layout/render.py
BIAS_GDS = build/layout/bias_gen.gds build/layout/current_multiplier.gds build/layout/cascode_bias.gds
layout-png: build/layout/pa_core.gds $(BIAS_GDS)
	$(PYTHON) layout/render.py build/layout/pa_core.gds doc/pa_core_layout.png
	$(PYTHON) layout/render.py $(BIAS_GDS) doc/bias_layout.png

# whole sign-off on every configuration
signoff: $(DRAWN)
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# measurement tests, then the whole sign-off
test: pytest signoff

pytest:
	@$(PYTHON) -m pytest -q tests; status=$$?; \
	if [ $$status -eq 5 ]; then echo "pytest collected no tests" >&2; exit 1; fi; \
	exit $$status

# one bench at one corner while designing
sim: $(DRAWN)
	signoff sim signoff/anglefeed.toml $(BENCH) --corner $(CORNER)

# 30 ns steady state at the OP1dB drive and over the VSWR load phase
rugged-long: $(DRAWN)
	PYTHONPATH=. $(PYTHON) tools/rugged_long.py --output runs/rugged-long.csv

# mean base current of one saturated npn13G2 against the step, term by term
saturation-step:
	PYTHONPATH=. $(PYTHON) tools/saturation_step.py --output runs/saturation-step.csv

# saturating benches at four steps on today's core, and the coarsest step that converges
convergence: $(DRAWN)
	PYTHONPATH=. $(PYTHON) tools/convergence.py --output runs/convergence.csv

# settled peaks at 3.6:1 at the worst load phases of runs/rugged-long.csv, 0.5 to 3 dB above
# the OP1dB drive, and the largest safe drive
overdrive: $(DRAWN) runs/rugged-long.csv
	PYTHONPATH=. $(PYTHON) tools/overdrive.py --record runs/rugged-long.csv --cores 7 --output runs/overdrive.csv

# quiescent, gain, OP1dB power, PAE and EVM at 150, 200 and 250 uA into iref, and the draw
# at 0 uA, at tt and fast_cold
reference: $(DRAWN)
	PYTHONPATH=. $(PYTHON) tools/reference_current.py --output runs/reference-current.csv

# short benches once at the crossed corners, outside CI
crossed: $(DRAWN)
	PYTHONPATH=. $(PYTHON) tools/crossed_corners.py --cores 5 --output runs/crossed-corners.csv

# drive sweep and collector load at four corners
sweep: $(DRAWN)
	PYTHONPATH=. $(PYTHON) tools/sweep.py --output runs/sweep.csv --collector runs/collector-load.csv

# model IM3, ACPR and EVM at every corner of the drive-sweep record, against a lookup
# table of the record and a transistor two-tone at tt and fast_cold
linearity: $(DRAWN)
	PYTHONPATH=. $(PYTHON) tools/linearity.py --input runs/sweep.csv --output runs/model-linearity.csv

# candidate bases of the model against the drive-sweep record
model-basis:
	PYTHONPATH=. $(PYTHON) tools/model_basis.py --input runs/sweep.csv --output runs/model-basis.csv

# doc/small_signal.png, doc/power_sweep.png, doc/am_am_am_pm.png and doc/collector_load.png are drawn by
#   tools/plots.py from build/sweep/model/spec/model/CORNER/sparam.s2p, runs/sweep.csv and
#   runs/collector-load.csv (all three from make sweep), and doc/pa_core_layout.png by layout-png
plots: layout-png
	PYTHONPATH=. $(PYTHON) tools/plots.py --sparam build/sweep/model/spec/model --sweep runs/sweep.csv \
		--collector runs/collector-load.csv --output doc

clean:
	rm -rf build

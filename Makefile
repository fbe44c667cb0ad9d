# anglefeed
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= power
CORNER ?= tt

.PHONY: signoff test pytest sim rugged-long clean

# whole sign-off on every configuration
signoff:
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
sim:
	signoff sim signoff/anglefeed.toml $(BENCH) --corner $(CORNER)

# 30 ns steady state at the OP1dB drive and the four VSWR loads
rugged-long:
	PYTHONPATH=. $(PYTHON) tools/rugged_long.py --output runs/rugged-long.csv

clean:
	rm -rf build

# hardtruedelay: build and check targets. `signoff` (on PATH) is the project's sign-off tool.
CONFIG := signoff/ttd.toml
PYTHON ?= python3

.PHONY: setup sim test check clean

# Python packages the measurement code imports.
setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# The ac bench at typical, and the group-delay plot of the five coarse codes (schematic, typical).
sim:
	signoff sim $(CONFIG) ac --corner tt
	$(PYTHON) -m meas.plot build/signoff/ttd.sim.ac/spec/ac/tt docs/gd_tt.png --label "schematic, typical, signoff sim ac --corner tt"

# Known-answer tests of the measurement code.
test:
	$(PYTHON) -m pytest tests -q

# What CI runs: the tests, then the whole sign-off of every configuration, and the pending list.
check: test
	signoff run $(CONFIG)
	@echo "--- signoff/pending (figures and parts not yet met or built) ---"
	@cat signoff/pending

clean:
	rm -rf build

# hardtruedelay: build and check targets. `signoff` (on PATH) is the project's sign-off tool.
CONFIG := signoff/ttd.toml
PYTHON ?= python3

.PHONY: setup sim test check clean crossings mc-long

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

# Outside CI: each block's shortest bench once at the crossings (slow at 1.89 V, fast at 1.71 V,
# tt at -40 and 85 C, slow and fast against the opposite res and cap corner); writes docs/crossings.md.
crossings:
	$(PYTHON) scripts/crossings.py -j 4 --out docs/crossings.md

# Outside CI: 300 fixed-seed mismatch samples of the mc bench at tt; sigma with its confidence
# interval and the split by node; writes docs/mc-long.md.
mc-long:
	signoff sim $(CONFIG) mc --corner tt --samples 300 -j 4 --out build/mc_long
	$(PYTHON) -m meas.mc_long build/mc_long --out docs/mc-long.md \
	  --label "signoff sim $(CONFIG) mc --corner tt --samples 300, commit $$(git rev-parse --short HEAD), schematic (drawn core extracted where built)"

clean:
	rm -rf build

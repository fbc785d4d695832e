# hardtruedelay: build and check targets. `signoff` (on PATH) is the project's sign-off tool.
CONFIG := signoff/ttd.toml
# the design benches (no row reads them), outside CI's sign-off; it includes CONFIG
DESIGN_CONFIG := benches/design/design.toml
PYTHON ?= python3

.PHONY: setup sim test check clean crossings mc-long layout core-png trim-png

# Python packages the measurement code imports.
setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# The drawn core, the ac bench at typical, and the group-delay plot of the five coarse codes (typical;
# the drawn core extracted, the other blocks schematic).
sim: layout
	signoff sim $(CONFIG) ac --corner tt
	$(PYTHON) -m meas.plot build/signoff/ttd.sim.ac/spec/ac/tt docs/gd_tt.png --label "tt, core extracted, rest schematic"

# The drawn section core (bridge and banks): Magic Tcl scripts on the kit's generators write
# build/layout/CELL.gds (flat) and .mag; signoff/ttd_core.toml and the layout keys in ttd.toml read them.
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_CELLS := ttd_hbridge ttd_capbank ttd_coarsebank ttd_trim
layout: $(LAYOUT_CELLS:%=build/layout/%.gds)
build/layout/%.gds: layout/%.tcl layout/common.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGIC_RC) $< > build/layout-$*.log 2>&1 || { tail -20 build/layout-$*.log; exit 1; }
	@grep -A1 '^DRC ' build/layout-$*.log
	@test -f $@
# the two half banks share their procs
build/layout/ttd_capbank.gds build/layout/ttd_coarsebank.gds: layout/bank.tcl

# Picture of the drawn core (docs/core.png) from the built GDS, by KLayout.
core-png: layout
	klayout -zz -r layout/core_png.py -rd out=docs/core.png -rd gds="build/layout/ttd_capbank.gds build/layout/ttd_coarsebank.gds build/layout/ttd_hbridge.gds"

# Picture of the drawn trim bank (docs/trim.png) from the built GDS, by KLayout.
trim-png: layout
	klayout -zz -r layout/core_png.py -rd out=docs/trim.png -rd gds="build/layout/ttd_trim.gds"

# Known-answer tests of the measurement code.
test:
	$(PYTHON) -m pytest tests -q

# What CI runs: the tests, the drawn cells from their scripts, then the whole sign-off of every
# configuration (the channel, the drawn core on its own, the drawn trim on its own), and the pending
# list. The three sign-off runs go at once (their runs and faults share the machine's cores; the
# channel's run is the long one), each printing its whole output when it ends (make -O); any
# failure fails the target.
SIGNOFF_CONFIGS := signoff/ttd.toml signoff/ttd_core.toml signoff/ttd_trim.toml
check: test layout model
	$(MAKE) --no-print-directory -O -k -j3 $(SIGNOFF_CONFIGS:signoff/%.toml=signoff-run-%)
	@echo "--- signoff/pending (figures and parts not yet met or built) ---"
	@cat signoff/pending

.PHONY: $(SIGNOFF_CONFIGS:signoff/%.toml=signoff-run-%)
# Each run starts clear of this make's flags: MAKEFLAGS (-j3 -k -O and the jobserver) would reach
# the makes inside the runs (the flow bench's OpenROAD-flow-scripts make failed under them in CI).
$(SIGNOFF_CONFIGS:signoff/%.toml=signoff-run-%): signoff-run-%:
	env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL signoff run signoff/$*.toml

# Outside CI: each block's shortest bench once at the crossings (slow at 1.89 V, fast at 1.71 V,
# tt at -40 and 85 C each at 1.71 and 1.89 V, the kit's sf and fs at 1.8 V 27 C; slow_rclow and
# fast_rchigh are sign-off corners now, run by every signoff run); writes docs/crossings.md.
crossings: layout
	$(PYTHON) scripts/crossings.py -j 4 --out docs/crossings.md

# Outside CI: 300 fixed-seed mismatch samples of the mc bench at tt; sigma with its confidence
# interval and the split by node; writes docs/mc-long.md.
mc-long: layout
	signoff sim $(CONFIG) mc --corner tt --samples 300 -j 4 --out build/mc_long
	$(PYTHON) -m meas.mc_long build/mc_long --out docs/mc-long.md \
	  --label "signoff sim $(CONFIG) mc --corner tt --samples 300, commit $$(git rev-parse --short HEAD), schematic (drawn core extracted where built)"

# --- model ---
# The channel's Verilog-A model (model/ttd_channel.va), compiled by OpenVAF for ngspice (pre_osdi)
# and for signoff's model bench (signoff/ttd.toml, bench `model`).
.PHONY: model model-png model-temp model-tile model-squint
MODEL_OSDI := build/model/ttd_channel.osdi
model: $(MODEL_OSDI)
$(MODEL_OSDI): model/ttd_channel.va
	@mkdir -p build/model
	openvaf $< -o $@

# Outside CI (about 5 minutes): the model bench at tt, slow and fast, and the plot of the model
# against the channel over the 80 codes (docs/model-agreement.png).
model-png: layout model
	for c in tt slow fast; do signoff sim $(CONFIG) model --corner $$c --out build/model_$$c || exit 1; done
	$(PYTHON) -m meas.model_plot docs/model-agreement.png \
	  --label "signoff sim $(CONFIG) model --corner tt/slow/fast, commit $$(git rev-parse --short HEAD); channel: drawn core extracted, other blocks schematic" \
	  tt=build/model_tt/spec/model/tt slow=build/model_slow/spec/model/slow fast=build/model_fast/spec/model/fast

# Outside CI (about 10 minutes): 10 fixed-seed mismatch samples of the model bench at tt (each fits
# the model from its own block runs), then 1,000 draws of a four-channel tile from the fitted
# parameters' covariance through the model's sensitivities; writes docs/model-tile.md.
model-tile: layout model
	signoff sim $(CONFIG) model --corner tt --samples 10 -j 2 --out build/model_mc
	$(PYTHON) -m meas.model_tile build/model_mc --work build/model_tile --out docs/model-tile.md \
	  --label "signoff sim $(CONFIG) model --corner tt --samples 10, commit $$(git rev-parse --short HEAD), block runs with the drawn core and trim extracted, other blocks schematic"

# Outside CI (about 20 minutes): the model bench at tt from -40 to 85 C in 5 C steps, the model's
# parameters fitted at each temperature from its block runs; writes docs/model-temp.md.
MODEL_TEMPS := $(shell seq -s, -40 5 85)
# Outside CI: the beam-squint example on the model (its default parameters, the tt fit): a
# 16-element line steered to 30 deg, true-time delay from the channel's codes against a phase
# shifter, 0.5 to 2.5 GHz; writes docs/model-squint.md and docs/model-squint.png.
model-squint: model
	$(PYTHON) -m meas.model_squint --work build/model_squint --out docs/model-squint.md --png docs/model-squint.png \
	  --label "make model-squint, commit $$(git rev-parse --short HEAD), model (tt fit)"

model-temp: layout model
	signoff sim $(CONFIG) model --corner tt --at temp=$(MODEL_TEMPS) -j 2 --out build/model_temp
	$(PYTHON) -m meas.model_temp build/model_temp --out docs/model-temp.md \
	  --label "signoff sim $(CONFIG) model --corner tt --at temp=-40..85 (5 C steps), commit $$(git rev-parse --short HEAD), drawn core extracted, other blocks schematic"

clean:
	rm -rf build

# --- datasheet ---
# make datasheet DS_LABEL="signoff run signoff/ttd.toml and signoff/ttd_core.toml, commit abc1234":
# the generated part of docs/datasheet.md and its curves (docs/datasheet/*.png) from a whole run of
# both configurations (build/signoff/ttd, build/signoff/ttd_core; DS_RUN, DS_CORE to read others),
# with the noise bench run here at the five corners (its label names this commit) and the generated
# docs/receive-path.md (make receive-path) quoted. DS_LABEL names the whole run.
# make touchstone: the sparam and ac benches at tt, build/touchstone/ttd_c{C}_f{F}.s4p of every code
# (not committed), and coarse 4 fine 0 read back and checked against the ac bench.
.PHONY: datasheet touchstone
DS_RUN ?= build/signoff/ttd
DS_CORE ?= build/signoff/ttd_core
DS_NOISE := build/signoff/ttd.sim.noise/spec/noise/tt
DS_NOISE_ALL := build/signoff/ttd.sim.noise/spec/noise
datasheet: layout
	@test -n "$(DS_LABEL)" || { echo 'make datasheet DS_LABEL="<the whole run: command, commit>"'; exit 1; }
	@# signoff sim judges the row noise_figure (held at tt alone) at every corner it runs, and exits
	@# non-zero where the NF is over the row's 21 dB at fast and fast_rchigh; the whole run holds that
	@# row at tt. A corner whose run broke before its folder was made reads "not yet run" in the table;
	@# one whose tables are missing or cut short fails meas.datasheet.
	signoff sim $(CONFIG) noise --corner tt,slow,fast,fast_rchigh,slow_rclow || \
	  echo "noise: the tt row noise_figure judged at the other corners too (see above); tables read below"
	$(PYTHON) -m meas.datasheet $(DS_RUN) $(DS_CORE) --doc docs/datasheet.md --png docs/datasheet \
	  --label "$(DS_LABEL)" --noise $(DS_NOISE) --noise-corners $(DS_NOISE_ALL) \
	  --noise-label "signoff sim $(CONFIG) noise --corner tt,slow,fast,fast_rchigh,slow_rclow, commit $$(git rev-parse --short HEAD)" \
	  --receive-path docs/receive-path.md

touchstone: layout
	signoff sim $(DESIGN_CONFIG) sparam --corner tt
	signoff sim $(CONFIG) ac --corner tt
	$(PYTHON) -m meas.touchstone build/signoff/ttd_design.sim.sparam/spec/sparam/tt build/touchstone \
	  --label "signoff sim $(DESIGN_CONFIG) sparam --corner tt, commit $$(git rev-parse --short HEAD), core extracted, rest schematic" \
	  --check-ac build/signoff/ttd.sim.ac/spec/ac/tt --check 4 0

# --- logic ---
# The control logic (rtl/ttd_ctrl.sv). `make logic`: its two simulations (the RTL under Icarus
# driving the channel model in ngspice against a model driven from the word, and the reset test)
# into build/logic; needs model/ttd_channel.va. `make flow`: the stock ORFS flow on sky130hd and its
# slow/fast timing into build/flow. signoff runs both as the command benches logic and flow.
.PHONY: logic flow
logic:
	SIGNOFF_DIR=$(CURDIR)/build/logic $(PYTHON) benches/rows/logic.py
flow:
	sh flow/run.sh $(CURDIR)/build/flow

# --- receive path ---
# Outside CI (about an hour on two cores): the large-signal, rejection and switching design benches
# (p1db, iip3, rej with 30 mismatch samples at tt, codesw, burst) at tt, slow and fast, two runs at
# once, into build/receive_path/; writes docs/receive-path.md (generated: its first line names the
# command and the commit).
.PHONY: receive-path
receive-path: layout
	$(PYTHON) scripts/receive_path.py -j 2 --out docs/receive-path.md

# --- tile ---
# Outside CI: the trim held over temperature and corner. The tiles of the trim search of a whole
# run (TRIM_RUN, build/signoff/ttd by default) simulated again with the codes it chose at tt 27 C,
# at tt -40 and 85 C, slow and fast (the first TRIM_DRAWS draws); writes docs/trim-temp.md.
.PHONY: trim-temp
TRIM_RUN ?= build/signoff/ttd
TRIM_DRAWS ?= 4
trim-temp: layout
	@test -n "$(TRIM_LABEL)" || { echo 'make trim-temp TRIM_LABEL="<the run that chose the codes>"'; exit 1; }
	$(PYTHON) scripts/trim_temp.py --codes $(TRIM_RUN)/spec/trim/tt/trim_draws.csv --draws $(TRIM_DRAWS) \
	  --out docs/trim-temp.md --label "$(TRIM_LABEL)"


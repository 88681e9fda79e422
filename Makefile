CONFIG := signoff/mimsy.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt slow fast
SAMPLES := 30
empty :=
space := $(empty) $(empty)
comma := ,

include rtl/sequencer.mk

.PHONY: typ corners mc model records plots datasheet operating-points crossings open-lead unit test

typ: cosim
	signoff sim $(CONFIG) channel --corner tt

corners: cosim
	for corner in $(CORNERS); do signoff sim $(CONFIG) channel --corner $$corner || exit 1; done

mc: cosim
	for corner in $(CORNERS); do \
		for bench in linearity balance; do \
			signoff sim $(CONFIG) $$bench --corner $$corner --samples $(SAMPLES) || exit 1; \
		done; \
	done

# fit at each corner from block runs, then the model's pulse against the transistors'
model: cosim layout
	signoff sim $(CONFIG) model --corner $(subst $(space),$(comma),$(CORNERS))

# phase charge at every code from the model, with the parameters of the last make model; the
# model runs of make test are in build/signoff/mimsy/spec/model
MODEL_RUNS ?= build/signoff/mimsy.sim.model/spec/model
records:
	python3 -m model.records $(MODEL_RUNS) --out build/records

# RUN names the run that left RUN_FOLDER, e.g. make datasheet RUN=".ci/run on commit 1234abc"
RUN_FOLDER ?= build/signoff
plots:
	@test -n "$(RUN)" || { echo "make $@: set RUN to the name of the run that left $(RUN_FOLDER)" >&2; exit 1; }
	python3 -c "import matplotlib" 2>/dev/null || python3 -m pip install matplotlib
	python3 doc/plots.py $(RUN_FOLDER) --run "$(RUN)"

datasheet: plots
	python3 doc/gen_datasheet.py $(RUN_FOLDER) --run "$(RUN)"

# the listing reads device names, so it runs on the schematic
operating-points:
	for corner in tt slow fast; do \
		signoff sim benches/operating_points.toml operating_points --corner $$corner --schematic || exit 1; \
	done
	signoff sim benches/operating_points.toml operating_points --corner slow --at temp=85 --schematic

CROSSINGS := ss_cold_36,ss_hot_30,ss_hot_36,ff_hot_30,sf,fs,ff_wcs,ss_bcs

# each block's shortest bench once at the crossings, outside CI
crossings: cosim layout
	signoff sim benches/crossings.toml startup sink_compliance source_compliance supply shorting \
		stability plain_op --corner $(CROSSINGS) --out build/signoff/crossings
	signoff sim benches/crossings.toml balance --samples 0 --corner $(CROSSINGS) \
		--out build/signoff/crossings-balance

# the idle channel with its lead open from time zero, outside CI: out is held by the outputs'
# leakage alone (doc/notes/operating-point-convergence.md)
open-lead: cosim layout
	signoff sim benches/open_lead.toml open_lead --corner tt,slow,fast --out build/signoff/open-lead

unit:
	python3 -m unittest discover -s tests -t . -v

test: unit cosim rules
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

include layout/layout.mk
include layout/rules.mk

CONFIG := signoff/mimsy.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt slow fast
SAMPLES := 30
empty :=
space := $(empty) $(empty)
comma := ,

include rtl/sequencer.mk

.PHONY: typ corners mc model operating-points crossings unit test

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
		stability --corner $(CROSSINGS) --out build/signoff/crossings
	signoff sim benches/crossings.toml balance --samples 0 --corner $(CROSSINGS) \
		--out build/signoff/crossings-balance

unit:
	python3 -m unittest discover -s tests -t . -v

test: unit cosim rules
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

include layout/layout.mk
include layout/rules.mk

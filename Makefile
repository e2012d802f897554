.PHONY: all setup test signoff check main blocks r3 leak clean layout layout-png model model-records \
	noise datasheet datasheet-corners
all: seq layout model

include flow/seq.mk

setup:
	bash tools/setup.sh

# tests and sign-off
# every configuration of signoff/, the whole macro's last
DRAWN_CONFIGS := $(filter-out signoff/pin_conveyor.toml %.limits.toml,$(wildcard signoff/*.toml))
CONFIGS := $(DRAWN_CONFIGS) signoff/pin_conveyor.toml

test: setup seq layout model
	python3 -m pytest -q tests
	bash tb/run_seq_tb.sh rtl --gate
	bash tb/run_seq_tb.sh netlist --gate

signoff: setup seq layout model
	@status=0; for c in $(CONFIGS); do signoff run $$c || status=1; done; exit $$status

# The whole macro's run, the longest, starts first; the drawn blocks' runs go beside it,
# and its log is printed last.
check: test
	@echo "---- signoff/pending: what is not met or not built yet ----"
	@cat signoff/pending
	@mkdir -p build/check
	@signoff run signoff/pin_conveyor.toml > build/check/pin_conveyor.log 2>&1 & top=$$!; \
	status=0; for c in $(DRAWN_CONFIGS); do echo "---- signoff run $$c"; signoff run $$c || status=1; done; \
	wait $$top || status=1; \
	echo "---- signoff run signoff/pin_conveyor.toml"; cat build/check/pin_conveyor.log; exit $$status

# design runs
main: setup seq layout model
	signoff sim signoff/pin_conveyor.toml main --corner tt

blocks: setup
	signoff sim benches/blocks/blocks.toml mux --corner tt

r3: setup
	signoff sim benches/blocks/blocks.toml r3_op --corner ss --schematic

leak: setup
	for c in ff ff_lib tt_lib; do \
	  signoff sim benches/blocks/leak.toml dff_leak --corner $$c --out build/leak || exit 1; \
	  signoff sim benches/blocks/leak.toml dff_leak --corner $$c --schematic --out build/leak || exit 1; \
	done

# drawn blocks
LAYOUTS := bias ccii_oc ccii

layout: $(LAYOUTS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.py layout/devices.py
	mkdir -p build/layout
	python3 layout/$*.py $@

layout-png: $(LAYOUTS:%=doc/%_layout.png)

doc/%_layout.png: build/layout/%.gds layout/png.py
	mkdir -p doc
	klayout -zz -r layout/png.py -rd gds=$< -rd png=$@ -rd width=900

# conveyor model
model: build/model/ccii.osdi

build/model/ccii.osdi: model/ccii.va
	mkdir -p build/model
	openvaf $< -o $@

# two corners at once, one core each
MODEL_CORNERS = tt ss ff

model-records: setup layout model
	@mkdir -p build/model-records
	@printf '%s\n' $(MODEL_CORNERS) | xargs -P 2 -I{} sh -c '\
	  signoff sim model/records.toml model_records --corner $$1 --samples 0 -j 1 \
	    --out build/model-records/$$1 > build/model-records/$$1.log 2>&1; rc=$$?; \
	  echo $$rc > build/model-records/$$1.rc; exit $$rc' sh {}; \
	status=$$?; \
	for corner in $(MODEL_CORNERS); do \
	  echo "---- model records at $$corner: exit $$(cat build/model-records/$$corner.rc)"; \
	  grep -v '^Not a sign-off' build/model-records/$$corner.log; \
	done; \
	exit $$status

# crossings
CROSSING_CORNERS = ss_hot ff_cold_low ff_hot_low ss_rc_low ff_rc_high
CROSSING_BENCHES = mux ac transfer offset stab startup wake step rail_pull

.PHONY: crossings
CROSSING_RUNS = $(foreach c,$(CROSSING_CORNERS),$(foreach b,$(CROSSING_BENCHES),$(b)-$(c)))

# Three runs at once, one core each, the logs printed in order at the end. The offset
# row fixes 85 C, so the offset bench is given -40 C as well to reach the cold crossings.
crossings: setup seq
	@mkdir -p build/crossings
	@printf '%s\n' $(CROSSING_RUNS) | xargs -P 3 -I{} sh -c '\
	  bench=$${1%%-*}; corner=$${1#*-}; at=; \
	  [ $$bench = mux ] && at="--at off_level=0,1"; \
	  [ $$bench = offset ] && at="--at temp=-40,85"; \
	  signoff sim benches/blocks/crossings.toml $$bench --corner $$corner --samples 0 -j 1 $$at \
	    --out build/crossings/$$1 > build/crossings/$$1.log 2>&1; rc=$$?; \
	  echo $$rc > build/crossings/$$1.rc; exit $$rc' sh {}; \
	status=$$?; \
	for run in $(CROSSING_RUNS); do \
	  echo "---- $$run: exit $$(cat build/crossings/$$run.rc)"; \
	  grep -v '^Not a sign-off' build/crossings/$$run.log; \
	done; \
	exit $$status

# The noise bench at each corner, one after the other.
noise: setup layout
	for c in tt ss ff; do \
	  signoff sim benches/blocks/noise.toml noise --corner $$c -j 1 --out build/noise/$$c || exit 1; \
	done

# Datasheet runs, two at a time (one core each). A run is BENCH-CORNER, its folder
# build/datasheet/BENCH-CORNER; the stamp beside it is written only when it passed, and
# any source of the macro or of a bench makes every run stale.
DS := build/datasheet
DS_RUNS := transfer-tt transfer-ss transfer-ff ac-tt stab-tt wake-tt offset-tt \
	noise-tt noise-ss noise-ff
DS_CORNER_RUNS := offset-ss offset-ff ac-ss ac-ff stab-ss stab-ff startup-tt startup-ss \
	startup-ff supply-tt supply-ss supply-ff wake-ss wake-ff main-ff
DS_PNGS := $(patsubst %,doc/%.png,transfer ac stab wake offset noise)
DS_INPUTS := $(wildcard spice/*.spice benches/*.sp benches/blocks/noise.* benches/measure/*.py) \
	$(LAYOUTS:%=build/layout/%.gds) build/seq/seq.spice signoff/pin_conveyor.toml \
	signoff/pin_conveyor.limits.toml

datasheet: setup seq layout
	@$(MAKE) --no-print-directory -j 2 $(DS_RUNS:%=$(DS)/%.done)
	python3 doc/plots.py --runs $(DS) --out doc
	@ls -l $(DS_PNGS)

# --corner holds every row of a bench at the corner given, so two runs fail as recorded in
# the datasheet (section Results): supply-ss, whose power-down current under 1 nA trips
# signoff's unit check, and supply-ff, whose active current is over the 250 uA that the
# row sets at tt. -k runs the rest all the same.
datasheet-corners: setup seq layout
	@$(MAKE) --no-print-directory -k -j 2 $(DS_CORNER_RUNS:%=$(DS)/corners/%.done)

# The plots' runs: the ac bench at three pad capacitances, the offset bench with 30
# mismatch samples, the noise bench from its own configuration.
$(DS)/%.done: $(DS_INPUTS)
	@mkdir -p $(DS)
	@run=$*; bench=$${run%%-*}; corner=$${run#*-}; \
	config=signoff/pin_conveyor.toml; options="--samples 0"; \
	case $$bench in \
	  ac) options="--samples 0 --at cpad=0,2e-12,1e-11";; \
	  offset) options="--samples 30";; \
	  noise) config=benches/blocks/noise.toml;; \
	esac; \
	echo "signoff sim $$config $$bench --corner $$corner $$options -j 1 --out $(DS)/$$run"; \
	signoff sim $$config $$bench --corner $$corner $$options -j 1 --out $(DS)/$$run \
	  > $(DS)/$$run.log 2>&1 || { cat $(DS)/$$run.log; exit 1; }; \
	grep -v '^Not a sign-off' $(DS)/$$run.log; touch $@

$(DS)/corners/%.done: $(DS_INPUTS)
	@mkdir -p $(DS)/corners
	@run=$*; bench=$${run%%-*}; corner=$${run#*-}; \
	echo "signoff sim signoff/pin_conveyor.toml $$bench --corner $$corner --samples 0 -j 1 --out $(DS)/corners/$$run"; \
	signoff sim signoff/pin_conveyor.toml $$bench --corner $$corner --samples 0 -j 1 \
	  --out $(DS)/corners/$$run > $(DS)/corners/$$run.log 2>&1 || { cat $(DS)/corners/$$run.log; exit 1; }; \
	grep -v '^Not a sign-off' $(DS)/corners/$$run.log; touch $@

clean:
	rm -rf build

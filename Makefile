# pin_conveyor: build and tests.
#   make          builds the sequencer's kit-cell netlist (build/seq/seq.spice), which
#                 signoff simulates as transistors
#   make setup    installs and checks the tools and packages (tools/setup.sh)
#   make main     the whole macro with its sequencer at tt (the main bench)
#   make check    what CI runs: the measurement scripts' tests, the sequencer's logic
#                 bench on the RTL and the netlist, the whole sign-off run, and the
#                 pending list
#   make blocks   the mux's block bench outside sign-off (benches/blocks), at tt
#   make r3       the R3 operating points at ss -40 C 1.62 V (docs/design-review.md)
#   make crossings  each block's shortest bench at the crossing corners, outside
#                 sign-off (benches/blocks/crossings.toml); logs in build/crossings

.PHONY: all setup test signoff check main blocks r3 clean
all: seq

include flow/seq.mk

setup:
	bash tools/setup.sh

test: setup seq
	python3 -m pytest -q tests
	bash tb/run_seq_tb.sh rtl --gate
	bash tb/run_seq_tb.sh netlist --gate

signoff: setup seq
	signoff run signoff/pin_conveyor.toml

check: test
	@echo "---- signoff/pending: what is not met or not built yet ----"
	@cat signoff/pending
	signoff run signoff/pin_conveyor.toml

main: setup seq
	signoff sim signoff/pin_conveyor.toml main --corner tt

blocks: setup
	signoff sim benches/blocks/blocks.toml mux --corner tt

r3: setup
	signoff sim benches/blocks/blocks.toml r3_op --corner ss --schematic

CROSSING_CORNERS = ss_hot ff_cold_low ff_hot_low ss_rc_low ff_rc_high
CROSSING_BENCHES = mux ac transfer offset stab startup wake

.PHONY: crossings
crossings: setup seq
	@mkdir -p build/crossings
	@failed=0; \
	for corner in $(CROSSING_CORNERS); do for bench in $(CROSSING_BENCHES); do \
	  log=build/crossings/$$bench-$$corner.log; at=; \
	  [ $$bench = mux ] && at="--at off_level=0,1"; \
	  signoff sim benches/blocks/crossings.toml $$bench --corner $$corner --samples 0 $$at \
	    --out build/crossings/$$bench-$$corner > $$log 2>&1; rc=$$?; \
	  echo "---- $$bench at $$corner: exit $$rc"; grep -v '^Not a sign-off' $$log; \
	  [ $$rc -eq 0 ] || failed=1; \
	done; done; \
	exit $$failed

clean:
	rm -rf build

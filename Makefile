# Incora build and test targets
CORNER ?= tt_27C_1v80
CONFIG := signoff/incora.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
RTL := rtl/incora_ctrl.sv rtl/incora_ctrl_cosim.sv

.PHONY: all rtl envelope envelope_codes31 wake powerdown stability bench crossings meter-test signoff test clean

all: rtl

# Logic, compiled and linted
build/rtl/incora_ctrl.vvp: $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -s incora_ctrl_cosim -o $@ $(RTL)
	verilator --lint-only -Wall rtl/incora_ctrl.sv --top-module incora_ctrl

rtl: build/rtl/incora_ctrl.vvp

# Whole-circuit benches at one corner
# signoff sim exits 1 when a simulation fails and also when a row of the bench is
# still open, so read its last lines for which one it was.
envelope envelope_codes31 wake powerdown stability: rtl
	signoff sim $(CONFIG) $@ --corner $(CORNER) --out build/sim/$@-$(CORNER)

# Any bench of the configuration: make bench BENCH=trim_span CORNER=ff_85C_1v89
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --out build/sim/$(BENCH)-$(CORNER)

# Each block's shortest bench at the crossings of the specification's ranges (outside CI)
# make -j4 crossings runs the four corners side by side. A run whose rows are open
# exits 1, which make reports and ignores, so that every crossing is recorded.
CROSSING_CORNERS := ss_m40C_1v71 ff_85C_1v71 ss_m40C_1v71_low_rc ff_85C_1v89_high_rc
CROSSING_BENCHES := stability follower_dc skew_span trim_span half_bridge_load xor_sign detector_settle
crossings: $(addprefix crossing-,$(CROSSING_CORNERS))

crossing-%: rtl
	-signoff sim bench/crossings.toml $(CROSSING_BENCHES) --corner $* --out build/crossings/$*

meter-test:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	@echo "== open items (signoff/pending)"; grep -v '^#' signoff/pending | grep .
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

test: meter-test signoff

clean:
	rm -rf build

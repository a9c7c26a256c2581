# pucker-bias: build, check and simulate.
#   make check     the test command: pytest, then `signoff run` on each configuration in signoff/
#   make sim       the whole circuit at tt: every bench of signoff/pucker_bias.toml, with its figures
#   make crossings the one-off corners outside CI (not built yet: see signoff/pending)
# The sign-off command (`signoff`) is a tool this project needs; only SIGNOFF PASS is signed off.

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCHES := loopbreak loopbreak_schematic ramp_fast ramp_slow release_high release_low trim \
           psrr leak fvf_step mismatch supply

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))

.PHONY: all check test signoff sim crossings layout clean

all: check

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

check: test layout signoff

layout: $(LAYOUTS)

# each script writes build/layout/CELL.gds, relative to the project's root
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null > build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log; exit 1; }
	@test -s $@ || { echo "layout: $< wrote no $@"; exit 1; }

sim:
	@set -e; for b in $(BENCHES); do signoff sim signoff/pucker_bias.toml $$b --corner tt; done

# The crossings the specification's ranges allow, run once before the corners count as closed,
# results and failures recorded in docs/records/: ss at 125 C and 1.7 V; ff at -40 C and 1.7 V;
# tt with res high and with res low; ff at 125 C and 1.7 V; ss with res low at 125 C and 1.7 V;
# ff with res high at -40 C and 1.95 V; loop-break and ramp_fast at codes 0 and 15; pb_thr and
# pb_guard with res_xhigh_po's length scaled by 1.18 at ss_cold and 0.80 at ff_hot.
crossings:
	@echo "make crossings: not built yet (listed in signoff/pending)"; exit 1

clean:
	rm -rf build .pytest_cache

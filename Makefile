PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCHES := loopbreak loopbreak_schematic ramp_fast ramp_slow release_high release_low trim \
           psrr leak fvf_step mismatch supply model itc_temp wake pd_idle pd_cycle brownout \
           detector op op_pd

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))

OSDI := build/model/pb_model.osdi

.PHONY: all check test signoff sim crossings lb-mismatch layout model plots clean

all: check

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

check: test layout model signoff

layout: $(LAYOUTS)

model: $(OSDI)

$(OSDI): model/pb_model.va
	@mkdir -p build/model
	@rm -f $@
	openvaf $< -o $@
	@test -s $@ || { echo "model: openvaf wrote no $@"; exit 1; }

# each script writes build/layout/CELL.gds, relative to the project's root
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null > build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log; exit 1; }
	@test -s $@ || { echo "layout: $< wrote no $@"; exit 1; }

sim:
	@set -e; for b in $(BENCHES); do signoff sim signoff/pucker_bias.toml $$b --corner tt; done

# the datasheet's pictures, generated: layouts from the built GDS, curves from the run folders of
# `signoff run signoff/pucker_bias.toml`; RUN names that run in each plot
PYTHON_EXE ?= python3
SPEC ?= build/signoff/pucker_bias/spec
RUN ?= signoff run signoff/pucker_bias.toml at $(shell git describe --always --dirty)
plots: layout
	$(PYTHON_EXE) doc/plots/layout_png.py $(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl))
	$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) doc/plots/curves.py $(SPEC) "$(RUN)"

# one-off crossings outside CI, recorded in doc/records/crossings.md: the whole scratch configuration,
# then psrr at each corner's trimmed code (the trim bench's best code at 27 C)
CROSSINGS := benches/crossings.toml
crossings: layout
	@mkdir -p build/crossings
	-signoff run $(CROSSINGS) > build/crossings/run.txt 2>&1
	@tail -2 build/crossings/run.txt
	@set -e; for d in build/signoff/crossings/spec/trim/*_temp_27; do \
	  c=$$(basename $$d _temp_27); \
	  code=$$(sed -n 's/^best code \([0-9]*\):.*/\1/p' $$d/command.log); \
	  test -n "$$code" || { echo "crossings: no trimmed code at $$c"; exit 1; }; \
	  signoff sim $(CROSSINGS) psrr_code --corner $$c --at trim_code=$$code | head -1; \
	done | tee build/crossings/psrr_trimmed.txt

# one-off loop-break under 30 mismatch samples at tt and ss_cold, codes 0 and 8, blocks 1 to 3 extracted,
# outside CI; recorded in doc/records/loopbreak_mismatch.md with the commit and command
LB_MISMATCH := benches/lb_mismatch.toml
LB_JOBS ?= 3
lb-mismatch: layout
	@mkdir -p build/lb_mismatch
	-signoff sim $(LB_MISMATCH) loopbreak --samples 30 -j $(LB_JOBS) > build/lb_mismatch/run.txt 2>&1
	@tail -4 build/lb_mismatch/run.txt

clean:
	rm -rf build .pytest_cache

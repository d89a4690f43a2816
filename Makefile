PYTHON ?= python3
CONFIG := signoff/hohold.toml

.PHONY: typ bist test pytest signoff gmid logic sequencer flow model datasheet clean crossings corners mc resolution layout post picture ci-time

typ: logic build/gds/sh_core.gds
	signoff sim $(CONFIG) settle --corner tt
	signoff sim $(CONFIG) thd --corner tt

bist: logic build/gds/sh_core.gds
	signoff sim $(CONFIG) bist --corner tt

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: logic
	set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config; \
	done

logic: build/bist_seq.vvp

build/bist_seq.vvp: rtl/bist_seq.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

sequencer:
	signoff sim $(CONFIG) logic --corner tt

flow:
	signoff sim $(CONFIG) flow --corner tt

model: build/gds/sh_core.gds
	signoff sim $(CONFIG) model --corner tt

DATASHEET := build/datasheet

# one folder per run, so that a stale run never feeds a plot
datasheet: logic build/gds/sh_core.gds picture
	rm -rf $(DATASHEET)
	mkdir -p $(DATASHEET)
	signoff sim $(CONFIG) datasheet_hold --corner tt --out $(DATASHEET)/hold
	signoff sim $(CONFIG) datasheet_noise --corner tt --out $(DATASHEET)/noise
	signoff sim $(CONFIG) bist --corner tt --samples 0 --out $(DATASHEET)/bist
	signoff sim $(CONFIG) model --corner tt --out $(DATASHEET)/model
	PYTHONPATH=. $(PYTHON) tools/datasheet.py \
	  --hold $(DATASHEET)/hold/spec/datasheet_hold/tt \
	  --bist $(DATASHEET)/bist/spec/bist/tt \
	  --noise $(DATASHEET)/noise/spec/datasheet_noise/tt --temperature 27 \
	  --parameters $(DATASHEET)/model/spec/model/tt/model_parameters.txt --label "model fitted at tt" \
	  --work $(DATASHEET)/plots --out doc

gmid:
	$(PYTHON) tools/gmid.py --out build/gmid

clean:
	rm -rf build

UNIT_CONFIG := benches/unit/blocks.toml
RECORD := build/record
SIM_JOBS ?= 2
CROSSINGS := fast_low_supply slow_high_supply slow_rc_low fast_rc_high
CROSSING_PLAN := core_hold core_ac clkgen stimulus bias analyzer settle thd wake bist
CROSSING_BENCHES ?= $(CROSSING_PLAN)
CROSSING_CORNERS ?= $(CROSSINGS)
CORNERS := tt slow fast
CORNER_PLAN := function settle thd psrr offset wake power standby stability bist
CORNER_BENCHES ?= $(CORNER_PLAN)
CORNER_CORNERS ?= $(CORNERS)
MISMATCH_PLAN := offset:100 psrr:30 bist:30
MISMATCH_RUNS ?= $(MISMATCH_PLAN)
RESOLUTION_CONFIG := benches/unit/resolution.toml

# one signoff sim run into folder $(1), its log and times kept beside its results
define record_run
started=$$(date -u +%Y-%m-%dT%H:%M:%SZ); \
signoff sim $(2) --out $(1) > $(1).log 2>&1; status=$$?; \
mkdir -p $(1); mv $(1).log $(1)/sim.log; \
printf 'command = signoff sim %s --out %s\nstarted = %s\nended = %s\nstatus = %s\n' \
  "$(2)" "$(1)" "$$started" "$$(date -u +%Y-%m-%dT%H:%M:%SZ)" "$$status" > $(1)/record.txt
endef

crossings: logic build/gds/sh_core.gds
	mkdir -p $(RECORD)/crossings
	for corner in $(CROSSING_CORNERS); do \
	  $(call record_run,$(RECORD)/crossings/$$corner,$(UNIT_CONFIG) $(CROSSING_BENCHES) --corner $$corner --samples 0 -j $(SIM_JOBS)); \
	done
	$(PYTHON) tools/record.py crossings --config $(UNIT_CONFIG) --runs $(RECORD)/crossings \
	  --plan "$(CROSSING_PLAN)" --corners "$(CROSSINGS)" --out doc/crossings.rst

corners: logic build/gds/sh_core.gds
	mkdir -p $(RECORD)/corners
	for corner in $(CORNER_CORNERS); do \
	  $(call record_run,$(RECORD)/corners/$$corner,$(CONFIG) $(CORNER_BENCHES) --corner $$corner --samples 0 -j $(SIM_JOBS)); \
	done
	$(PYTHON) tools/record.py corners --config $(CONFIG) --runs $(RECORD)/corners \
	  --plan "$(CORNER_PLAN)" --corners "$(CORNERS)" --out doc/corners.rst

mc: logic build/gds/sh_core.gds
	mkdir -p $(RECORD)/mismatch
	for run in $(MISMATCH_RUNS); do \
	  bench=$${run%%:*}; samples=$${run##*:}; \
	  $(call record_run,$(RECORD)/mismatch/$$bench,$(CONFIG) $$bench --corner tt --samples $$samples -j $(SIM_JOBS)); \
	done
	$(PYTHON) tools/record.py mismatch --config $(CONFIG) --runs $(RECORD)/mismatch \
	  --plan "$(MISMATCH_PLAN)" --out doc/mismatch.rst

resolution: build/gds/sh_core.gds
	mkdir -p $(RECORD)/resolution
	$(call record_run,$(RECORD)/resolution/ci,$(CONFIG) settle wake --corner slow -j $(SIM_JOBS))
	$(call record_run,$(RECORD)/resolution/fine,$(RESOLUTION_CONFIG) settle wake --corner slow -j $(SIM_JOBS))
	$(PYTHON) tools/record.py resolution --runs $(RECORD)/resolution

layout: build/gds/sh_core.gds
	signoff run signoff/sh_core.toml

post: logic build/gds/sh_core.gds
	signoff run signoff/hohold.toml

build/gds/sh_core.gds: layout/sh_core.py layout/draw.py spice/sh_core.spice spice/ota.spice spice/cmfb.spice spice/flip.spice spice/tg.spice
	$(PYTHON) layout/sh_core.py

signoff: build/gds/sh_core.gds

picture: build/gds/sh_core.gds
	klayout -zz -r layout/render.py -rd gds=build/gds/sh_core.gds -rd png=doc/sh_core_layout.png

CI_TIME := build/ci_time
CI_COMMAND ?= $(MAKE) test
CI_BEFORE ?=
CI_LABEL ?=

# the tests under /usr/bin/time, with the CPU time of every process read by its run folder
ci-time:
	rm -rf $(CI_TIME)
	$(PYTHON) tools/ci_time.py measure --out $(CI_TIME) -- $(CI_COMMAND)
	$(PYTHON) tools/ci_time.py report --run $(CI_TIME) --out doc/ci_time.rst $(if $(CI_BEFORE),--before $(CI_BEFORE) --label "$(CI_LABEL)")

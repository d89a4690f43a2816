PYTHON ?= python3
CONFIG := signoff/hohold.toml

.PHONY: typ bist test pytest signoff gmid logic clean layout post picture

typ: logic
	signoff sim $(CONFIG) settle --corner tt
	signoff sim $(CONFIG) thd --corner tt

bist: logic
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

gmid:
	$(PYTHON) tools/gmid.py --out build/gmid

clean:
	rm -rf build

layout: build/gds/sh_core.gds
	signoff run signoff/sh_core.toml

post: logic build/gds/sh_core.gds
	signoff run signoff/hohold.toml

build/gds/sh_core.gds: layout/sh_core.py layout/draw.py spice/sh_core.spice spice/ota.spice spice/cmfb.spice spice/flip.spice spice/tg.spice
	$(PYTHON) layout/sh_core.py

signoff: build/gds/sh_core.gds

picture: build/gds/sh_core.gds
	klayout -zz -r layout/render.py -rd gds=build/gds/sh_core.gds -rd png=doc/sh_core_layout.png

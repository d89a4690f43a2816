PYTHON ?= python3
CONFIG := signoff/hohold.toml

.PHONY: typ bist test pytest signoff gmid logic clean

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

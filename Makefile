SIGNOFF ?= signoff
CONFIG  := signoff/ermtrimtia.toml
PYTHON  ?= python3
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

.PHONY: all typ corners gmid check review datasheet layout layout-gds layout-png clean
all: check

include mk/cosim.mk

typ: cosim
	$(SIGNOFF) sim $(CONFIG) channel --corner tt_1v80_27 --samples 0

corners: cosim
	$(SIGNOFF) run $(CONFIG)

gmid:
	$(PYTHON) scripts/gmid.py --out build/gmid --doc doc/gmid.rst

check: cosim layout-gds
	@echo "Open rows (signoff/pending):"
	@cat signoff/pending
	@for config in signoff/*.toml; do case $$config in *.limits.toml) continue ;; esac; \
	  $(SIGNOFF) run $$config || exit 1; done

datasheet:
	$(PYTHON) scripts/datasheet.py

layout: layout-gds
	$(SIGNOFF) run signoff/core.toml

layout-gds:
	$(PYTHON) scripts/core_layout.py --out build/gds/core.gds

layout-png: layout-gds
	$(KLAYOUT_PYTHON) scripts/core_png.py --gds build/gds/core.gds --out doc/core_layout.png

review: cosim
	scripts/review_runs.sh

clean:
	rm -rf build

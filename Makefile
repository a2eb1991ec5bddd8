SIGNOFF ?= signoff
CONFIG  := signoff/ermtrimtia.toml
PYTHON  ?= python3

.PHONY: all typ corners gmid check review datasheet clean
all: check

include mk/cosim.mk

typ: cosim
	$(SIGNOFF) sim $(CONFIG) channel --corner tt_1v80_27 --samples 0

corners: cosim
	$(SIGNOFF) run $(CONFIG)

gmid:
	$(PYTHON) scripts/gmid.py --out build/gmid --doc doc/gmid.rst

check: cosim
	@echo "Open rows (signoff/pending):"
	@cat signoff/pending
	@for config in signoff/*.toml; do case $$config in *.limits.toml) continue ;; esac; \
	  $(SIGNOFF) run $$config || exit 1; done

datasheet:
	$(PYTHON) scripts/datasheet.py

review: cosim
	scripts/review_runs.sh

clean:
	rm -rf build

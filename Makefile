SIGNOFF ?= signoff
CONFIG  := signoff/ermtrimtia.toml
PYTHON  ?= python3

.PHONY: all typ corners gmid check review clean
all: check

include mk/cosim.mk

typ: cosim
	$(SIGNOFF) sim $(CONFIG) channel --corner tt_1v80_27 --samples 0

corners: cosim
	$(SIGNOFF) run $(CONFIG)

gmid:
	$(PYTHON) scripts/gmid.py --out build/gmid --doc doc/gmid.rst

check: cosim
	$(SIGNOFF) run $(CONFIG); status=$$?; echo "Open rows (signoff/pending):"; cat signoff/pending; exit $$status

review: cosim
	scripts/review_runs.sh

clean:
	rm -rf build

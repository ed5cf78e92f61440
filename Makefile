# weirpipe
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
PYTHON ?= python3

.PHONY: setup pipeline test unit signoff sim sizing clean

setup:
	@for tool in ngspice signoff $(PYTHON) patch; do \
	  command -v $$tool >/dev/null || { echo "missing: $$tool"; exit 1; }; done
	@test -d "$$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice" || { echo "PDK_ROOT has no ihp-sg13g2"; exit 1; }
	@echo "tools and kit found"

pipeline:
	signoff sim signoff/weirpipe.toml pipeline --corner $(CORNER)

test: unit signoff

unit:
	$(PYTHON) -m unittest discover -s tests -t .

signoff:
	@echo "open items (signoff/pending):"; grep -v '^#' signoff/pending | grep . ; echo
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# one bench at one corner while designing: make sim BENCH=read_loop CORNER=ff_hot
sim:
	signoff sim signoff/weirpipe.toml $(BENCH) --corner $(CORNER)

sizing:
	$(PYTHON) sizing/cv_table.py
	$(PYTHON) sizing/gmid_table.py > /dev/null
	$(PYTHON) sizing/delay_table.py > /dev/null

clean:
	rm -rf build

# osscpclk
PYTHON ?= python3
CONFIG := signoff/osscpclk.toml
CORNER ?= tt
RUN ?= build/signoff/osscpclk
LABEL ?= local run

.PHONY: all setup loop loop-whole vco pump bias pfd divider outbuf spur model logic test signoff lock plots clean

all: setup loop

setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

# one bench at one corner, for design work
loop vco pump bias pfd divider outbuf spur model:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# the controller's cocotb and reset benches, once
logic:
	signoff sim $(CONFIG) logic

# the whole transistor loop in one run, about 45 minutes a corner, outside CI
loop-whole:
	OSSCPCLK_LOOP=whole signoff sim $(CONFIG) loop --corner $(CORNER)

test: setup
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

lock:
	signoff lock

plots:
	$(PYTHON) -m pip install --quiet --no-cache-dir matplotlib
	$(PYTHON) scripts/plots.py $(RUN) "$(LABEL)"

clean:
	rm -rf build

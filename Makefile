# osscpclk
PYTHON ?= python3
CONFIG := signoff/osscpclk.toml
CORNER ?= tt
RUN ?= build/signoff/osscpclk
LABEL ?= local run

.PHONY: all setup loop loop-whole vco pump bias pfd divider outbuf spur model logic crossings test signoff lock plots clean

all: setup loop

setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

# one bench at one corner, for design work
loop vco pump bias pfd divider outbuf spur model:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# the controller's cocotb and reset benches, once
logic:
	signoff sim $(CONFIG) logic

# each block's shortest bench at the crossings of the specification's ranges, outside CI
CROSSINGS = ss_cold:-40 ff_hot:125 ss_low_rc:125 ff_high_rc:-40

crossings:
	@status=0; \
	for point in $(CROSSINGS); do \
	  corner=$${point%%:*}; temp=$${point##*:}; \
	  for bench in bias pfd divider outbuf pump vco; do \
	    signoff sim benches/crossings.toml $$bench --corner $$corner --at temp=$$temp -j 1 --samples 0 \
	      --out build/crossings/$$bench-$$corner || status=1; \
	  done; \
	done; \
	exit $$status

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

# osscpclk
PYTHON ?= python3
CONFIG := signoff/osscpclk.toml
CORNER ?= tt
RUN ?= build/signoff/osscpclk
LABEL ?= local run

.PHONY: all setup layout gds layout-png loop loop-whole vco pump bias pfd divider outbuf spur model logic crossings test signoff lock plots clean

all: setup layout loop

# the drawn charge pump, from its Magic script; the GDS is a build output
PDK_ROOT ?= /opt/pdk
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/chargepump.gds build/layout/chargepump.spice

gds: build/layout/chargepump.gds

build/layout/chargepump.gds: layout/chargepump.tcl
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && $(MAGIC) ../../layout/chargepump.tcl > magic.log 2>&1 || { tail -n 20 magic.log; exit 1; }
	test -s $@

# signoff's extraction, named as the schematic, with each transistor's fingers joined
build/layout/chargepump.spice: build/layout/chargepump.gds scripts/merge_fingers.py
	signoff extract -D pex= signoff/chargepump.toml chargepump
	$(PYTHON) scripts/merge_fingers.py build/extracted/chargepump.spice $@

layout-png: layout
	$(PYTHON_EXE) scripts/layout_png.py build/layout/chargepump.gds doc/plots/chargepump_layout.png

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

# osscpclk
PYTHON ?= python3
CONFIG := signoff/osscpclk.toml
CORNER ?= tt
RUN ?= build/signoff/osscpclk
LABEL ?= local run

.PHONY: all setup layout gds layout-png loop loop-whole vco pump bias pfd pfd_flag divider outbuf spur model logic flow integration datasheet crossings test signoff lock plots clean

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

# each ngspice run's name as it starts, and its CPU time as it ends
PROGRESS = $(PYTHON) scripts/progress.py

# one bench at one corner, for design work
loop vco pump bias pfd pfd_flag divider outbuf spur model:
	$(PROGRESS) signoff sim $(CONFIG) $@ --corner $(CORNER)

# the controller's cocotb and reset benches, once
logic:
	signoff sim $(CONFIG) logic

# the controller through the stock OpenROAD flow, in build/flow
flow:
	bash flow/run.sh build/flow

# the integration model: the controller around the loop model for one scenario
N ?= 24
BANDS ?= typical
integration:
	$(PYTHON) -m tb.integration --ratio $(N) --bands $(BANDS) $(ARGS)

# each block's shortest bench at the crossings of the specification's ranges, outside CI
CROSSINGS = ss_cold:-40 ff_hot:125 ss_low_rc:125 ff_high_rc:-40

crossings:
	@status=0; \
	for point in $(CROSSINGS); do \
	  corner=$${point%%:*}; temp=$${point##*:}; \
	  for bench in bias pfd pfd_flag divider outbuf pump vco; do \
	    signoff sim benches/crossings.toml $$bench --corner $$corner --at temp=$$temp -j 1 --samples 0 \
	      --out build/crossings/$$bench-$$corner || status=1; \
	  done; \
	done; \
	exit $$status

# a bench at half its largest time steps beside the same bench at its own, outside CI
# BASE may name the --out folder of an earlier run at the bench's own steps, which is then not run again.
HALFSTEP = build/halfstep/$(BENCH)-$(CORNER)

define HALFSTEP_TABLE
FNR == 1 { file++ }
!/^[A-Za-z_][A-Za-z0-9_]* = [-+0-9.eE]+$$/ { print FILENAME ": not a figure: " $$0; bad = 1; next }
file == 1 { own[$$1] = $$3; order[++count] = $$1 }
file == 2 { half[$$1] = $$3 }
END {
  if (count == 0) { print point ": no figures at the bench's own step"; exit 1 }
  printf "%-16s %-24s %12s %12s %10s\n", point, "figure", "own step", "half step", "change %"
  for (position = 1; position <= count; position++) {
    name = order[position]
    if (!(name in half)) { print name ": missing at half step"; bad = 1; continue }
    size = own[name] < 0 ? -own[name] : own[name]
    change = size > 0 ? sprintf("%.2f", 100 * (half[name] - own[name]) / size) : "-"
    printf "%-16s %-24s %12s %12s %10s\n", "", name, own[name], half[name], change
  }
  for (name in half) if (!(name in own)) { print name ": missing at the bench's own step"; bad = 1 }
  exit bad
}
endef
export HALFSTEP_TABLE

.PHONY: halfstep
halfstep:
	@test -n "$(BENCH)" || { echo "make halfstep needs BENCH, for example BENCH=pump CORNER=tt"; exit 2; }
	@mkdir -p build/halfstep; \
	base="$(BASE)"; \
	if [ -z "$$base" ]; then \
	  base=$(HALFSTEP)-own; \
	  signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0 -j 2 --out $$base > $$base.log 2>&1; \
	fi; \
	OSSCPCLK_STEP_SCALE=0.5 signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0 -j 2 \
	  --out $(HALFSTEP)-half > $(HALFSTEP)-half.log 2>&1; \
	status=0; \
	for log in $(HALFSTEP)-half/spec/$(BENCH)/*/command.log; do \
	  point=$$(basename $$(dirname $$log)); \
	  awk -v point=$$point "$$HALFSTEP_TABLE" $$base/spec/$(BENCH)/$$point/command.log $$log || status=1; \
	done; \
	for folder in $$base $(HALFSTEP)-half; do \
	  echo "$$folder CPU-seconds: $$(cat $$folder/spec/$(BENCH)/*/cpu_seconds.txt | tr '\n' ' ')"; \
	done; \
	exit $$status

# the whole transistor loop in one run and the model from the same error, about 40 CPU-minutes at tt, outside CI
loop-whole:
	OSSCPCLK_LOOP=whole $(PROGRESS) signoff sim $(CONFIG) loop --corner $(CORNER)

# the duplicate-joining test simulates the drawn pump's extraction
test: setup layout
	$(PYTHON) -m pytest -q tests

signoff:
	$(PROGRESS) signoff run $(CONFIG)

lock:
	signoff lock

# the datasheet's figures from a run's folders, LABEL naming the run
DATASHEET_RUN ?= .
datasheet:
	$(PYTHON) scripts/datasheet.py --run $(DATASHEET_RUN) --label "$(LABEL)"

plots:
	$(PYTHON) -m pip install --quiet --no-cache-dir matplotlib
	$(PYTHON) scripts/plots.py $(RUN) "$(LABEL)"

clean:
	rm -rf build

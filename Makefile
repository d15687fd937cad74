# -----------------------------------------------------------------------------
# Makefile  netlists, benches, checks and sign-off of bhal
# -----------------------------------------------------------------------------

CORNER  ?= tt
CELLS   := bhal_bias bhal_ota bhal_replica
LOCK_CELLS := bhal_tune bhal_master
NETLIST := build/netlist
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIGNOFF ?= signoff
PYTHON  ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
MAGIC   ?= magic
COEFFICIENTS ?= bhal/coefficients.json

PDK_ROOT ?= /opt/pdk
export PDK_ROOT

.PHONY: all netlists layout sim check test logic signoff corners crossings codes mc trim model datasheet plots clean
.PHONY: mc-trim model-from-signoff lock

all: netlists

# =============================================================================
# Netlists from the schematics
# =============================================================================

netlists: $(CELLS:%=$(NETLIST)/%.spice) $(LOCK_CELLS:%=$(NETLIST)/%.spice) $(NETLIST)/bhal.spice

$(NETLIST)/%.spice: xschem/%.sch xschem/bhal_load.sch xschem/bhal_servo.sch $(wildcard xschem/*.sym) scripts/netlist.sh
	sh scripts/netlist.sh $* $(NETLIST)

# the whole filter, for LVS of the top cell
$(NETLIST)/bhal.spice: spice/bhal.spice $(CELLS:%=$(NETLIST)/%.spice) scripts/netlist_top.py
	$(PYTHON) scripts/netlist_top.py spice/bhal.spice $(CELLS:%=$(NETLIST)/%.spice) --out $@

# =============================================================================
# Layout
# =============================================================================

# Magic returns 0 after a script error, so the GDS is removed first and
# its absence is the failure
LEAVES  := bhal_ota bhal_bias bhal_replica
LAYOUT  := $(LEAVES:%=build/layout/%.gds)
DRAWN   := $(filter $(LEAVES:%=signoff/%.toml),$(CONFIGS))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p $(@D)
	@rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >$(@D)/$*.log 2>&1
	@test -s $@ || { tail -20 $(@D)/$*.log; exit 1; }

# the whole filter places the leaves' GDS and writes its LEF abstract
TOP := build/layout/bhal.gds
$(TOP): $(LAYOUT)

# DRC, LVS and extraction of every drawn block, and the abstract's check
layout: netlists $(LAYOUT) $(TOP)
	@for config in $(DRAWN); do \
	    $(SIGNOFF) run $$config --only drc,lvs,pex || exit 1; \
	done
	$(SIGNOFF) run signoff/bhal_filter.toml --only drc,lvs,pex,lef

# =============================================================================
# Simulation
# =============================================================================

# AC, step and 5 kHz THD of the whole filter at one corner
sim: netlists $(LAYOUT) $(TOP)
	$(SIGNOFF) sim signoff/bhal.toml ac step thd --corner $(CORNER)

# the trim search of every corner, read from the f0 bench
trim: netlists $(LAYOUT) $(TOP)
	$(SIGNOFF) sim signoff/bhal.toml f0 --corner tt,ss_cold,ff_hot

# the three corners of the specification on the main benches
corners: netlists $(LAYOUT) $(TOP)
	$(SIGNOFF) sim signoff/bhal.toml f0 ac thd thd10k step servo startup --corner tt,ss_cold,ff_hot

# crossings of the ranges beyond CI, recorded in doc/corners.md; every
# crossing runs, and the target fails if any of them missed a row
CROSS        = f0 ac thd thd10k step servo
CROSS_REVIEW = headroom
CROSSINGS    = sf_cold,fs_hot,ss_rc_low,ff_rc_high
crossings: netlists $(LAYOUT) $(TOP)
	@status=0; \
	for at in "ss_cold --at temp=105" "ff_hot --at temp=-40" "ff_hot --at vdd=1.62"; do \
	    $(SIGNOFF) sim signoff/bhal.toml $(CROSS) --corner $$at || status=1; \
	    $(SIGNOFF) sim signoff/bhal_review.toml $(CROSS_REVIEW) --corner $$at || status=1; \
	done; \
	$(SIGNOFF) sim benches/crossings.toml $(CROSS) --corner $(CROSSINGS) || status=1; \
	$(SIGNOFF) sim benches/crossings_review.toml $(CROSS_REVIEW) --corner $(CROSSINGS) || status=1; \
	exit $$status

# f0 at every trim code, at the sign-off corners and the crossings' processes
codes: netlists $(LAYOUT) $(TOP)
	$(SIGNOFF) sim benches/crossings.toml codes --corner tt,ss_cold,ff_hot,$(CROSSINGS)

# fixed-seed mismatch samples of the offset bench; SEED=N picks another fixed draw
mc: netlists $(LAYOUT) $(TOP)
	$(SIGNOFF) sim signoff/bhal.toml offset --corner tt --samples 30 $(if $(SEED),--seed $(SEED))
	$(SIGNOFF) sim signoff/bhal_review.toml pairs --corner tt --samples 30 $(if $(SEED),--seed $(SEED))

# =============================================================================
# Trim coverage under mismatch
# =============================================================================

# Every sample at the passives crossings searches its own code, and the
# rows of benches/trim_coverage.toml judge each sample.
TRIM_SEED ?= 7
mc-trim: netlists $(LAYOUT) $(TOP)
	$(SIGNOFF) sim -j 4 benches/trim_coverage.toml f0 --corner ss_rc_low,ff_rc_high \
	    --samples 30 --seed $(TRIM_SEED)

# =============================================================================
# Model and datasheet
# =============================================================================

# the model bench at the three corners and the offset samples, fitted and
# written with the transistor THD points to the coefficients file
MODEL_RUNS  := build/signoff/bhal.sim.model/spec/model
OFFSET_RUNS := build/signoff/bhal.sim.offset/spec/offset
model: netlists $(LAYOUT) $(TOP)
	$(SIGNOFF) sim signoff/bhal.toml model --corner tt,ss_cold,ff_hot
	$(SIGNOFF) sim signoff/bhal.toml offset --corner tt --samples 30
	$(PYTHON) -m bhal.fit write --runs $(MODEL_RUNS)/tt $(MODEL_RUNS)/ss_cold $(MODEL_RUNS)/ff_hot \
	    --offset $(OFFSET_RUNS) --out $(COEFFICIENTS)

# the same fit from the model and offset benches of the last signoff run,
# so that make check simulates each of them once
SIGNOFF_RUNS := build/signoff/bhal/spec
model-from-signoff:
	$(PYTHON) -m bhal.fit write --source signoff \
	    --runs $(SIGNOFF_RUNS)/model/tt $(SIGNOFF_RUNS)/model/ss_cold $(SIGNOFF_RUNS)/model/ff_hot \
	    --offset $(SIGNOFF_RUNS)/offset --out $(COEFFICIENTS)

# doc/datasheet.md and doc/plots from the last signoff run of every
# configuration and the model file. It runs no simulation, so the figures
# are those of the runs left in build/signoff.
datasheet: $(LAYOUT) $(TOP)
	@test -f $(COEFFICIENTS) || { echo "datasheet: $(COEFFICIENTS) is missing; run make model first" >&2; exit 1; }
	$(KLAYOUT_PYTHON) scripts/layout_plot.py
	$(KLAYOUT_PYTHON) scripts/layout_plot.py --gds $(TOP) --out doc/plots/bhal_layout.png
	$(PYTHON) scripts/datasheet.py --coefficients $(COEFFICIENTS)

plots: datasheet

# =============================================================================
# Checks
# =============================================================================

test:
	$(PYTHON) -m pytest -q tests

# the clocked lock run and the stopped clock at one corner, the fine step and
# the balance search's mismatch samples
lock: netlists $(LAYOUT) $(TOP)
	$(SIGNOFF) sim signoff/bhal.toml lock stop tune balance --corner $(CORNER)

# the controller's bench and reset test in Icarus
logic:
	sh rtl/logic.sh

# Every configuration runs, three at a time beside the long whole-filter
# run; each log is printed whole when its run ends, and any failure fails
# the target once all have ended.
RUN_LOGS := $(CONFIGS:signoff/%.toml=build/runs/%.log)

signoff: netlists $(LAYOUT) $(TOP)
	@rm -rf build/runs
	$(MAKE) -k -j 3 --no-print-directory $(RUN_LOGS)

build/runs/%.log:
	@mkdir -p $(@D)
	@$(SIGNOFF) run signoff/$*.toml >$@.part 2>&1; status=$$?; \
	    echo "== $(SIGNOFF) run signoff/$*.toml"; cat $@.part; \
	    test $$status -eq 0 && mv $@.part $@

# pytest runs beside the sign-off runs
check: netlists
	$(MAKE) -j 2 --no-print-directory test signoff
	$(MAKE) --no-print-directory model-from-signoff datasheet

clean:
	rm -rf build

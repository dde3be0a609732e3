# ---------------------------------------------------------------------------
# Makefile  build, simulation and sign-off targets of SIBRO
# ---------------------------------------------------------------------------

XSCHEMRC    = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS   := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))

.PHONY: all netlists test run clean

all: netlists

# ---------------------------------------------------------------------------
# Whole-circuit run and CI test
# ---------------------------------------------------------------------------

run: all extract
	signoff sim signoff/sibro.toml system --corner typ

# both configurations run, and either one's failure fails the target
test: all extract
	python3 -m pytest -q
	status=0; \
	signoff run signoff/sibro_cores.toml || status=1; \
	signoff run signoff/sibro.toml || status=1; \
	exit $$status

# ---------------------------------------------------------------------------
# Behavioural model at the typical corner
# ---------------------------------------------------------------------------

.PHONY: model

model: all extract
	signoff sim signoff/sibro.toml model --corner typ --out build/signoff/model

# ---------------------------------------------------------------------------
# Leaf netlists
# ---------------------------------------------------------------------------

netlists: $(NETLISTS)

# the divide-by-2 netlist expands the latch below it
build/xschem/sibro_div2.spice: xschem/sibro_latch.sch xschem/sibro_latch.sym

XSCHEM = PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC)

# xschem puts a cell's parameters on its .subckt line only where it expands
# an instance of the cell's symbol, so a cell with a symbol is netlisted
# through a one-instance wrapper, which is left as an empty subcircuit. xschem
# exits 10 there, for the wrapper's unconnected pins.
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	printf 'v {xschem version=3.4.7 file_version=1.2\n}\nG {}\nK {}\nV {}\nS {}\nE {}\nC {%s.sym} 0 0 0 0 {name=x1}\n' $* \
	  > build/xschem/$*_wrapper.sch
	cd xschem && $(XSCHEM) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o ../build/xschem -N $*.spice ../build/xschem/$*_wrapper.sch > ../build/xschem/$*.log 2>&1; \
	  status=$$?; test $$status -eq 0 -o $$status -eq 10 || { cat ../build/xschem/$*.log; exit 1; }
	@grep -q '^.subckt $* ' $@ || { cat build/xschem/$*.log; rm -f $@; exit 1; }

# xschem exits 1 with no netlist where HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	cd xschem && $(XSCHEM) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o ../build/xschem $*.sch > ../build/xschem/$*.log 2>&1
	@test -s $@ || { cat build/xschem/$*.log; exit 1; }

# ---------------------------------------------------------------------------
# Stress probes of the entry bench
# ---------------------------------------------------------------------------

# the probe list follows the netlists, so it is written after them
ENTRY_PROBES = build/runs/entry_probes.spice

all: $(ENTRY_PROBES)

$(ENTRY_PROBES): benches/entry.sp spice/sibro_divider.spice $(NETLISTS)
	python3 -m sibro.post.stress probes benches/entry.sp $@

# ---------------------------------------------------------------------------
# Counter for d_cosim
# ---------------------------------------------------------------------------

COSIM_RTL := rtl/sibro_ctrl_cosim.sv rtl/sibro_ctrl.sv
COSIM_VVP := build/cosim/sibro_ctrl.vvp

.PHONY: cosim

all: cosim

cosim: $(COSIM_VVP)

$(COSIM_VVP): $(COSIM_RTL)
	@mkdir -p build/cosim
	iverilog -g2012 -Wall -o $@ $(COSIM_RTL)

# ---------------------------------------------------------------------------
# Counter layout, stock OpenROAD flow into build/flow
# ---------------------------------------------------------------------------

.PHONY: flow

flow:
	python3 -m sibro.flow

# ---------------------------------------------------------------------------
# Divider sensitivity sweep, one worker, about 30 minutes
# ---------------------------------------------------------------------------

.PHONY: div_sensitivity

div_sensitivity: all
	@mkdir -p runs
	python3 -m sibro.sensitivity > runs/div_sensitivity.txt

# ---------------------------------------------------------------------------
# Drawn core: kit PCells, Magic layout, extraction and RF netlist
# ---------------------------------------------------------------------------

MAGICRC    = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT    = KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech klayout -zz
LAYOUT     = build/layout/sibro_cores.gds
PCELLS     = build/layout/sibro_npn.gds build/layout/sibro_rppd.gds
EXTRACTED  = build/extracted/sibro_cores.spice
RF_NETLIST = build/extracted/sibro_cores_rf.spice

.PHONY: layout extract picture

layout: $(LAYOUT)

extract: $(RF_NETLIST)

build/layout/sibro_npn.gds: layout/pcells.py
	@mkdir -p build/layout
	$(KLAYOUT) -rd device=npn13G2 -rd name=sibro_npn -rd params=Nx=2 -rd out=$@ -r layout/pcells.py

build/layout/sibro_rppd.gds: layout/pcells.py
	@mkdir -p build/layout
	$(KLAYOUT) -rd device=rppd -rd name=sibro_rppd -rd params=w=0.5u,l=3.6u,b=0 -rd out=$@ -r layout/pcells.py

# Magic goes on after a Tcl error, so a stale GDS is removed first.
$(LAYOUT): layout/sibro_cores.tcl $(PCELLS)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/sibro_cores.tcl < /dev/null > build/layout/magic.log 2>&1
	@test -s $@ || { tail -20 build/layout/magic.log; exit 1; }

$(RF_NETLIST): $(LAYOUT) layout/rfmode.py spice/sibro_cores.spice $(NETLISTS)
	signoff extract signoff/sibro_cores.toml sibro_cores -D rf_netlist=
	python3 layout/rfmode.py $(EXTRACTED) spice/sibro_cores.spice build/xschem/sibro_varactor.spice $@

# datasheet picture of the drawn core
picture: doc/layout_cores.png

doc/layout_cores.png: $(LAYOUT) layout/picture.py
	$(KLAYOUT) -rd gds=$(LAYOUT) -rd lyp=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp \
	  -rd out=$@ -r layout/picture.py

clean:
	rm -rf build

# ---------------------------------------------------------------------------
# Recorded runs outside CI
# ---------------------------------------------------------------------------

# Each target calls signoff sim once a corner, the corners side by side, and
# writes runs/TARGET.txt from what the calls left in build/runs/TARGET.
# Every bench of the configuration is checked against the extracted core,
# so each target builds it first.
RUNS             = runs/sibro_runs.toml
CROSSINGS        = crossings/sibro_crossings.toml
JOBS            ?= 1
CORNERS          = typ slow slow_cold fast
BAND_CORNERS    ?= typ slow_cold
CROSSING_CORNERS = fast_hot_low slow_bcs fast_wcs
CROSSING_BENCHES ?= coil_ac varactor_ac bias_dc osc_mid buffer_tran div div_start
PROBES           = build/runs/supply_order_probes.spice

.PHONY: div_range release_phase chain supply_order band_change crossings crossings_divider varactor_q

# record TARGET CONFIG BENCHES CORNERS
define record
	@rm -rf build/runs/$(1) && mkdir -p build/runs/$(1)
	@for corner in $(4); do \
	  echo "$(1) at $$corner"; \
	  /usr/bin/time -f "%e %U %S %x" -o build/runs/$(1)/$$corner.time \
	    signoff sim $(2) $(3) --corner $$corner --samples 0 -j $(JOBS) \
	    --out build/runs/$(1)/$$corner > build/runs/$(1)/$$corner.log 2>&1 & \
	done; wait
	@for corner in $(4); do grep -v "^Not a sign-off" build/runs/$(1)/$$corner.log || true; done
	python3 -m sibro.record $(1) "signoff sim $(2) $(3) --corner CORNER --samples 0 -j $(JOBS)" \
	  build/runs/$(1) $(4)
endef

div_range: all extract
	$(call record,div_range,$(RUNS),div_range,$(CORNERS))

# the varactor geometries and connections tried for the high band's Q
varactor_q: all extract
	$(call record,varactor_q,$(RUNS),varactor_ac varactor_q,typ)

# div_start's 36 GHz case with the reset released at eight input phases
release_phase: all extract
	$(call record,release_phase,$(RUNS),release_phase,$(CORNERS))

chain: all extract
	$(call record,chain,$(RUNS),chain,$(CORNERS))

band_change: all extract
	$(call record,band_change,$(RUNS),band_change,$(BAND_CORNERS))

# the probe list follows the netlists, so it is written before every run
supply_order: all extract
	python3 -m sibro.post.stress probes benches/supply_vdd_first.sp $(PROBES)
	$(call record,supply_order,$(RUNS),supply_vdd_first supply_vtest_first,$(CORNERS))

crossings: all extract
	$(call record,crossings,$(CROSSINGS),$(CROSSING_BENCHES),$(CROSSING_CORNERS))

# the divider and buffer benches alone, after a change to the test path
crossings_divider: all extract
	$(call record,crossings_divider,$(CROSSINGS),buffer_tran div div_start,$(CROSSING_CORNERS))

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

run: all
	signoff sim signoff/sibro.toml system --corner typ

test: all
	python3 -m pytest -q
	signoff run signoff/sibro.toml

# ---------------------------------------------------------------------------
# Leaf netlists
# ---------------------------------------------------------------------------

netlists: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	cd xschem && PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o ../build/xschem $*.sch > ../build/xschem/$*.log 2>&1
	@test -s $@ || { cat build/xschem/$*.log; exit 1; }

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

clean:
	rm -rf build

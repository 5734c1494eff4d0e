# Warpi build, simulation and sign-off

CORNER ?= tt_27C_1v20
PDK := ihp-sg13g2
export PDK

PYTHON ?= python3
CELLS := warpi_core warpi_bank warpi_bias warpi_buffer warpi_divider
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIG := signoff/warpi.toml

# xschem exits 1 without a netlist when HOME has no .xschem, and ten runs started
# in one second can cut each other off, so every run keeps its undo in memory.
XSCHEM := xschem --rcfile xschem/xschemrc -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: all build test check sim trim clean

all: build

build: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* into $@"; rm -f $@; exit 1; }

build/xschem/warpi_bank.spice: xschem/warpi_bank_unit.sch xschem/warpi_bank_unit.sym

clean:
	rm -rf build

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

.PHONY: all build test check sim trim bench model datasheet layout crossings amplitude mismatch power-up start clean

all: build

build: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* into $@"; rm -f $@; exit 1; }

build/xschem/warpi_bank.spice: xschem/warpi_bank_unit.sch xschem/warpi_bank_unit.sym

# drawn cells: one Magic Tcl script per cell writes build/layout/CELL.gds
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/warpi_*.tcl))

layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl layout/kit.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >build/layout/$*.log 2>&1 || { tail -n 30 build/layout/$*.log; exit 1; }
	@test -s $@ || { echo "layout/$*.tcl wrote no $@"; tail -n 30 build/layout/$*.log; exit 1; }

# each block's shortest bench at the crossings of the specification's ranges, outside CI:
# make -j4 crossings; every run keeps its own folder, and misses are recorded, not fatal
CROSSINGS := ss_85C_1v14 ff_0C_1v26 ff_85C_1v14 ss_bcs_0C_1v14 ff_wcs_85C_1v26
CROSSING_BENCHES := bias buffer divider range
CROSSING_RUNS := $(foreach corner,$(CROSSINGS),$(foreach bench,$(CROSSING_BENCHES),build/crossings/$(bench).$(corner).log))

# and the lo bench, both its runs, at the crossings and codes where the start is hardest:
# the slow corners at code 31 (least loop gain) and the fast, 85 C, 1.26 V corner at both ends
CROSSING_LO := ss_bcs_0C_1v14.31 ff_wcs_85C_1v26.0 ff_wcs_85C_1v26.31 ss_85C_1v14.31
CROSSING_LO_RUNS := $(CROSSING_LO:%=build/crossings/lo.%.log)

crossings: $(CROSSING_RUNS) $(CROSSING_LO_RUNS)
	@grep -h "^row\|^[a-z_]* [a-z0-9_]*[CV][0-9]" $(CROSSING_RUNS) $(CROSSING_LO_RUNS)

build/crossings/lo.%.log: build layout
	@mkdir -p build/crossings
	@corner=$$(echo $* | cut -d. -f1); code=$$(echo $* | cut -d. -f2); \
	signoff sim crossings/warpi_crossings.toml lo --corner $$corner --at code=$$code --out build/crossings/lo.$* >$@ 2>&1; \
	grep -q "^lo $$corner" $@ || { tail -n 5 $@; echo "no figures from lo at $$corner, code $$code"; exit 1; }

build/crossings/%.log: build layout
	@mkdir -p build/crossings
	@bench=$$(echo $* | cut -d. -f1); corner=$$(echo $* | cut -d. -f2); \
	signoff sim crossings/warpi_crossings.toml $$bench --corner $$corner --out build/crossings/$* >$@ 2>&1; \
	grep -q "^$$bench $$corner" $@ || { tail -n 5 $@; echo "no figures from $$bench at $$corner"; exit 1; }

# the lo bench's core figures at five codes and three corners, outside CI: make -j4 amplitude
AMPLITUDE_CORNERS := tt_27C_1v20 ss_0C_1v14 ff_85C_1v26
AMPLITUDE_CODES := 0 8 16 24 31
AMPLITUDE_RUNS := $(foreach corner,$(AMPLITUDE_CORNERS),$(foreach code,$(AMPLITUDE_CODES),build/amplitude/$(corner).$(code).log))

amplitude: $(AMPLITUDE_RUNS)
	$(PYTHON) -m warpi.amplitude build/amplitude

build/amplitude/%.log: build layout
	@mkdir -p build/amplitude
	@corner=$$(echo $* | cut -d. -f1); code=$$(echo $* | cut -d. -f2); \
	signoff sim $(SIGNOFF_CONFIG) lo --corner $$corner --at code=$$code --out build/amplitude/$* >$@ 2>&1; \
	grep -q "^lo $$corner" $@ || { tail -n 5 $@; echo "no figures from lo at $$corner, code $$code"; exit 1; }

# the lo bench at codes 0 and 31 and the trim, five fixed-seed mismatch samples at the slow and
# fast corners, outside CI: make mismatch (each target runs five at a time)
MISMATCH_CORNERS := ss_0C_1v14 ff_85C_1v26
MISMATCH_RUNS := $(foreach corner,$(MISMATCH_CORNERS),build/mismatch/lo.$(corner).log build/mismatch/trim.$(corner).log)

mismatch: $(MISMATCH_RUNS)
	@grep -h "^row" $(MISMATCH_RUNS)

build/mismatch/lo.%.log: build layout
	@mkdir -p build/mismatch
	signoff sim $(SIGNOFF_CONFIG) lo --corner $* --at code=0,31 --samples 5 -j 5 --out build/mismatch/lo.$* >$@ 2>&1; \
	grep -q "^lo $*" $@ || { tail -n 5 $@; echo "no figures from lo at $*"; exit 1; }

build/mismatch/trim.%.log: build layout
	@mkdir -p build/mismatch
	signoff sim $(SIGNOFF_CONFIG) trim --corner $* --samples 5 -j 5 --out build/mismatch/trim.$* >$@ 2>&1; \
	grep -q "^trim $*" $@ || { tail -n 5 $@; echo "no figures from trim at $*"; exit 1; }

# the bias's third cut in the lo bench, outside CI: make -j4 start. The top level and the lo
# deck are copied into build/start with the third cut in place of the second; CUT and START_DIR
# let a variant of the cut run beside it.
CUT ?= spice/warpi_bias_cut3.spice
START_DIR ?= build/start
START_CASES ?= ff_85C_1v26.0 ff_85C_1v26.31 ss_0C_1v14.0 ss_0C_1v14.31
START_RUNS := $(START_CASES:%=$(START_DIR)/lo.%.log)

start: $(START_RUNS)
	@grep -h "^lo \|^row vce_peak\|^row startup\|^row lo_swing\|^row divides" $(START_RUNS)

build/start/warpi.spice: spice/warpi.spice
	@mkdir -p build/start
	sed 's/^xbias iref en c_p c_n vbb vtail vbn en_buf vdd vss warpi_bias$$/xbias iref en c_p c_n vbb vtail vbn en_buf vdd vss code4 code3 code2 warpi_bias_cut3/' $< >$@
	@grep -q warpi_bias_cut3 $@ || { echo "no bias instance to replace in $<"; rm -f $@; exit 1; }

build/start/fixture.spice: benches/fixture.spice build/start/warpi.spice
	sed 's|^\.include \.\./spice/warpi\.spice$$|.include $(CURDIR)/build/start/warpi.spice|' $< >$@
	@grep -q build/start/warpi.spice $@ || { echo "no top-level include to replace in $<"; rm -f $@; exit 1; }

build/start/lo.sp: benches/lo.sp build/start/fixture.spice
	sed 's|^\.include fixture\.spice$$|.include $(CURDIR)/build/start/fixture.spice|' $< >$@
	@grep -q build/start/fixture.spice $@ || { echo "no fixture include to replace in $<"; rm -f $@; exit 1; }

$(START_DIR)/lo.%.log: build/start/lo.sp $(CUT) build layout
	@mkdir -p $(START_DIR)
	@corner=$$(echo $* | cut -d. -f1); code=$$(echo $* | cut -d. -f2); \
	signoff sim start/warpi_start.toml lo -D cut=$(CUT) --corner $$corner --at code=$$code --out $(START_DIR)/lo.$* >$@ 2>&1; \
	grep -q "^lo $$corner" $@ || { tail -n 5 $@; echo "no figures from lo at $$corner, code $$code"; exit 1; }

# the supply ramping from 0 to 1.26 V in 20 ns with en tied to it, at the fast, 85 C corner and
# code 0 where the swing is largest, outside CI: make power-up
power-up: build layout
	@mkdir -p build
	signoff sim $(SIGNOFF_CONFIG) power_up --corner ff_85C_1v26 --at code=0 --out build/power_up 2>&1 | tee build/power_up.log
	@grep -q "^power_up ff_85C_1v26" build/power_up.log || { echo "no figures from power_up"; exit 1; }

# unit tests of the measurement code
test:
	$(PYTHON) -m pytest -q tests

# signoff runs benches and corners side by side, one run a core, and the phase-noise bench runs
# two ngspice of its own under each of its three corners, so three cores are kept for them and
# the runs in flight stay at the cores
CHECK_CORES ?= $(shell n=$$(nproc); echo $$(( n > 4 ? n - 3 : 1 )))

# build, test, then every configuration; SIGNOFF OPEN passes, FAIL and ERROR do not
check: build layout test
	@mkdir -p build
	@status=0; for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run -j $(CHECK_CORES) $$config 2>&1 | tee build/$$(basename $$config .toml).signoff.log; \
	  last=$$(tail -n 1 build/$$(basename $$config .toml).signoff.log); \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1;; esac; \
	done; exit $$status

# production trim at one corner; a missed row is printed, a procedure that finds no code fails
trim: build layout
	@mkdir -p build
	signoff sim $(SIGNOFF_CONFIG) trim --corner $(CORNER) --samples 0 2>&1 | tee build/trim.$(CORNER).log
	@grep -q "^trim $(CORNER): .*[ ,]code=[0-9]" build/trim.$(CORNER).log || { echo "no trim code in build/trim.$(CORNER).log"; exit 1; }

# the whole macro from enable, at the code that trim finds at this corner
sim: trim
	@code=$$(sed -n 's/.*[ :,]code=\([0-9][0-9]*\).*/\1/p' build/trim.$(CORNER).log | tail -n 1); \
	test -n "$$code" || { echo "no trim code in build/trim.$(CORNER).log"; exit 1; }; \
	echo "== lo at $(CORNER), code $$code"; \
	signoff sim $(SIGNOFF_CONFIG) lo --corner $(CORNER) --at code=$$code

# the real-number model's parameters from the block simulations at one corner, and the model
# against the transistors at all 32 codes, outside CI; at typical it also refreshes the tester's
# file. WARPI_MODEL_WORKERS=N runs N transistor runs at once (default 2).
MODEL_CONFIG := model/warpi_model.toml
MODEL_TYPICAL := rtl/warpi_model_tt_27C_1v20.params

model: build layout
	@mkdir -p build
	signoff sim $(MODEL_CONFIG) model --corner $(CORNER) --out build/model.$(CORNER) 2>&1 | tee build/model.$(CORNER).log
	@params=build/model.$(CORNER)/spec/model/$(CORNER)/model.params; \
	test -s $$params || { echo "no parameter file from the model bench at $(CORNER)"; exit 1; }; \
	cp $$params build/model.$(CORNER).params; echo "wrote build/model.$(CORNER).params"; \
	if [ "$(CORNER)" = tt_27C_1v20 ]; then cp $$params $(MODEL_TYPICAL); echo "wrote $(MODEL_TYPICAL)"; fi

# the datasheet and its plots from the last sign-off run (make check), with the model runs of
# make model where there are any
datasheet:
	$(PYTHON) -m warpi.datasheet --build build --out doc/datasheet.md --figures doc/datasheet

# one bench at one corner while designing: make bench BENCH=range CORNER=ss_0C_1v14
bench: build layout
	signoff sim $(SIGNOFF_CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf build

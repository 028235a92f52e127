# make lib: build PECAN and characterise the three corners' libraries into build/lib.
# make check: unit tests, project checks, signoff run and the pending list.

BUILD ?= build
# every test and bench runs the binary named here; a planted fault sets BUILD
PECAN ?= $(BUILD)/pecan
JOBS ?= $(shell nproc)
# the corners characterised, and PECAN's library of each
CORNERS ?= tt ff ss
LIB_tt = pecan_sg13g2_typ_1p20V_25C.lib
LIB_ff = pecan_sg13g2_fast_1p32V_m40C.lib
LIB_ss = pecan_sg13g2_slow_1p08V_125C.lib
comma := ,
empty :=
space := $(empty) $(empty)
CORNER_LIST = $(subst $(space),$(comma),$(strip $(CORNERS)))
$(foreach corner,$(CORNERS),$(if $(LIB_$(corner)),,$(error corner $(corner) has no library name; PECAN knows tt, ff and ss)))
CELLS ?= sg13g2_inv_1,sg13g2_nand2_1,sg13g2_nand3_1,sg13g2_buf_8,sg13g2_a21oi_2,sg13g2_o21ai_1,sg13g2_xor2_1,sg13g2_mux2_1
STEP = .ci/step
# Every build goes through ccache with paths taken relative to the project's
# root. A planted fault rebuilds PECAN in a copy of the project, in a tree at
# the same depth as build/ (build-fault), so a source that the fault leaves
# alone and that holds no path of the project is served from the cache. A
# tree other than build/ is configured afresh, because a copy may carry one
# configured for another folder.
export CCACHE_BASEDIR := $(CURDIR)
START := $(shell date +%s)

.PHONY: all deps build lib relib fault-binary solver-bench elmore-bench pi-hand-check pi-playback ceff-playback stage-bench path-bench sdf-check kit-sweep check unit pending \
	yosys nets-sta fault-tree equivalence signoff print-pecan all-corners magic-nets

all: lib

deps:
	@$(STEP) "Debian packages" .ci/deps

build: deps
	@$(STEP) "configure" cmake $(if $(filter build,$(BUILD)),,--fresh) -S . -B $(BUILD) -DCMAKE_BUILD_TYPE=Release \
	  -DCMAKE_CXX_COMPILER_LAUNCHER=ccache
	@$(STEP) "build" cmake --build $(BUILD) --target pecan -j $(JOBS)

lib: build
	@$(STEP) "characterise $(CORNER_LIST)" $(PECAN) char --corner $(CORNER_LIST) --cells $(CELLS) --jobs $(JOBS) \
	  --build $(BUILD) --since $(START)

# The library rewritten into build/lib by the binary of $(BUILD), from the
# results cached under build/. A planted fault builds its own tree this way,
# and names that tree's binary directly so that no PECAN override reaches it.
relib: build
	@$(STEP) "characterise $(CORNER_LIST) from the cache" $(BUILD)/pecan char --corner $(CORNER_LIST) --cells $(CELLS) --jobs $(JOBS) \
	  --build build --lib-dir build/lib --report-dir $(BUILD)/reports

# A planted fault that the wire benches must see: its binary, built in
# $(BUILD), takes the place of build/pecan in the copy.
fault-binary: build
	cp $(BUILD)/pecan build/pecan

# Run by signoff as the solver bench; it prints worst_error_pct and
# median_speedup. Signoff gives
# each run its own folder in SIGNOFF_DIR, and runs may overlap.
solver-bench:
	@out=$${SIGNOFF_DIR:-$(BUILD)/bench}; \
	  $(PECAN) solver-bench --report $$out/solver_bench.md --work $$out --jobs $(JOBS)

# Run by signoff as the Elmore-bound bench; it prints largest_ratio and writes
# the moments and pi report.
elmore-bench:
	@out=$${SIGNOFF_DIR:-$(BUILD)/bench}; mkdir -p $$out; \
	  $(PECAN) elmore-bench --lib $(BUILD)/lib/$(LIB_tt) --report $$out/rc_models.md

# The pi model's hand calculation on a fine uniform line, which a planted
# fault runs as its own test.
pi-hand-check: build
	@$(STEP) "build unit tests" cmake --build $(BUILD) --target pecan_tests -j $(JOBS)
	@$(STEP) "pi model of a uniform line" $(BUILD)/pecan_tests --gtest_filter=PiModel.FineUniformLineGivesTheDistributedValues

# The device benches below run once per corner under signoff: PECAN takes the
# corner from SIGNOFF_CORNER (tt outside signoff), checks SIGNOFF_VDD and
# SIGNOFF_TEMP against it, and reads that corner's library from build/lib.

# Run by signoff as the pi playback bench; it prints the largest differences
# between the driver into the pi model and into the full tree.
pi-playback:
	@out=$${SIGNOFF_DIR:-$(BUILD)/bench}; \
	  $(PECAN) pi-playback --lib-dir $(BUILD)/lib --report $$out/pi_playback.md \
	  --work $$out --jobs $(JOBS)

# Run by signoff as the Ceff playback bench; it prints the largest differences
# between the driver into Ceff and into the full tree, and writes the stage
# delay report beside its own.
ceff-playback:
	@out=$${SIGNOFF_DIR:-$(BUILD)/bench}; \
	  $(PECAN) ceff-playback --lib-dir $(BUILD)/lib --report $$out/ceff_playback.md \
	  --stage-report $$out/stage_delay.md --work $$out --jobs $(JOBS)

# Run by signoff as the stage bench; it prints stage_error, PECAN's worst
# stage delay error against transistor-level ngspice as a share of the bound.
stage-bench:
	@out=$${SIGNOFF_DIR:-$(BUILD)/bench}; \
	  $(PECAN) stage-bench --lib-dir $(BUILD)/lib --report $$out/stage_bench.md \
	  --work $$out --jobs $(JOBS)

# Run by signoff as the path bench; it prints path_error and
# path_error_opensta as shares of the 10% bound.
path-bench:
	@out=$${SIGNOFF_DIR:-$(BUILD)/bench}; \
	  $(PECAN) path-bench --lib-dir $(BUILD)/lib --report $$out/path.md \
	  --work $$out --jobs $(JOBS)

# PECAN's SDF of the path, read back by OpenSTA without a warning, must give
# PECAN's path delay within the SDF's rounding, with each corner's library.
sdf-check: lib
	@for corner in $(CORNERS); do \
	  $(STEP) "SDF read back by OpenSTA at $$corner" $(PECAN) sdf-check --corner $$corner --lib-dir $(BUILD)/lib \
	    --work $(BUILD)/sdf/$$corner || exit 1; done

# Every single-output combinational cell of the kit at tt, then signoff's arcs
# check on them; a score, not a gate, which CI does not run.
kit-sweep: build
	@$(STEP) "kit sweep" scripts/kit_sweep --pecan $(PECAN) --jobs $(JOBS)

unit: build
	@$(STEP) "build unit tests" cmake --build $(BUILD) --target pecan_tests -j $(JOBS)
	@$(STEP) "unit tests" ctest --test-dir $(BUILD) --output-on-failure -j $(JOBS)

pending: build
	@$(STEP) "pending list holds no accuracy check and every corner" $(PECAN) pending-check signoff/pending signoff/pecan.toml

yosys: lib
	@$(foreach corner,$(CORNERS),$(STEP) "Yosys maps the adder at $(corner)" tests/cases/adder4/run \
	  $(BUILD)/lib/$(LIB_$(corner)) $(BUILD)/yosys/$(corner) &&) true

# The Magic test nets, extracted at each corner's style into build/magic_nets;
# signoff's rebuilt check holds the committed ones in tests/cases/magic_nets
# equal to these.
magic-nets: build
	@$(STEP) "Magic extracts the test nets at $(CORNER_LIST)" magic/extract_nets --pecan $(PECAN) \
	  --out $(BUILD)/magic_nets --work $(BUILD)/magic --corners "$(CORNERS)" --jobs $(JOBS)

# The planted test needs the written library, so it runs here and not under ctest.
nets-sta: lib
	@$(foreach corner,$(CORNERS),$(STEP) "OpenSTA reads the test nets at $(corner)" tests/cases/nets/sta_read \
	  $(BUILD)/lib/$(LIB_$(corner)) $(BUILD)/nets/$(corner) $(PECAN) &&) true
	@$(foreach corner,$(CORNERS),$(STEP) "OpenSTA reads the Magic nets at $(corner)" tests/cases/nets/sta_read \
	  $(BUILD)/lib/$(LIB_$(corner)) $(BUILD)/magic-sta/$(corner) $(PECAN) tests/cases/magic_nets/$(corner) &&) true
	@$(foreach corner,$(CORNERS),$(STEP) "sta_read fails on a planted resistance-unit error at $(corner)" \
	  tests/cases/nets/resistance_unit_fault $(BUILD)/lib/$(LIB_$(corner)) $(BUILD)/nets-fault/$(corner) $(PECAN) &&) true

equivalence: lib
	@$(STEP) "delay equivalence of the input capacitance" $(PECAN) delay-equivalence \
	  --lib-dir $(BUILD)/lib --report $(BUILD)/reports/delay_equivalence.md \
	  --pending signoff/pending --corner $(CORNER_LIST) --build $(BUILD) --jobs $(JOBS)

fault-tree: build
	@$(STEP) "fault build in a copied tree" env ORIGINAL_PECAN=$(abspath $(PECAN)) tests/cases/fault_tree/run

signoff: lib
	@$(STEP) "signoff run" sh -c 'signoff run signoff/pecan.toml 2>&1 | tee $(BUILD)/signoff.out; exit $$(( $$(tail -n 1 $(BUILD)/signoff.out | grep -c -E "^SIGNOFF (PASS|OPEN)") == 0 ))'
	@$(STEP) "kit comparison histograms" $(PECAN) histogram \
	  $(foreach corner,$(CORNERS),--csv $(corner)=build/signoff/pecan/models/reference.$(corner).csv) \
	  --report $(BUILD)/reports/kit_comparison.md
	@$(STEP) "bench reports of every corner" scripts/join_reports build/signoff/pecan/spec $(BUILD)/reports \
	  "$(CORNERS)"
	@$(STEP) "Magic nets report" scripts/magic_report --work $(BUILD)/magic --spec build/signoff/pecan/spec \
	  --lib-dir $(BUILD)/lib --corners "$(CORNERS)" --report $(BUILD)/reports/magic_nets.md

# signoff judges every corner of signoff/pecan.toml, so make check builds all three
check: all-corners lib unit pending magic-nets yosys nets-sta equivalence sdf-check fault-tree signoff
	@echo "signoff/pending:"
	@cat signoff/pending

all-corners:
	@test "$(strip $(CORNERS))" = "tt ff ss" || { echo "make check needs CORNERS=\"tt ff ss\", not \"$(CORNERS)\"" >&2; exit 1; }

print-pecan:
	@echo $(PECAN)

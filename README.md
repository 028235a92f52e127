# PECAN

PECAN, the Pi-model Effective Capacitance ANalyser, characterises SG13G2 standard cells into NLDM Liberty from the kit's plain netlists, and will then check how those tables hold when a cell drives a resistive net. It generates ngspice decks from `templates/`, runs one session per cell, measures with `.measure` and writes Liberty that OpenSTA and Yosys read.

## Commands

| command | what it does |
|---|---|
| `make lib` | builds PECAN and characterises the three corners' libraries into `build/lib/` (`pecan_sg13g2_typ_1p20V_25C.lib`, `pecan_sg13g2_fast_1p32V_m40C.lib`, `pecan_sg13g2_slow_1p08V_125C.lib`), with their cost and linear-fit reports, one section per corner, in `build/reports/`; `CORNERS="tt"` builds fewer |
| `make check` | the tests: `make lib`, the unit tests, the pending-list check, and with each corner's library the Yosys mapping test, the delay-equivalence check of the input capacitance, the SDF read-back, the Magic extraction of the Magic test nets, OpenSTA reading every test net's SPEF and every Magic net's at its corner (wire capacitance and each sink's Elmore delay against PECAN's) and the same check on a planted resistance-unit error, then the fault-build test, `signoff run signoff/pecan.toml` at every corner, the histograms of its comparison with the kit's library of each corner (`pecan histogram`) and the bench reports joined over the corners (`scripts/join_reports`), then prints `signoff/pending` |
| `make solver-bench` | the solver bench, which `signoff run` calls as its `[[bench]]`; it prints `worst_error_pct` and `median_speedup` and writes its report into `SIGNOFF_DIR` or `$(BUILD)/bench` |
| `make elmore-bench` | the Elmore-bound bench, which `signoff run` calls as its `[[bench]]`; it prints `largest_ratio` and writes the moments and pi report `rc_models.md` beside the solver bench's |
| `make pi-hand-check` | the pi model's hand calculation on a fine uniform line, which the `pi_swap` fault runs as its own test |
| `build/pecan stage --lib LIB --verilog NET.v --spef NET.spef --input-transition 50ps` | times one stage for both input edges: the arc of the driver's tied side state, the net's pi model, Ceff, Rd, the pin delay and every sink's delay and slew |
| `make pi-playback` | the pi playback bench, which `signoff run` calls as its `[[bench]]`. Each test net's transistor driver drives the net's pi model and, in a separate run, the full tree on both input edges. It prints `largest_delay_difference_pct` and `largest_slew_difference_pct`, which two stretch rows show without a limit because the plan sets no bound, and writes its report into `SIGNOFF_DIR` or `$(BUILD)/bench` |
| `make ceff-playback` | the Ceff playback bench, which `signoff run` calls as its `[[bench]]`. PECAN times every test net as a stage at the template's middle transition, and each net's transistor driver drives a capacitor of PECAN's Ceff and, in a separate run, the full tree, on both input edges. It prints `largest_delay_difference_pct` and `largest_slew_difference_pct` for two stretch rows without a limit, and writes `ceff_playback.md` and `stage_delay.md` |
| `make stage-bench` | the stage bench, which `signoff run` calls as its `[[bench]]`: every test net, and every Magic net at the corner's own extraction, at the template's first, middle and last input transitions and both input edges, in ngspice with the kit's transistor driver, fed an ideal ramp, and receivers, against PECAN and against OpenSTA's `dmp_ceff_elmore` and `arnoldi`. It prints `stage_error` (PECAN's worst error as a share of the larger of 5% and 2 ps, the accuracy gate), `stage_error_dmp` and `stage_error_arnoldi`, and writes `stage_bench.md`; a Magic net whose worst error is over the bound stands in `signoff/pending` as `plan:stage:magic:CORNER:NET` with its error and is left out of `stage_error`, and a listed net that meets the bound stops the bench until its row goes. A stage whose driver is fed by a real cell's edge is outside this bench and stands as `plan:r3:driver_waveform` |
| `make path-bench` | the path bench, which `signoff run` calls as its `[[bench]]`: the five-stage path of `tests/cases/path` at the template's first, middle and last input transitions and both input edges, in ngspice at transistor level, in PECAN stage by stage and in OpenSTA. It prints `path_error` (PECAN's, the accuracy gate) and `path_error_opensta` as shares of the 10% bound, and writes `path.md` |
| `make sdf-check` | writes PECAN's SDF of the path, has OpenSTA read it with `read_sdf` and fails on any warning or on a path delay that differs from PECAN's past the SDF's rounding; part of `make check` |
| `make kit-sweep` | characterises every single-output combinational cell of the kit at tt, each in its own folder under `build/kit-sweep/`, runs signoff's `arcs` check on all that were built, and writes `reports/kit_sweep.md` with each cell's cost, arcs items and failures; a score that CI does not run |
| `make magic-nets` | extracts the Magic test nets of `tests/cases/magic_nets` (layouts written by its `make_magic_nets`) at each corner's Magic style, one `magic -dnull -noconsole magic/extract_net.tcl` run a net and corner in `build/magic/`, and writes each as SPEF, SPICE twin and Verilog in `build/magic_nets/CORNER/` through `pecan magic-spef`; part of `make check`, and signoff's `rebuilt` check holds the committed copies in `tests/cases/magic_nets/CORNER/` equal to them |
| `build/pecan magic-spef --dir RUN --net NAME --corner tt --verilog NAME.v --out DIR` | reads one Magic extraction (`.ext`, the cells' `.ext`, `.res.ext`, the saved `.mag` and the run's `.done`) into the net's SPEF and twin, spreading Magic's capacitance over the wire by length times each layer's figure from the style's rules, and refuses a net whose written path resistance or total capacitance differs from Magic's |
| `make relib BUILD=DIR` | rewrites `build/lib/` with the binary built in `DIR` from the results cached under `build/`; a planted fault builds its copy this way |

The device benches (pi and Ceff playback, stage, path) and `pecan sdf-check` run at one corner: under signoff the one that `SIGNOFF_CORNER` names, whose `SIGNOFF_VDD` and `SIGNOFF_TEMP` must be that corner's supply and temperature, or `--corner` outside signoff (tt by default). Each takes that corner's models and kit header, and with `--lib-dir DIR` reads PECAN's library of the corner from `DIR`; a library whose `nom_voltage` or `nom_temperature` is not the corner's is refused, and so is a corner that PECAN does not know. The solver and Elmore benches have no device model.

Both install missing Debian packages first when run as root. `JOBS=N` sets the number of ngspice workers (default: the core count), and `BUILD=DIR` the build tree, whose `pecan` binary every test and bench runs.

`pecan char` and `pecan delay-equivalence` run ngspice in the `runs/` folders of their build folder, so each holds a lock on `pecan.lock` there for the whole run. A second run on the same build folder is refused with a message that names the folder, and must be given its own `--build`.

The committed `lib/` and `reports/` are copies of a `make lib` and `make check` output, and every report that holds figures of a corner has a section per corner. `reports/characterisation.md` holds the cost per cell and the wall time of each corner, `reports/linear_fit.md` the plane fitted to every table with its playback against direct ngspice runs and the delay tables that fall with rising input transition, `reports/delay_equivalence.md` the input capacitance check, and `reports/kit_comparison.md` the error against the kit's tables, `reports/solver_bench.md` the transient solver against ngspice, and `reports/rc_models.md` the moments, pi model and Elmore bound of the test nets, `reports/pi_playback.md` and `reports/ceff_playback.md` the transistor driver into the pi model and into Ceff against the full tree, `reports/stage_delay.md` PECAN's timing of every test net as a stage, `reports/stage_bench.md` the stage bench, `reports/path.md` the five-stage path, and `reports/magic_nets.md` Magic's figures, each layer's per-micron values against the LEF's and the stage errors of every Magic net at every corner (`scripts/magic_report`). Signoff's `rebuilt` check holds `lib/` equal to what `make check` has just built.

## Tools

| tool | used for |
|---|---|
| ngspice 45 | every simulation |
| the ihp-sg13g2 kit under `$PDK_ROOT` (default `/opt/pdk`) | cell netlists, `cornerMOSlv.lib`, `.spiceinit`, the kit Liberty header and LEF |
| `sta` (OpenSTA) | reading the written Liberty, the test nets' SPEF, and timing the stages of the stage bench (`sta/stage.tcl`) |
| `yosys` | mapping a small design onto the written Liberty |
| `magic` (8.3) | drawing and extracting the Magic test nets with the kit's extraction rules (`magic/extract_net.tcl`); `.ci/run` stops when it is not on PATH |
| `signoff` | the project's sign-off; CI runs `signoff run signoff/pecan.toml` on what it has just built |
| cmake, g++, Eigen, GoogleTest | the build and the unit tests |
| ccache | every compile: a planted fault rebuilds PECAN in a copy of the project (in `build-fault`, at the depth of `build`), and with paths taken relative to the project's root (`CCACHE_BASEDIR`) a source that the fault leaves alone and that holds no path of the project is served from the cache |

Only a run of `signoff` whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which holds every figure not yet met and every part of the plan not yet built. Signoff reads only the rows in its own form; the rows under our own `plan:` keys name parts it cannot see, so a run can end `SIGNOFF PASS` while the list still holds rows, and no release is cut until it is empty. A row whose reason starts with `tool:` records where signoff itself does not serve the design, together with our own check that stands in.

## Input capacitance

The written input capacitance is the charge drawn from the input's source from the start of its edge until the input crosses its delay threshold, divided by the voltage change up to that crossing. A capacitor of that value loads a driver as the pin does up to the 50% crossing at which delay is measured. `signoff` measures charge over the full swing instead, so `signoff/pecan.toml` declares `capacitance` under `[models] differs`, and `make check` runs `pecan delay-equivalence`, which holds the written values of sg13g2_inv_1 A and sg13g2_nand3_1 B to within 3% of the real pin's delay. Its figures are in `reports/delay_equivalence.md`.

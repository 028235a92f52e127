// The path bench: the five-stage path of tests/cases/path at three input
// transitions of the template and both input edges, in ngspice at transistor
// level, in PECAN stage by stage, and in OpenSTA with its own calculator on
// the SPEF. The path errors are shares of a 10% bound; every stage's own
// error is reported beside the stage bound without gating. The SDF check has
// OpenSTA read PECAN's SDF of the path and time it from that alone.
#pragma once

#include <string>
#include <vector>

#include "dcalc/path.h"
#include "spice/runner.h"

namespace pecan {

constexpr double path_output_load = 5e-15;   // F on the last receiver's output

struct PathBenchOptions {
  std::string library;
  std::string path_dir = "tests/cases/path";
  std::string corner = "tt";                // tt, ff or ss
  std::string pdk_root;
  std::string template_dir = "templates";
  std::string work_dir = "build/bench";
  int jobs = 1;
};

struct PathSinkRow {
  std::string sink;                       // u2/A
  double ngspice = 0, pecan = 0, opensta = 0;   // arrivals from the input's crossing, s
  // For a stage past the stage bound, ngspice's delay of the stage alone under
  // an ideal ramp at PECAN's input transition, into the real receiver and into
  // its pin capacitance; 0 where the stage was not replayed.
  double ramp_receiver = 0, ramp_capacitor = 0;
};

// A stage's error split into the shares that add up to it: the real input
// edge against a ramp, the real receiver against its pin capacitance, and the
// model's own (PECAN against the ramp into the capacitance).
struct ErrorShares {
  double waveform = 0, receiver = 0, model = 0;   // s
};
ErrorShares error_shares(const std::vector<PathSinkRow> &sinks, std::size_t k);

// The first stage sees the same ideal ramp in the path and alone, so the path
// deck's delay to its sink must lie within 1% of the stage deck's; throws
// naming the run otherwise. This holds the two decks' measurements together.
void check_first_stage(const PathSinkRow &first, const std::string &where);

// Whether PECAN's own delay of stage k lies past the stage bound.
bool stage_misses(const std::vector<PathSinkRow> &sinks, std::size_t k);

struct PathRun {
  double transition = 0;
  bool input_rise = true;
  bool opensta_default_arcs = false;
  std::vector<PathSinkRow> sinks;
  double pecan_seconds = 0, ngspice_seconds = 0;
};

// |model - ngspice| over 10% of ngspice.
double path_error_share(double model, double ngspice);

// Stage k's own delay, the arrival at its sink less the one before.
double stage_delay(const std::vector<PathSinkRow> &sinks, std::size_t k, double PathSinkRow::*timer);

// The worst path error of a timer over the runs; no runs throws.
double worst_path_error(const std::vector<PathRun> &runs, double PathSinkRow::*timer);

std::vector<PathRun> run_path_bench(const PathBenchOptions &options);
std::string path_report(const std::vector<PathRun> &runs, const std::string &command);

// PA lines of one run, one per sink; a failed run, a missing, repeated or
// garbled line or a delay that is not positive throws naming where.
std::vector<double> read_path(const RunResult &run, const std::string &where, std::size_t sinks);

// OpenSTA's arrivals at the sinks from in, by a calculator on the SPEF or, with
// sdf set, from that SDF alone, with the edge at each sink and whether the
// default arcs had to go back on. Throws naming the run for a missing sta, an
// error or a warning in its output, or a missing line.
struct OpenStaArrival {
  double arrival = 0;     // s
  bool rise = true;
};
struct OpenStaPath {
  std::vector<OpenStaArrival> sinks;
  bool default_arcs = false;
};
OpenStaPath opensta_path(const std::string &library, const std::string &path_dir,
                                 const std::vector<std::string> &sinks, const std::string &calculator,
                                 const std::string &sdf, double transition, bool input_rise,
                                 const std::string &work_dir);

// Writes PECAN's SDF of the path at the template's middle transition (or uses
// sdf when given), has OpenSTA read it, and compares OpenSTA's path delay for
// both input edges with PECAN's. Throws for a difference past the SDF's
// rounding, or when OpenSTA cannot read the file without a warning.
struct SdfCheck {
  std::string sdf;
  double pecan_rise = 0, pecan_fall = 0, sta_rise = 0, sta_fall = 0;
};
SdfCheck check_sdf(const PathBenchOptions &options, const std::string &sdf = "");

}  // namespace pecan

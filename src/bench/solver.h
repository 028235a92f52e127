// The solver bench: every test net under three ramps and one Thevenin source,
// in PECAN's transient solver and in ngspice on the generator's SPICE twin of
// the same net, compared at every sink and threshold as a share of the net's
// largest delay.
#pragma once

#include <string>
#include <vector>

#include "rc/transient.h"
#include "spice/inputs.h"

namespace pecan {

struct BenchSource {
  std::string label;                    // "ramp 96.6 ps"
  Source source;
};

// Three ramps of the template's input transitions (table index, thresholds and
// derate from the header) and one of them behind a Thevenin resistance.
std::vector<BenchSource> bench_sources(const std::vector<double> &transitions, double lower, double upper,
                                       double derate);

// One ngspice deck for one net and source: the twin subcircuit, the source at
// its driver port, and SB lines with each sink's delay from the source's
// crossing of the same threshold.
std::string bench_deck(const std::string &net, const std::string &twin_path, std::size_t sinks,
                       const Source &source, const std::vector<double> &thresholds, double stop, double step);

// Delays [sink][threshold] read from SB lines (SB SINK THRESHOLD DELAY).
// A missing, garbled or failed delay throws, naming net and source.
std::vector<std::vector<double>> read_bench(const std::string &output, const std::string &where, std::size_t sinks,
                                            std::size_t thresholds);

// The total resistance and capacitance of a SPICE twin, read from its own R
// and C lines, so that the reference's stop time does not depend on our SPEF
// reader. A twin without both throws.
struct TwinTotals {
  double ohms = 0, farads = 0;
};
TwinTotals twin_totals(const std::string &twin_path);

// Processor time used so far by the calling thread, in seconds.
double thread_cpu_seconds();

// The sink's port number in the twin (rcv3:A -> 3); throws for another name.
std::size_t twin_port(const std::string &sink_node);

struct BenchRow {
  std::string net, source;
  std::vector<double> error_share;      // per threshold, worst over the sinks
  // the solver's processor time on its own thread over both runs, the same
  // kind of time as ngspice's user and system time, and its wall time, which
  // other processes sharing the cores stretch and which is only reported
  double solver_seconds = 0, solver_wall_seconds = 0, ngspice_seconds = 0;
  long steps = 0, retaken = 0;          // first run
  long factorisations = 0;              // both runs
};

// Median over the rows of ngspice's processor time divided by the solver's;
// throws for no rows or a time that is not positive.
double median_speedup(const std::vector<BenchRow> &rows);

struct BenchOptions {
  std::string nets_dir = "tests/cases/nets";
  std::string pdk_root;
  std::string work_dir = "build/bench";
  int jobs = 1;
};

std::vector<BenchRow> run_solver_bench(const BenchOptions &options);
std::string solver_bench_report(const std::vector<BenchRow> &rows, const std::string &command);

}  // namespace pecan

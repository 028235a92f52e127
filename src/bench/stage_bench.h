// The stage bench: every test net at three input transitions of the template
// and both input edges, timed by PECAN from the written Liberty and the SPEF,
// against ngspice running the kit's transistor netlists of the driver and of
// every receiver on the net's SPICE twin. Each sink's error is a share of the
// larger of 5% of ngspice's delay and 2 ps, so that 1 is the limit.
#pragma once

#include <string>
#include <vector>

#include "bench/nets.h"
#include "dcalc/stage.h"
#include "liberty/header.h"
#include "spice/kit.h"
#include "spice/runner.h"

namespace pecan {

constexpr double stage_receiver_load = 5e-15;   // F, at every receiver's output

struct StageDeckSetup {
  TestNet net;
  std::string netlist;                          // the kit's cell netlist
  std::vector<std::string> driver_ports;
  std::vector<std::vector<std::string>> receiver_ports;
  KitHeader header;
  CornerSpec corner;
  double stop = 0, step = 0;                    // s
};

// The transistor-level deck of one stage; header holds the version and input
// hashes. output_rise is the edge the receivers' inputs see. With pin
// capacitances given, each receiver is a capacitor of that value instead of
// its transistors, which measures the receivers' own share of an error.
std::string stage_deck(const std::string &template_text, const StageDeckSetup &setup, double transition,
                       bool input_rise, bool output_rise, const std::string &header,
                       const std::vector<double> &pin_capacitance = {});

struct SinkWaveform {
  double delay = 0, slew = 0;                   // s, slew as measured
};

// ST lines, one per receiver; a failed run, a missing, repeated or garbled
// line or a value that is not positive throws naming where.
std::vector<SinkWaveform> read_stage(const RunResult &run, const std::string &where, std::size_t receivers);

// |model - ngspice| over the larger of 5% of ngspice and 2 ps.
double stage_error_share(double model, double ngspice);

struct StageBenchRow {
  std::string net, sink, arc;
  double transition = 0;
  bool input_rise = true;
  double ngspice = 0, pecan = 0;                // delays, s
  double capacitor_receivers = 0;               // ngspice with each receiver as its pin capacitance, s
  double ngspice_slew = 0, pecan_slew = 0;      // s, both as Liberty gives a slew
  double error = 0;                             // PECAN's share of the bound
  double dmp = 0, arnoldi = 0;                  // OpenSTA's delays, s
  double dmp_error = 0, arnoldi_error = 0;      // their shares of the bound
  bool magic = false;                           // a net extracted by Magic
  bool gated = true;                            // false for a Magic net that stands in the pending list
};

struct StageBenchOptions {
  std::string library;
  std::string nets_dir = "tests/cases/nets";
  std::string magic_dir = "tests/cases/magic_nets";   // CORNER/NET.spef, .sp and .v
  std::string pending = "signoff/pending";
  std::string corner = "tt";                // tt, ff or ss
  std::string pdk_root;
  std::string template_dir = "templates";
  std::string work_dir = "build/bench";
  int jobs = 1;
};

std::vector<StageBenchRow> run_stage_bench(const StageBenchOptions &options);

// The Magic nets the stage bench times beside the ten nets, at its corner.
std::vector<std::string> magic_bench_nets();

// The pending key of a Magic net whose stage misses the bound at a corner.
std::string magic_stage_key(const std::string &corner, const std::string &net);

// Marks the rows of every Magic net listed in the pending text as not gated.
// A listed net whose rows all meet the bound throws, naming its row, since
// the row must then go; a net not listed stays gated whatever its error.
void apply_magic_pending(std::vector<StageBenchRow> &rows, const std::string &corner, const std::string &pending_text,
                         const std::string &origin);

// The gated row with the largest error of PECAN, of OpenSTA's
// dmp_ceff_elmore or of its arnoldi; the first on a tie. No gated row throws.
enum class StageTimer { pecan, dmp, arnoldi };
const StageBenchRow &worst_stage(const std::vector<StageBenchRow> &rows, StageTimer timer = StageTimer::pecan);

std::string stage_bench_report(const std::vector<StageBenchRow> &rows, const std::string &command);

}  // namespace pecan

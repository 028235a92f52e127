// One stage: a cell's arc driving an RC net to its receivers. The arc's
// Thevenin driver is fitted at the effective capacitance of the net's pi model,
// then drives the whole tree in the transient solver, and every sink's delay
// runs from the input's 50% crossing to the sink's.
#pragma once

#include <map>
#include <string>
#include <vector>

#include "dcalc/ceff.h"
#include "liberty/timing.h"
#include "rc/network.h"

namespace pecan {

struct StageReceiver {
  std::string node;             // the sink node in the net (rcv1:A)
  std::string cell, pin;
};

struct Stage {
  std::string net;
  RcNetwork wire;               // the net's parasitics alone
  std::string cell, input, output;    // the driver and its switching pin
  std::map<std::string, int> ties;    // the driver's side inputs
  std::vector<StageReceiver> receivers;
};

struct SinkTiming {
  std::string node;
  double delay = 0;             // from the input's 50% crossing, s
  double slew = 0;              // 20 to 80% over the derate, as Liberty gives a slew, s
};

struct StageTiming {
  std::string net, arc;
  bool input_rise = true, output_rise = true;
  double input_transition = 0;  // s
  PiModel pi;
  EffectiveCapacitance ceff;
  double pin_delay = 0, pin_slew = 0;   // at the driver pin in the full tree, s
  std::vector<SinkTiming> sinks;
};

// Throws naming the net, cell or pin for a cell or pin the library lacks, ties
// that leave no arc, or a non-unate arc.
StageTiming time_stage(const TimingLibrary &library, const Stage &stage, double input_transition, bool input_rise);

// A time such as 50ps, 0.05ns or 5e-11 (seconds); throws for anything else.
double parse_time(const std::string &text);

// The timing of both input edges as a timing engineer reads it: Ceff, Rd and
// the pin delay per edge, then every sink's delay and slew.
std::string stage_text(const std::vector<StageTiming> &edges);

// A structural Verilog netlist of single-bit instances.
struct VerilogInstance {
  std::string cell, name;
  std::map<std::string, std::string> pins;   // pin to signal, 1'b0 and 1'b1 for ties
  int line = 0;
};

std::vector<VerilogInstance> read_verilog(const std::string &path);

// The stage of one SPEF net: its driver and receivers from the Verilog, the
// driver's switching input the one pin on neither a tie nor the net. Throws
// naming the files for a net the Verilog does not name, an instance it lacks,
// or a driver without exactly one switching input.
Stage stage_of(const std::vector<VerilogInstance> &verilog, const std::string &verilog_path, const RcNetwork &wire,
               const std::string &spef_path);

}  // namespace pecan

// A chain of stages, timed one after another: each sink's slew, which the
// stage gives as the library gives a slew, becomes the next stage's input
// transition, and the arrivals add up.
#pragma once

#include <string>
#include <vector>

#include "dcalc/stage.h"

namespace pecan {

struct PathStage {
  Stage stage;
  StageTiming timing;
  std::string sink;             // the node that drives the next stage (u2:A)
  double arrival = 0;           // at that sink, from the path input's 50% crossing, s
};

struct PathTiming {
  double input_transition = 0;
  bool input_rise = true;
  std::vector<PathStage> stages;
  double delay = 0;             // at the last sink, s
};

// The path from a Verilog module's input through the SPEF nets in order (each
// net's single sink drives the next net). Throws naming the net for a net
// with other than one sink, or one whose sink is not the next net's driver.
PathTiming time_path(const TimingLibrary &library, const std::vector<VerilogInstance> &verilog,
                     const std::string &verilog_path, const std::vector<RcNetwork> &nets,
                     const std::string &spef_path, double input_transition, bool input_rise);

// SDF 3.0 of both input edges of a path: an IOPATH per cell arc with the rise
// and fall of its driver pin, and an INTERCONNECT per sink, in ps with three
// decimals. Both timings must hold the same stages.
std::string path_sdf(const std::string &design, const PathTiming &rise, const PathTiming &fall);

}  // namespace pecan

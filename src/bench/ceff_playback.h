// The Ceff playback bench. For each test net and input edge at the template's
// middle transition, PECAN times the stage from the written Liberty and the
// SPEF, and ngspice runs the net's transistor-level driver into a capacitor of
// PECAN's Ceff and, separately, into the SPICE twin of the full tree with each
// receiver's pin capacitance of the edge it sees. The driver pin's delay and
// slew into the two are compared; the plan sets no bound.
#pragma once

#include <string>
#include <vector>

#include "bench/pi_playback.h"
#include "dcalc/stage.h"

namespace pecan {

struct CeffPlaybackRow {
  std::string net, driver;
  StageTiming stage;                  // PECAN's timing of the stage
  double stage_seconds = 0;           // PECAN's wall time for it
  PinWaveform into_ceff, into_tree;   // ngspice
  double tree_seconds = 0;            // ngspice's process time for the tree run
};

struct CeffPlaybackRun {
  KitHeader header;
  double transition = 0;              // s
  std::vector<CeffPlaybackRow> rows;  // net by net, input rise then fall
};

CeffPlaybackRun run_ceff_playback(const PiPlaybackOptions &options);

// The largest difference in magnitude of the driver pin's delay or slew into
// Ceff against the tree, as a share; no rows throws.
double largest_ceff_difference(const std::vector<CeffPlaybackRow> &rows, bool slew);

std::string ceff_playback_report(const CeffPlaybackRun &run, const std::string &command);
std::string stage_delay_report(const CeffPlaybackRun &run, const std::string &command);

}  // namespace pecan

// The Thevenin driver of one arc edge: a saturated ramp behind a resistance
// Rd, fitted so that into a single load it reproduces the table's delay and
// slew there. Rd comes from the slope of the slew table in load, interpolated
// between the centres of the load intervals so that it is continuous in load.
#pragma once

#include <string>

#include "nldm/table.h"

namespace pecan {

// One output edge of one arc: its delay and transition tables, and the
// library's thresholds as shares of the output's own swing, so that for a
// falling output lower is 1 - slew_upper_threshold_pct_fall/100 and upper is
// 1 - slew_lower_threshold_pct_fall/100.
struct ArcEdge {
  std::string name;          // sg13g2_inv_1 A->Y rise, for messages
  Table delay, slew;
  double lower = 0.2, upper = 0.8;
  double threshold = 0.5;    // output delay threshold
  double derate = 1;
};

struct TheveninDriver {
  double rd = 0;        // ohms
  double start = 0;     // ramp start after the input's 50% crossing, s
  double ramp = 0;      // rail to rail, s
  double load = 0;      // the load it was fitted at, F
  double delay = 0;     // table delay at that load, s
  double slew = 0;      // table slew at that load, s
  bool extrapolated = false;   // the load or input slew lies off the table
};

// Slope of the slew table in load at one input slew, continuous in load.
double slew_slope(const Table &slew, double input_slew, double load);

// Rd of an edge at one input slew and load.
double drive_resistance(const ArcEdge &edge, double input_slew, double load);

// Output of a unit ramp of the given length behind Rd into load, as a share
// of the swing, at time after the ramp's start; and the first time it reaches
// a share.
double ramp_response(double ramp, double tau, double time);
double ramp_crossing(double ramp, double tau, double share);

// Fits the driver at one input slew and load. Throws naming the arc, the point
// and the net when the table's slew lies below the step response of Rd, which
// no ramp can reproduce.
TheveninDriver fit_driver(const ArcEdge &edge, double input_slew, double load, const std::string &net);

}  // namespace pecan

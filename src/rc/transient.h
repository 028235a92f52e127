// Transient response of an RC network to a ramp, for the wire-delay solvers.
#pragma once

#include <array>
#include <string>
#include <vector>

#include "rc/network.h"

namespace pecan {

// The edge at the driver pin, from v0 to v1 starting at start (s). Kind is scoped
// because an unscoped ramp would clash with the ramp field.
struct Source {
  enum class Kind { step, ramp, thevenin } kind = Kind::ramp;
  double v0 = 0, v1 = 0;
  double start = 0;
  double ramp = 0;   // s, 0 for a step; ignored for kind step
  double ohms = 0;   // source resistance, thevenin only
};

struct TransientOptions {
  std::vector<double> thresholds = {0.2, 0.5, 0.8};   // fractions of the swing from v0 to v1
  long max_steps = 2000000;          // steps tried, retaken ones included
  double settle = 1e-3;              // share of the swing
  double truncation_tolerance = 1e-5;   // share of the swing, per step and node
  bool check_half_step = true;
  double half_step_tolerance = 1e-3; // share of the larger of the sinks' largest delay and the node's own
};

struct TransientResult {
  double base_step = 0;   // s; every step is a power-of-two multiple of it
  int top_level = 0;      // the largest step is base_step · 2^top_level
  long steps = 0;         // accepted steps of the first run
  long retaken = 0;       // steps of the first run over the tolerance, taken again
  long factorisations = 0;          // first run
  long replay_factorisations = 0;   // sizes the second run adds, 0 without it
  double stop = 0;    // s
  std::vector<std::vector<double>> crossings;   // [node][threshold], s
  double half_step_error = 0;   // largest share, as for half_step_tolerance; 0 without the check
};

// The sum of the net's ground capacitors, F.
double total_capacitance(const RcNetwork &net);

// Least resistance from the driver to every node, infinite where no resistor
// reaches; on a tree, each node's path resistance.
std::vector<double> path_resistance(const RcNetwork &net);

// Slowest-time-constant estimate: largest path resistance from the driver to
// any node plus source_ohms, times the total capacitance.
double time_scale(const RcNetwork &net, double source_ohms);

// The run length that the base step divides, from the start of the edge: the
// ramp plus ln(1/settle) time scales.
double run_length(const RcNetwork &net, const Source &source, double settle);

// Time at which the source itself crosses fraction of its swing.
double source_crossing(const Source &source, double fraction);

// Local truncation error of the trapezoidal step from times[2] to times[3],
// h³/12 times the third derivative, which the third divided difference of the
// four points gives as six times itself.
double trapezoidal_error(const std::array<double, 4> &times, const std::array<double, 4> &values);

// Step size as a power of two of the base step. A step over the tolerance is
// taken again one level down, and three steps in a row under a quarter of it
// raise the level by one. The base step is the floor, so a step there is kept.
class StepControl {
 public:
  explicit StepControl(int top_level) : top_(top_level) {}

  int level() const { return level_; }
  void reset() { level_ = 0, quiet_ = 0; }
  void limit(int level);   // a step that must land on a breakpoint

  // true to keep the step just taken
  bool judge(double error, double tolerance);

 private:
  int top_;
  int level_ = 0;
  int quiet_ = 0;
};

TransientResult simulate(const RcNetwork &net, const Source &source, const TransientOptions &options = {});

// Largest |solver - ngspice| over the sinks, divided by the net's largest delay,
// the largest ngspice sink crossing less the source crossing. One threshold.
double crossing_error_share(const std::string &net, const std::vector<double> &solver,
                            const std::vector<double> &ngspice, double source);

}  // namespace pecan

// Effective capacitance of a driver on a pi model: the load at which the
// fitted Thevenin driver's 50% crossing into a single capacitor equals its
// crossing into the pi model, found by Brent's method on [C1, C1 + C2].
#pragma once

#include <string>

#include "dcalc/driver.h"
#include "rc/moments.h"

namespace pecan {

struct EffectiveCapacitance {
  double ceff = 0;              // F
  TheveninDriver driver;        // fitted at ceff
  double pin_crossing = 0;      // driver pin's 50% crossing into the pi model, after the input's, s
  bool below_table = false;     // ceff lies below the table's smallest load and was extrapolated
  int iterations = 0;
};

// The driver pin's crossing of threshold into the pi model, after the input's
// own threshold crossing.
double pi_crossing(const TheveninDriver &driver, const PiModel &pi, double threshold = 0.5);

// Throws naming the arc, the point and the net when a bracket end admits no
// driver, when Ceff lies above the table's largest load, or when Brent's
// method does not converge in a fixed count of steps.
EffectiveCapacitance effective_capacitance(const ArcEdge &edge, double input_slew, const PiModel &pi,
                                           const std::string &net);

// Brent's method on [low, high] for a function whose signs differ at the
// ends, to an absolute tolerance in x. Throws when they do not differ.
struct BrentRoot {
  double x = 0;
  int iterations = 0;
};
template <typename Function>
BrentRoot brent_root(Function function, double low, double high, double tolerance, int limit = 100);

}  // namespace pecan

#include "dcalc/brent.inl"

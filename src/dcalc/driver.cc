#include "dcalc/driver.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <stdexcept>
#include <vector>

namespace pecan {

namespace {

std::string point_text(double input_slew, double load) {
  char text[96];
  std::snprintf(text, sizeof text, "input transition %.4g ps, load %.4g fF", input_slew * 1e12, load * 1e15);
  return text;
}

double table_value(const Table &table, double input_slew, double load, bool &extrapolated) {
  Lookup lookup = interpolate(table, input_slew, load);
  extrapolated = extrapolated || lookup.extrapolated;
  return lookup.value;
}

}  // namespace

double slew_slope(const Table &slew, double input_slew, double load) {
  check_table(slew);
  const std::vector<double> &loads = slew.index_2;
  std::vector<double> centres, slopes;
  for (std::size_t j = 0; j + 1 < loads.size(); ++j) {
    double low = interpolate(slew, input_slew, loads[j]).value;
    double high = interpolate(slew, input_slew, loads[j + 1]).value;
    centres.push_back((loads[j] + loads[j + 1]) / 2);
    slopes.push_back((high - low) / (loads[j + 1] - loads[j]));
  }
  if (load <= centres.front())
    return slopes.front();
  if (load >= centres.back())
    return slopes.back();
  std::size_t k = 0;
  while (load > centres[k + 1])
    ++k;
  double share = (load - centres[k]) / (centres[k + 1] - centres[k]);
  return slopes[k] + share * (slopes[k + 1] - slopes[k]);
}

double drive_resistance(const ArcEdge &edge, double input_slew, double load) {
  if (!(edge.upper > edge.lower && edge.lower > 0 && edge.upper < 1))
    throw std::invalid_argument(edge.name + ": slew thresholds leave no window");
  return slew_slope(edge.slew, input_slew, load) * edge.derate / std::log((1 - edge.lower) / (1 - edge.upper));
}

double ramp_response(double ramp, double tau, double time) {
  if (time <= 0)
    return 0;
  if (!(tau > 0))
    return ramp > 0 ? std::min(time / ramp, 1.0) : 1.0;
  if (!(ramp > 0))
    return -std::expm1(-time / tau);
  if (time <= ramp)
    return (time + tau * std::expm1(-time / tau)) / ramp;
  return 1 - tau / ramp * std::expm1(ramp / tau) * std::exp(-time / tau);
}

double ramp_crossing(double ramp, double tau, double share) {
  if (!(share > 0 && share < 1))
    throw std::invalid_argument("ramp crossing at a share outside the swing");
  double low = 0, high = ramp + 50 * tau;
  for (int i = 0; i < 200; ++i) {
    double middle = (low + high) / 2;
    (ramp_response(ramp, tau, middle) < share ? low : high) = middle;
  }
  return (low + high) / 2;
}

TheveninDriver fit_driver(const ArcEdge &edge, double input_slew, double load, const std::string &net) {
  std::string where = edge.name + " at " + point_text(input_slew, load) + " on net " + net;
  TheveninDriver driver;
  driver.load = load;
  driver.rd = drive_resistance(edge, input_slew, load);
  driver.delay = table_value(edge.delay, input_slew, load, driver.extrapolated);
  driver.slew = table_value(edge.slew, input_slew, load, driver.extrapolated);
  if (!(driver.rd > 0))
    throw std::runtime_error(where + ": the slew table does not rise with load, so Rd is " +
                             std::to_string(driver.rd) + " ohm");

  // ramp length from the slew, then its start from the delay
  double tau = driver.rd * load;
  double target = driver.slew * edge.derate;
  auto window = [&](double ramp) {
    return ramp_crossing(ramp, tau, edge.upper) - ramp_crossing(ramp, tau, edge.lower);
  };
  double step_window = window(0);
  if (target < step_window * (1 - 1e-9)) {
    char text[200];
    std::snprintf(text, sizeof text,
                  ": the table's slew of %.4g ps lies below the %.4g ps step response of Rd = %.4g ohm, so no "
                  "ramp reproduces it",
                  target * 1e12, step_window * 1e12, driver.rd);
    throw std::runtime_error(where + text);
  }
  // A ramp much shorter than R·C moves the slew by only a few parts in a
  // million, so a slew within that of the step response is taken as a step.
  driver.ramp = 0;
  if (target > step_window * (1 + 1e-6)) {
    double low = 0, high = target / (edge.upper - edge.lower) + tau;
    while (window(high) < target)
      high *= 2;
    for (int i = 0; i < 100; ++i) {
      double middle = (low + high) / 2;
      (window(middle) < target ? low : high) = middle;
    }
    driver.ramp = (low + high) / 2;
  }
  driver.start = driver.delay - ramp_crossing(driver.ramp, tau, edge.threshold);
  return driver;
}

}  // namespace pecan

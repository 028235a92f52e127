#include "dcalc/ceff.h"

#include <cstdio>
#include <stdexcept>

#include <cmath>
#include <vector>

namespace pecan {

namespace {

constexpr double ceff_tolerance = 0.01e-15;

std::string femtofarads(double farads) {
  char text[32];
  std::snprintf(text, sizeof text, "%.4g fF", farads * 1e15);
  return text;
}

}  // namespace

// Response at the driver pin to a unit ramp of length T through Rd into the pi
// model, in closed form because Brent's method needs the difference of two
// nearly equal crossings without a solver's noise. With
// H(s) = (1 + a1·s) / (1 + b1·s + b2·s²), a unit ramp t·u(t) gives
// r(t) = t + (a1 - b1) + sum k_i·exp(p_i·t), and the saturated ramp (r(t) - r(t - T)) / T.
double pi_response(const TheveninDriver &driver, const PiModel &pi, double time) {
  double rd = driver.rd, c1 = pi.c1, r = pi.r, c2 = pi.c2;
  double a1 = r * c2, b1 = rd * (c1 + c2) + r * c2, b2 = rd * c1 * r * c2;
  std::vector<double> poles, residues;
  if (b2 > 0) {
    double root = std::sqrt(b1 * b1 - 4 * b2);
    for (double pole : {(-b1 + root) / (2 * b2), (-b1 - root) / (2 * b2)})
      poles.push_back(pole);
    for (int i = 0; i < 2; ++i)
      residues.push_back((1 + a1 * poles[i]) / (b2 * poles[i] * poles[i] * (poles[i] - poles[1 - i])));
  } else {
    poles.push_back(-1 / b1);
    residues.push_back(b1 - a1);
  }
  auto unit_ramp = [&](double t) {
    if (t <= 0)
      return 0.0;
    double value = t + a1 - b1;
    for (std::size_t i = 0; i < poles.size(); ++i)
      value += residues[i] * std::exp(poles[i] * t);
    return value;
  };
  if (!(driver.ramp > 0)) {
    // a step: the derivative of the ramp response
    if (time <= 0)
      return 0;
    double value = 1;
    for (std::size_t i = 0; i < poles.size(); ++i)
      value += residues[i] * poles[i] * std::exp(poles[i] * time);
    return value;
  }
  return (unit_ramp(time) - unit_ramp(time - driver.ramp)) / driver.ramp;
}

double pi_crossing(const TheveninDriver &driver, const PiModel &pi, double threshold) {
  if (pi.lumped || !(pi.r > 0) || !(pi.c2 > 0))
    return driver.start + ramp_crossing(driver.ramp, driver.rd * (pi.c1 + pi.c2), threshold);
  double slowest = driver.rd * (pi.c1 + pi.c2) + pi.r * pi.c2;
  double low = 0, high = driver.ramp + 50 * slowest;
  for (int i = 0; i < 200; ++i) {
    double middle = (low + high) / 2;
    (pi_response(driver, pi, middle) < threshold ? low : high) = middle;
  }
  return driver.start + (low + high) / 2;
}

EffectiveCapacitance effective_capacitance(const ArcEdge &edge, double input_slew, const PiModel &pi,
                                           const std::string &net) {
  EffectiveCapacitance result;
  double smallest = edge.delay.index_2.front(), largest = edge.delay.index_2.back();
  char point[96];
  std::snprintf(point, sizeof point, " at input transition %.4g ps on net ", input_slew * 1e12);
  std::string where = edge.name + point + net;

  if (pi.lumped || !(pi.c2 > 0)) {
    result.ceff = pi.c1 + pi.c2;
  } else {
    // difference of the pin crossings into Ceff and into the pi
    auto difference = [&](double load) {
      TheveninDriver driver = fit_driver(edge, input_slew, load, net);
      return driver.delay - pi_crossing(driver, pi, edge.threshold);
    };
    // The shielding of a short wire can leave both crossings at the total
    // capacitance within rounding of each other; the total is then Ceff.
    double total = pi.c1 + pi.c2;
    double at_total = difference(total);
    if (std::fabs(at_total) <= 1e-16) {
      result.ceff = total;
    } else {
      try {
        BrentRoot root = brent_root(difference, pi.c1, total, ceff_tolerance);
        result.ceff = root.x;
        result.iterations = root.iterations;
      } catch (const std::runtime_error &error) {
        throw std::runtime_error(where + ": no Ceff on [" + femtofarads(pi.c1) + ", " + femtofarads(total) +
                                 "]: " + error.what());
      }
    }
  }

  if (result.ceff > largest * (1 + 1e-9))
    throw std::runtime_error(where + ": Ceff " + femtofarads(result.ceff) + " lies above the table's largest load " +
                             femtofarads(largest));
  result.below_table = result.ceff < smallest;
  result.driver = fit_driver(edge, input_slew, result.ceff, net);
  result.pin_crossing = pi_crossing(result.driver, pi, edge.threshold);
  return result;
}

}  // namespace pecan

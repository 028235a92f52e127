#include "dcalc/ceff.h"

#include <cstdio>
#include <stdexcept>

#include "rc/transient.h"

namespace pecan {

namespace {

constexpr double ceff_tolerance = 0.01e-15;

std::string femtofarads(double farads) {
  char text[32];
  std::snprintf(text, sizeof text, "%.4g fF", farads * 1e15);
  return text;
}

}  // namespace

double pi_crossing(const TheveninDriver &driver, const PiModel &pi) {
  if (pi.lumped || !(pi.r > 0) || !(pi.c2 > 0))
    return driver.start + ramp_crossing(driver.ramp, driver.rd * (pi.c1 + pi.c2), 0.5);

  // pin (C1) and far (C2) behind R, driven through Rd
  RcNetwork net;
  net.name = "pi model";
  net.nodes = {"pin", "far"};
  net.driver = 0;
  net.sinks.push_back(1);
  net.resistors.push_back({0, 1, pi.r});
  if (pi.c1 > 0)
    net.capacitors.push_back({0, pi.c1});
  net.capacitors.push_back({1, pi.c2});

  Source source;
  source.kind = Source::Kind::thevenin;
  source.v1 = 1;
  source.ramp = driver.ramp;
  source.ohms = driver.rd;
  TransientOptions options;
  options.thresholds = {0.5};
  return driver.start + simulate(net, source, options).crossings[0][0];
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
      return driver.delay - pi_crossing(driver, pi);
    };
    try {
      BrentRoot root = brent_root(difference, pi.c1, pi.c1 + pi.c2, ceff_tolerance);
      result.ceff = root.x;
      result.iterations = root.iterations;
    } catch (const std::runtime_error &error) {
      throw std::runtime_error(where + ": no Ceff on [" + femtofarads(pi.c1) + ", " + femtofarads(pi.c1 + pi.c2) +
                               "]: " + error.what());
    }
  }

  if (result.ceff > largest * (1 + 1e-9))
    throw std::runtime_error(where + ": Ceff " + femtofarads(result.ceff) + " lies above the table's largest load " +
                             femtofarads(largest));
  result.below_table = result.ceff < smallest;
  result.driver = fit_driver(edge, input_slew, result.ceff, net);
  result.pin_crossing = pi_crossing(result.driver, pi);
  return result;
}

}  // namespace pecan

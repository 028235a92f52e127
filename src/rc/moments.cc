// Two passes over the tree rooted at the driver pin. Going up from the leaves,
// each node gets the admittance moments of everything at and below it, carried
// through each resistor by Y' = Y / (1 + R·Y). Going down, each node's transfer
// function is its parent's times 1 / (1 + R·Y) of its own subtree, and its
// Elmore delay its parent's plus R times its downstream capacitance.
#include "rc/moments.h"

#include <algorithm>
#include <cmath>
#include <sstream>
#include <stdexcept>
#include <utility>

#include "rc/transient.h"

namespace pecan {

namespace {

std::string number(double value) {
  std::ostringstream text;
  text << value;
  return text.str();
}

[[noreturn]] void refuse(const RcNetwork &net, const std::string &what) {
  throw std::invalid_argument("net " + (net.name.empty() ? std::string("(unnamed)") : net.name) + ": " + what);
}

using Series = std::array<double, 3>;   // coefficients of s, s², s³

// admittance Y seen through a series resistor
Series through(const Series &y, double ohms) {
  return {y[0], y[1] - ohms * y[0] * y[0], y[2] - 2 * ohms * y[0] * y[1] + ohms * ohms * y[0] * y[0] * y[0]};
}

// 1 / (1 + R·Y) to the third order
Series divider(const Series &y, double ohms) {
  double u1 = ohms * y[0], u2 = ohms * y[1], u3 = ohms * y[2];
  return {-u1, u1 * u1 - u2, 2 * u1 * u2 - u3 - u1 * u1 * u1};
}

// (1 + a) times (1 + b), both without their constant term
Series product(const Series &a, const Series &b) {
  return {a[0] + b[0], a[1] + a[0] * b[0] + b[1], a[2] + a[1] * b[0] + a[0] * b[1] + b[2]};
}

}  // namespace

NetMoments net_moments(const RcNetwork &net) {
  std::size_t count = net.nodes.size();
  if (count == 0 || net.driver >= count)
    refuse(net, "no driver node");
  for (const Resistor &resistor : net.resistors) {
    if (resistor.a >= count || resistor.b >= count)
      refuse(net, "a resistor is on a node outside the net");
    if (!std::isfinite(resistor.ohms) || !(resistor.ohms > 0))
      refuse(net, "resistor from " + net.nodes[resistor.a] + " to " + net.nodes[resistor.b] + " has " +
                      number(resistor.ohms) + " ohms");
  }
  std::vector<double> capacitance(count, 0);
  for (const GroundCapacitor &capacitor : net.capacitors) {
    if (capacitor.node >= count)
      refuse(net, "a capacitor is on a node outside the net");
    if (!std::isfinite(capacitor.farads) || capacitor.farads < 0)
      refuse(net, "capacitor at " + net.nodes[capacitor.node] + " has " + number(capacitor.farads) + " F");
    capacitance[capacitor.node] += capacitor.farads;
  }

  // tree order from the driver
  std::vector<std::vector<std::size_t>> touching(count);
  for (std::size_t k = 0; k < net.resistors.size(); ++k) {
    touching[net.resistors[k].a].push_back(k);
    touching[net.resistors[k].b].push_back(k);
  }
  NetMoments moments;
  moments.parent.assign(count, count);
  std::vector<double> ohms(count, 0);
  std::vector<std::size_t> order = {net.driver}, via(count, net.resistors.size());
  moments.parent[net.driver] = net.driver;
  for (std::size_t i = 0; i < order.size(); ++i) {
    std::size_t node = order[i];
    for (std::size_t k : touching[node]) {
      if (k == via[node])
        continue;
      const Resistor &resistor = net.resistors[k];
      std::size_t next = resistor.a == node ? resistor.b : resistor.a;
      if (moments.parent[next] != count)
        refuse(net, "resistor loop closed between " + net.nodes[node] + " and " + net.nodes[next]);
      moments.parent[next] = node;
      via[next] = k;
      ohms[next] = resistor.ohms;
      order.push_back(next);
    }
  }
  if (order.size() != count)
    for (std::size_t k = 0; k < count; ++k)
      if (moments.parent[k] == count)
        refuse(net, "no resistor reaches node " + net.nodes[k] + " from the driver " + net.nodes[net.driver]);

  // up from the leaves
  std::vector<Series> below(count, Series{0, 0, 0});
  for (std::size_t k = 0; k < count; ++k)
    below[k][0] = capacitance[k];
  for (std::size_t i = order.size(); i-- > 1;) {
    std::size_t node = order[i];
    Series seen = through(below[node], ohms[node]);
    for (int j = 0; j < 3; ++j)
      below[moments.parent[node]][j] += seen[j];
  }
  moments.y1 = below[net.driver][0];
  moments.y2 = below[net.driver][1];
  moments.y3 = below[net.driver][2];

  // down from the driver
  moments.downstream.assign(count, 0);
  moments.elmore.assign(count, 0);
  moments.transfer.assign(count, Series{0, 0, 0});
  for (std::size_t k = 0; k < count; ++k)
    moments.downstream[k] = below[k][0];
  for (std::size_t i = 1; i < order.size(); ++i) {
    std::size_t node = order[i], parent = moments.parent[node];
    moments.elmore[node] = moments.elmore[parent] + ohms[node] * moments.downstream[node];
    moments.transfer[node] = product(moments.transfer[parent], divider(below[node], ohms[node]));
  }
  return moments;
}

TwoPole two_pole(const std::array<double, 3> &moments) {
  double m1 = moments[0], m2 = moments[1], m3 = moments[2];
  TwoPole fit;
  fit.elmore = -m1;
  auto fall_back = [&](const std::string &reason) {
    fit.fallback = true;
    fit.reason = reason;
    fit.a1 = 0;
    fit.b1 = fit.elmore;
    fit.b2 = 0;
    fit.p1 = fit.elmore > 0 ? -1 / fit.elmore : 0;
    fit.p2 = 0;
    fit.k1 = -1;
    fit.k2 = 0;
    return fit;
  };

  // m2 = m1² makes b1 0/0: the node's response is exactly one pole, and
  // rounding leaves a denominator of a few units in the last place
  double denominator = m2 - m1 * m1;
  if (!(std::fabs(denominator) > 1e-12 * m1 * m1))
    return fall_back("a coefficient is not finite (m2 = m1², one pole)");
  fit.b1 = (m1 * m2 - m3) / denominator;
  fit.b2 = -m2 - fit.b1 * m1;
  fit.a1 = m1 + fit.b1;
  if (!std::isfinite(fit.b1) || !std::isfinite(fit.b2) || !std::isfinite(fit.a1))
    return fall_back("a coefficient is not finite");

  double discriminant = fit.b1 * fit.b1 - 4 * fit.b2;
  if (!(discriminant > 0))
    return fall_back(discriminant < 0 ? "complex poles" : "a double pole");
  if (!(fit.b2 > 0 && fit.b1 > 0))
    return fall_back("a pole that is not negative");
  double root = std::sqrt(discriminant);
  fit.p1 = (-fit.b1 + root) / (2 * fit.b2);
  fit.p2 = (-fit.b1 - root) / (2 * fit.b2);
  fit.k1 = (1 + fit.a1 * fit.p1) / (fit.p1 * fit.b2 * (fit.p1 - fit.p2));
  fit.k2 = (1 + fit.a1 * fit.p2) / (fit.p2 * fit.b2 * (fit.p2 - fit.p1));
  return fit;
}

double two_pole_response(const TwoPole &fit, double time) {
  if (time < 0)
    return 0;
  if (fit.fallback && !(fit.elmore > 0))
    return 1;
  return 1 + fit.k1 * std::exp(fit.p1 * time) + fit.k2 * std::exp(fit.p2 * time);
}

double two_pole_crossing(const TwoPole &fit, double fraction) {
  if (!(fraction > 0 && fraction < 1))
    throw std::invalid_argument("crossing at " + number(fraction) + " is not inside the swing");
  if (fit.fallback && !(fit.elmore > 0))
    return 0;

  // scan for the first sample past the fraction, then bisect
  double slowest = -1 / std::max(fit.p1, fit.p2 == 0 ? fit.p1 : fit.p2);
  double step = slowest / 200, low = 0, high = 0;
  for (int k = 1; k <= 20000; ++k) {
    high = k * step;
    if (two_pole_response(fit, high) >= fraction)
      break;
    low = high;
    if (k == 20000)
      throw std::runtime_error("the two-pole response never reaches " + number(fraction));
  }
  for (int i = 0; i < 100; ++i) {
    double middle = (low + high) / 2;
    (two_pole_response(fit, middle) < fraction ? low : high) = middle;
  }
  return (low + high) / 2;
}

PiModel pi_model(const NetMoments &moments) {
  PiModel pi;
  if (!(moments.y2 < 0) || !(moments.y3 > 0))
    throw std::invalid_argument("no pi model for admittance moments y2 = " + number(moments.y2) +
                                ", y3 = " + number(moments.y3));
  pi.c2 = moments.y2 * moments.y2 / moments.y3;
  pi.c1 = moments.y1 - pi.c2;
  pi.r = -moments.y3 * moments.y3 / (moments.y2 * moments.y2 * moments.y2);
  return pi;
}

PiModel pi_model(const RcNetwork &net, double driver_slew) {
  if (!std::isfinite(driver_slew) || driver_slew < 0)
    refuse(net, "driver slew " + number(driver_slew) + " s");
  NetMoments moments = net_moments(net);
  double rc = time_scale(net, 0);
  if (rc < 0.01 * driver_slew) {
    PiModel pi;
    pi.c1 = moments.y1;
    pi.lumped = true;
    pi.rc = rc;
    return pi;
  }
  PiModel pi = pi_model(moments);
  pi.rc = rc;
  return pi;
}

void add_pin_capacitance(RcNetwork &net, const std::string &node, double farads) {
  std::size_t index = net.find(node);
  if (index == net.nodes.size())
    refuse(net, "no node " + node + " for a receiver pin");
  if (!std::isfinite(farads) || !(farads > 0))
    refuse(net, "pin capacitance " + number(farads) + " F at " + node);
  net.capacitors.push_back({index, farads});
}

}  // namespace pecan

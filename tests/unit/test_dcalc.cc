#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <iostream>
#include <functional>

#include "dcalc/ceff.h"
#include "rc/transient.h"
#include "support.h"

namespace {

using pecan::ArcEdge;
using pecan::PiModel;
using pecan::Table;
using pecan::test_support::expect_error;

// a table whose rows do not depend on the input slew
Table flat(const std::vector<double> &loads, const std::function<double(double)> &value) {
  Table table;
  table.index_1 = {10e-12, 500e-12};
  table.index_2 = loads;
  for (int row = 0; row < 2; ++row)
    for (double load : loads)
      table.values.push_back(value(load));
  return table;
}

// A ramp of length T into R·C, re-derived here: v = (t - τ(1 - e^(-t/τ)))/T
// during the ramp and 1 - (τ/T)(e^(T/τ) - 1)e^(-t/τ) after it.
double ramp_into_rc(double ramp, double tau, double t) {
  if (t <= 0)
    return 0;
  if (t <= ramp)
    return (t - tau * (1 - std::exp(-t / tau))) / ramp;
  return 1 - tau / ramp * (std::exp(ramp / tau) - 1) * std::exp(-t / tau);
}

double first_crossing(const std::function<double(double)> &wave, double share, double high) {
  double low = 0;
  for (int i = 0; i < 200; ++i) {
    double middle = (low + high) / 2;
    (wave(middle) < share ? low : high) = middle;
  }
  return (low + high) / 2;
}

// The tables of an ideal driver: a 20 ps ramp starting 5 ps after the input's
// 50% crossing, behind 2.87 kOhm.
ArcEdge thevenin_tables(double rd = 2.87e3, double ramp = 20e-12, double start = 5e-12, double lower = 0.2,
                        double upper = 0.8) {
  std::vector<double> loads = {1e-15, 5e-15, 20e-15, 50e-15, 100e-15, 150e-15, 200e-15, 300e-15};
  auto wave = [=](double load) { return [=](double t) { return ramp_into_rc(ramp, rd * load, t); }; };
  ArcEdge edge;
  edge.name = "ideal A->Y rise";
  edge.delay = flat(loads, [&](double load) { return start + first_crossing(wave(load), 0.5, 1e-8); });
  edge.slew = flat(loads, [&](double load) {
    return first_crossing(wave(load), upper, 1e-8) - first_crossing(wave(load), lower, 1e-8);
  });
  edge.lower = lower;
  edge.upper = upper;
  return edge;
}

// slew slopes of 2.0 ps/fF below 100 fF and 2.6 ps/fF above it, with Ceff
// on the pi of 44.5 fF, 1 kOhm and 80 fF just past the breakpoint, where Rd
// blends the two slopes
ArcEdge breakpoint_tables() {
  std::vector<double> loads = {10e-15, 50e-15, 100e-15, 150e-15, 200e-15, 300e-15};
  ArcEdge edge;
  edge.name = "bend A->Y fall";
  edge.slew = flat(loads, [](double c) { return c <= 100e-15 ? 70e-12 + 2.0e3 * c : 270e-12 + 2.6e3 * (c - 100e-15); });
  edge.delay = flat(loads, [](double c) { return c <= 100e-15 ? 10e-12 + 1.0e3 * c : 110e-12 + 1.3e3 * (c - 100e-15); });
  return edge;
}

// driver
TEST(TheveninDriver, RampIntoAKnownRcComesBack) {
  ArcEdge edge = thevenin_tables();
  pecan::TheveninDriver driver = pecan::fit_driver(edge, 100e-12, 110e-15, "line_long");
  EXPECT_NEAR(driver.rd, 2.87e3, 0.01 * 2.87e3);
  EXPECT_FALSE(driver.extrapolated);

  // The fitted ramp reproduces the table at its own load. A 20 ps ramp moves
  // the slew into 316 ps of R·C by well under 0.1 ps, so its length is not
  // asked for here.
  double tau = driver.rd * driver.load;
  EXPECT_NEAR(driver.start + pecan::ramp_crossing(driver.ramp, tau, 0.5), driver.delay, 1e-15);
  EXPECT_NEAR(pecan::ramp_crossing(driver.ramp, tau, 0.8) - pecan::ramp_crossing(driver.ramp, tau, 0.2),
              std::max(driver.slew, pecan::ramp_crossing(0, tau, 0.8) - pecan::ramp_crossing(0, tau, 0.2)), 1e-15);

  // Where the ramp is as long as R·C the slope also carries the ramp's share
  // of the slew, and Rd comes out low: 464 ohm for 500 ohm behind a 40 ps
  // ramp at 100 fF. The fit still reproduces the table at its own load.
  ArcEdge fast = thevenin_tables(500, 40e-12);
  pecan::TheveninDriver short_line = pecan::fit_driver(fast, 100e-12, 100e-15, "line_short");
  EXPECT_NEAR(short_line.rd, 464, 2);
  double short_tau = short_line.rd * short_line.load;
  EXPECT_NEAR(short_line.start + pecan::ramp_crossing(short_line.ramp, short_tau, 0.5), short_line.delay, 1e-15);
}

// A falling output with slew thresholds of 70% and 10% of the supply runs
// from 30% to 90% of its own swing, and Rd comes back as for a rise.
TEST(TheveninDriver, FallWithUnequalThresholdsUsesItsOwnShares) {
  ArcEdge edge = thevenin_tables(2.87e3, 20e-12, 5e-12, 1 - 0.7, 1 - 0.1);
  pecan::TheveninDriver driver = pecan::fit_driver(edge, 100e-12, 110e-15, "line_long");
  EXPECT_NEAR(driver.rd, 2.87e3, 0.01 * 2.87e3);
}

TEST(TheveninDriver, RdIsContinuousAcrossALoadBreakpoint) {
  ArcEdge edge = breakpoint_tables();
  double below = pecan::drive_resistance(edge, 100e-12, 100e-15 - 1e-21);
  double above = pecan::drive_resistance(edge, 100e-12, 100e-15 + 1e-21);
  EXPECT_NEAR(below, above, 1e-3);
  // halfway between the centres 75 and 125 fF the slope is 2.3 ps/fF
  EXPECT_NEAR(below, 2.3e3 / std::log(4.0), 1e-3);
  // the interval slopes themselves between the last centres and beyond them
  EXPECT_NEAR(pecan::drive_resistance(edge, 100e-12, 60e-15), 2.0e3 / std::log(4.0), 1e-3);
  EXPECT_NEAR(pecan::drive_resistance(edge, 100e-12, 280e-15), 2.6e3 / std::log(4.0), 1e-3);
}

// Off the grid in both axes and in the last interval, on a table whose
// corners all differ. At 300 ps, halfway between the 100 and 500 ps rows, the
// slews are 40, 63, 135 and 220 ps at 1, 10, 50 and 100 fF, so the interval
// slopes are 23/9, 72/40 and 85/50 ps/fF at the centres 5.5, 30 and 75 fF.
TEST(TheveninDriver, SlewSlopeBetweenCentresByHand) {
  Table slew;
  slew.index_1 = {10e-12, 100e-12, 500e-12};
  slew.index_2 = {1e-15, 10e-15, 50e-15, 100e-15};
  slew.values = {12e-12, 30e-12, 95e-12, 170e-12, 20e-12, 41e-12, 110e-12, 190e-12, 60e-12, 85e-12, 160e-12, 250e-12};
  double first = 23.0 / 9 * 1e3, second = 1.8e3, last = 1.7e3;   // ohms, ps/fF
  // 20 fF lies 14.5/24.5 of the way from the first centre to the second
  EXPECT_NEAR(pecan::slew_slope(slew, 300e-12, 20e-15), first + 14.5 / 24.5 * (second - first), 1e-6);
  // 60 fF, in the last load interval, two thirds from 30 to 75 fF
  EXPECT_NEAR(pecan::slew_slope(slew, 300e-12, 60e-15), second + 30.0 / 45 * (last - second), 1e-6);
  // past the last centre the last slope holds, and before the first the first
  EXPECT_NEAR(pecan::slew_slope(slew, 300e-12, 80e-15), last, 1e-6);
  EXPECT_NEAR(pecan::slew_slope(slew, 300e-12, 2e-15), first, 1e-6);
  // on the first row the slopes are 18/9, 65/40 and 75/50
  EXPECT_NEAR(pecan::slew_slope(slew, 10e-12, 80e-15), 1.5e3, 1e-6);
}

TEST(TheveninDriver, SlewBelowTheStepResponseStopsNamingArcPointAndNet) {
  // a slope of 2.6 ps/fF sets Rd·C·ln 4 to 26 ps at 10 fF, above the table's 16 ps
  ArcEdge edge = breakpoint_tables();
  edge.slew = flat(edge.slew.index_2, [](double c) { return 2.6e3 * c - 10e-12; });
  expect_error([&] { pecan::fit_driver(edge, 100e-12, 10e-15, "branch_far"); },
               {"bend A->Y fall", "load 10 fF", "branch_far", "step response"});
}

// The closed-form crossing into the pi model against the transient solver
// driving the same pi through the same ramp and resistance.
TEST(EffectiveCapacitance, PiCrossingMatchesTheSolver) {
  pecan::TheveninDriver driver;
  driver.rd = 2.87e3;
  driver.ramp = 20e-12;
  driver.start = 5e-12;
  PiModel pi;
  pi.c1 = 19.1e-15;
  pi.r = 305;
  pi.c2 = 95.7e-15;
  pecan::RcNetwork net;
  net.name = "pi";
  net.nodes = {"pin", "far"};
  net.sinks.push_back(1);
  net.resistors.push_back({0, 1, pi.r});
  net.capacitors = {{0, pi.c1}, {1, pi.c2}};
  pecan::Source source;
  source.kind = pecan::Source::Kind::thevenin;
  source.v1 = 1;
  source.start = driver.start;
  source.ramp = driver.ramp;
  source.ohms = driver.rd;
  for (double threshold : {0.5, 0.3}) {
    pecan::TransientOptions options;
    options.thresholds = {threshold};
    double solver = pecan::simulate(net, source, options).crossings[0][0];
    EXPECT_NEAR(pecan::pi_crossing(driver, pi, threshold), solver, 1e-3 * solver) << threshold;
  }
}

// Brent
TEST(Brent, RootOfAParabolaAndABadBracket) {
  auto root = pecan::brent_root([](double x) { return x * x - 2; }, 0, 2, 1e-12);
  EXPECT_NEAR(root.x, std::sqrt(2.0), 1e-12);
  EXPECT_LT(root.iterations, 20);
  auto reversed = pecan::brent_root([](double x) { return 2 - x * x; }, 2, 0, 1e-12);
  EXPECT_NEAR(reversed.x, std::sqrt(2.0), 1e-12);
  expect_error([] { pecan::brent_root([](double x) { return x * x + 1; }, -1, 1, 1e-9); }, {"do not differ"});
}

// effective capacitance
TEST(EffectiveCapacitance, LineLongPinCrossingMatchesThePi) {
  PiModel pi;
  pi.c1 = 19.1e-15;
  pi.r = 305;
  pi.c2 = 95.7e-15;
  auto result = pecan::effective_capacitance(thevenin_tables(), 100e-12, pi, "line_long");
  std::cout << "line_long Ceff " << result.ceff * 1e15 << " fF after " << result.iterations << " steps\n";
  EXPECT_NEAR(result.pin_crossing, result.driver.delay, 0.5e-12);
  EXPECT_GT(result.ceff, pi.c1);
  EXPECT_LT(result.ceff, pi.c1 + pi.c2);
  EXPECT_FALSE(result.below_table);
}

// The same rule worked out independently: Rd from the slopes written out by
// hand, the ramp fitted on the closed form above, and the pi model integrated
// with fixed 0.01 ps Runge-Kutta steps.
double independent_ceff(const PiModel &pi) {
  auto slew = [](double c) { return c <= 100e-15 ? 70e-12 + 2.0e3 * c : 270e-12 + 2.6e3 * (c - 100e-15); };
  auto delay = [](double c) { return c <= 100e-15 ? 10e-12 + 1.0e3 * c : 110e-12 + 1.3e3 * (c - 100e-15); };
  // interval slopes 2.0 ps/fF up to 100 fF and 2.6 after, centres at 75 and 125 fF
  auto slope = [](double c) {
    if (c <= 75e-15)
      return 2.0e3;
    if (c >= 125e-15)
      return 2.6e3;
    return 2.0e3 + 0.6e3 * (c - 75e-15) / 50e-15;
  };
  auto pin_difference = [&](double c) {
    double rd = slope(c) / std::log(4.0), tau = rd * c;
    auto window = [&](double ramp) {
      auto wave = [&](double t) { return ramp_into_rc(ramp, tau, t); };
      return first_crossing(wave, 0.8, 1e-8) - first_crossing(wave, 0.2, 1e-8);
    };
    double low = 1e-15, high = 2e-9;
    for (int i = 0; i < 80; ++i) {
      double middle = (low + high) / 2;
      (window(middle) < slew(c) ? low : high) = middle;
    }
    double ramp = (low + high) / 2;
    double start = delay(c) - first_crossing([&](double t) { return ramp_into_rc(ramp, tau, t); }, 0.5, 1e-8);

    // pi model through Rd
    double h = 0.01e-12, v1 = 0, v2 = 0, t = 0;
    auto source = [&](double time) { return std::clamp(time / ramp, 0.0, 1.0); };
    auto d1 = [&](double time, double a, double b) { return ((source(time) - a) / rd - (a - b) / pi.r) / pi.c1; };
    auto d2 = [&](double a, double b) { return (a - b) / (pi.r * pi.c2); };
    while (v1 < 0.5) {
      double k1 = d1(t, v1, v2), l1 = d2(v1, v2);
      double k2 = d1(t + h / 2, v1 + h / 2 * k1, v2 + h / 2 * l1), l2 = d2(v1 + h / 2 * k1, v2 + h / 2 * l1);
      double k3 = d1(t + h / 2, v1 + h / 2 * k2, v2 + h / 2 * l2), l3 = d2(v1 + h / 2 * k2, v2 + h / 2 * l2);
      double k4 = d1(t + h, v1 + h * k3, v2 + h * l3), l4 = d2(v1 + h * k3, v2 + h * l3);
      double before = v1;
      v1 += h / 6 * (k1 + 2 * k2 + 2 * k3 + k4);
      v2 += h / 6 * (l1 + 2 * l2 + 2 * l3 + l4);
      t += h;
      if (v1 >= 0.5)
        t -= h * (v1 - 0.5) / (v1 - before);
    }
    return delay(c) - (start + t);
  };
  double low = pi.c1, high = pi.c1 + pi.c2;
  for (int i = 0; i < 30; ++i) {
    double middle = (low + high) / 2;
    (pin_difference(middle) < 0 ? low : high) = middle;
  }
  return (low + high) / 2;
}

TEST(EffectiveCapacitance, OnALoadBreakpointItMatchesAnIndependentRun) {
  PiModel pi;
  pi.c1 = 44.5e-15;
  pi.r = 1e3;
  pi.c2 = 80e-15;
  auto result = pecan::effective_capacitance(breakpoint_tables(), 100e-12, pi, "bend");
  double independent = independent_ceff(pi);
  std::cout << "Ceff on the breakpoint " << result.ceff * 1e15 << " fF after " << result.iterations
            << " steps, independent run " << independent * 1e15 << " fF\n";
  EXPECT_NEAR(result.ceff, independent, 0.1e-15);
  EXPECT_GT(result.ceff, 75e-15);
  EXPECT_LT(result.ceff, 125e-15);
  EXPECT_NEAR(result.pin_crossing, result.driver.delay, 0.5e-12);
}

TEST(EffectiveCapacitance, LumpedNetIsItsTotal) {
  PiModel pi;
  pi.c1 = 12e-15;
  pi.lumped = true;
  auto result = pecan::effective_capacitance(thevenin_tables(), 100e-12, pi, "tiny");
  EXPECT_DOUBLE_EQ(result.ceff, 12e-15);
}

TEST(EffectiveCapacitance, BelowTheTableIsFlaggedAndAboveItFails) {
  ArcEdge edge = breakpoint_tables();
  PiModel small;
  small.c1 = 2e-15;
  small.r = 500;
  small.c2 = 5e-15;
  auto result = pecan::effective_capacitance(edge, 100e-12, small, "stub");
  EXPECT_TRUE(result.below_table);
  EXPECT_LT(result.ceff, 10e-15);

  PiModel large;
  large.c1 = 250e-15;
  large.r = 300;
  large.c2 = 200e-15;
  expect_error([&] { pecan::effective_capacitance(thevenin_tables(), 100e-12, large, "trunk"); },
               {"ideal A->Y rise", "trunk", "above the table's largest load"});
}

}  // namespace

#include <gtest/gtest.h>

#include <Eigen/Dense>

#include <algorithm>
#include <array>

#include <chrono>
#include <cmath>
#include <functional>
#include <iostream>
#include <map>
#include <stdexcept>

#include "rc/transient.h"
#include "support.h"

namespace {

using pecan::RcNetwork;
using pecan::Source;
using pecan::test_support::expect_error;

RcNetwork single_rc(double ohms, double farads) {
  RcNetwork net;
  net.name = "single";
  net.nodes = {"drv", "out"};
  net.driver = 0;
  net.sinks = {1};
  net.resistors = {{0, 1, ohms}};
  net.capacitors = {{1, farads}};
  return net;
}

RcNetwork ladder(double r1, double c1, double r2, double c2) {
  RcNetwork net;
  net.name = "ladder";
  net.nodes = {"drv", "mid", "far"};
  net.driver = 0;
  net.sinks = {2};
  net.resistors = {{0, 1, r1}, {1, 2, r2}};
  net.capacitors = {{1, c1}, {2, c2}};
  return net;
}

// a uniform line of segments, driver at node 0
RcNetwork line(int segments, double ohms, double farads) {
  RcNetwork net;
  net.name = "line";
  net.nodes = {"drv"};
  for (int k = 1; k <= segments; ++k) {
    net.nodes.push_back("n" + std::to_string(k));
    net.resistors.push_back({std::size_t(k - 1), std::size_t(k), ohms});
    net.capacitors.push_back({std::size_t(k), farads});
  }
  net.sinks = {std::size_t(segments)};
  return net;
}

Source edge(Source::Kind kind, double ramp, double start = 0) {
  Source source;
  source.kind = kind;
  source.v0 = 0;
  source.v1 = 1.2;
  source.start = start;
  source.ramp = ramp;
  return source;
}

// time in [0, high] at which a rising share reaches fraction
double bisect(const std::function<double(double)> &share, double fraction, double high) {
  double low = 0;
  for (int i = 0; i < 200; ++i) {
    double middle = (low + high) / 2;
    (share(middle) < fraction ? low : high) = middle;
  }
  return (low + high) / 2;
}

void expect_close(double solver, double exact, double delay, double share = 1e-3) {
  EXPECT_NEAR(solver, exact, share * delay) << "solver " << solver << " s, exact " << exact << " s";
}

void expect_refusal(const RcNetwork &net, const Source &source, const std::string &fragment) {
  try {
    pecan::simulate(net, source);
    ADD_FAILURE() << "no exception for " << fragment;
  } catch (const std::invalid_argument &error) {
    std::string message = error.what();
    EXPECT_NE(message.find(net.name), std::string::npos) << message;
    EXPECT_NE(message.find(fragment), std::string::npos) << message;
  }
}

// closed forms
TEST(Transient, SingleRcStepCrossesAtLogarithms) {
  double rc = 1e3 * 100e-15, start = 50e-12;
  auto result = pecan::simulate(single_rc(1e3, 100e-15), edge(Source::Kind::step, 0, start));
  const std::vector<double> &out = result.crossings[1];
  expect_close(out[0], start + rc * std::log(1 / 0.8), rc * std::log(1 / 0.8));
  expect_close(out[1], start + rc * std::log(2.0), rc * std::log(2.0));
  expect_close(out[2], start + rc * std::log(5.0), rc * std::log(5.0));
  for (double time : result.crossings[0])
    EXPECT_DOUBLE_EQ(time, start);
}

TEST(Transient, SingleRcRampMatchesClosedFormDuringAndAfterTheRamp) {
  double rc = 100e-12;
  for (double ramp : {200e-12, 50e-12}) {
    auto share = [&](double t) {
      if (t < ramp)
        return (t - rc * (1 - std::exp(-t / rc))) / ramp;
      return 1 - rc / ramp * (1 - std::exp(-ramp / rc)) * std::exp(-(t - ramp) / rc);
    };
    double exact = bisect(share, 0.5, 20 * (ramp + rc));
    auto result = pecan::simulate(single_rc(1e3, 100e-15), edge(Source::Kind::ramp, ramp));
    expect_close(result.crossings[1][1], exact, exact - ramp / 2);
  }
}

TEST(Transient, TheveninSourceEqualsTheSingleRcWithBothResistances) {
  double ohms = 1e3, farads = 100e-15;
  Source thevenin = edge(Source::Kind::thevenin, 0);
  thevenin.ohms = ohms;
  auto result = pecan::simulate(single_rc(ohms, farads), thevenin);
  auto doubled = pecan::simulate(single_rc(2 * ohms, farads), edge(Source::Kind::step, 0));
  double rc = 2 * ohms * farads;
  expect_close(result.crossings[1][1], rc * std::log(2.0), rc * std::log(2.0));
  for (std::size_t j = 0; j < 3; ++j)
    expect_close(result.crossings[1][j], doubled.crossings[1][j], doubled.crossings[1][2]);

  // The driver pin has no capacitance and jumps halfway at once. The first sample
  // after the start shows the jump, so its 20% crossing is read within one step.
  EXPECT_LE(result.crossings[0][0], result.base_step);
  EXPECT_NEAR(result.crossings[0][2], rc * std::log(5.0 / 2), 1e-3 * rc);
}

TEST(Transient, LadderStepMatchesTwoExponentials) {
  double r1 = 500, c1 = 40e-15, r2 = 1500, c2 = 120e-15;
  double g1 = 1 / r1, g2 = 1 / r2;
  double trace = (g1 + g2) / c1 + g2 / c2, determinant = g1 * g2 / (c1 * c2);
  double root = std::sqrt(trace * trace - 4 * determinant);
  double slow = (trace - root) / 2, fast = (trace + root) / 2;
  auto far = [&](double t) { return 1 - (fast * std::exp(-slow * t) - slow * std::exp(-fast * t)) / (fast - slow); };

  double exact = bisect(far, 0.5, 20 / slow);
  auto result = pecan::simulate(ladder(r1, c1, r2, c2), edge(Source::Kind::step, 0));
  expect_close(result.crossings[2][1], exact, exact);
  EXPECT_LE(result.half_step_error, 1e-3);
}

// Exact response of a net with a forced driver and a capacitor at every other
// node, from the eigenmodes of C^-1/2 G C^-1/2. The error e = u - v obeys
// e' = u'·1 - C^-1 G e, and a ramp of length T gives each mode
// q = a (1 - exp(-λt)) / (λT) during the ramp and a decay after it.
class Modes {
 public:
  Modes(const RcNetwork &net, double ramp) : net_(net), ramp_(ramp) {
    std::size_t count = net.nodes.size();
    for (std::size_t k = 0; k < count; ++k)
      if (k != net.driver)
        index_[k] = unknowns_++;
    Eigen::MatrixXd conductance = Eigen::MatrixXd::Zero(unknowns_, unknowns_);
    Eigen::VectorXd capacitance = Eigen::VectorXd::Zero(unknowns_);
    for (const auto &resistor : net.resistors) {
      double g = 1 / resistor.ohms;
      bool a = resistor.a != net.driver, b = resistor.b != net.driver;
      if (a)
        conductance(index_[resistor.a], index_[resistor.a]) += g;
      if (b)
        conductance(index_[resistor.b], index_[resistor.b]) += g;
      if (a && b) {
        conductance(index_[resistor.a], index_[resistor.b]) -= g;
        conductance(index_[resistor.b], index_[resistor.a]) -= g;
      }
    }
    for (const auto &capacitor : net.capacitors)
      if (capacitor.node != net.driver)
        capacitance[index_[capacitor.node]] += capacitor.farads;
    root_ = capacitance.cwiseSqrt();
    Eigen::MatrixXd scaled = root_.cwiseInverse().asDiagonal() * conductance * root_.cwiseInverse().asDiagonal();
    modes_.compute(scaled);
    weights_ = modes_.eigenvectors().transpose() * root_;
  }

  double share(std::size_t node, double t) const {
    double input = ramp_ > 0 ? std::clamp(t / ramp_, 0.0, 1.0) : 1.0;
    if (node == net_.driver)
      return input;
    Eigen::ArrayXd lambda = modes_.eigenvalues().array();
    Eigen::ArrayXd q;
    if (ramp_ == 0)
      q = weights_.array() * (-lambda * t).exp();
    else if (t <= ramp_)
      q = weights_.array() * (1 - (-lambda * t).exp()) / (lambda * ramp_);
    else
      q = weights_.array() * (1 - (-lambda * ramp_).exp()) / (lambda * ramp_) * (-lambda * (t - ramp_)).exp();
    long i = index_.at(node);
    return input - modes_.eigenvectors().row(i).dot(q.matrix()) / root_[i];
  }

  double slowest() const { return 1 / modes_.eigenvalues().minCoeff(); }

  double crossing(std::size_t node, double fraction, double high) const {
    return bisect([&](double t) { return share(node, t); }, fraction, high);
  }

 private:
  const RcNetwork &net_;
  double ramp_;
  std::map<std::size_t, long> index_;
  long unknowns_ = 0;
  Eigen::VectorXd root_, weights_;
  Eigen::SelfAdjointEigenSolver<Eigen::MatrixXd> modes_;
};

// the kit template's seven input transitions, 20 to 80%, as full ramps
std::vector<double> template_ramps() {
  std::vector<double> ramps;
  for (double transition : {18.6e-12, 96.6e-12, 174e-12, 329.4e-12, 640.8e-12, 1263e-12, 2507.4e-12})
    ramps.push_back(transition / 0.6);
  return ramps;
}

// A 10 um stub with its sink beside a 2 mm branch of Metal2 that ends at no
// sink, in segments with half of each segment's capacitance at either end.
RcNetwork stub_beside_branch() {
  RcNetwork net;
  net.name = "stub_beside_branch";
  net.nodes = {"drv"};
  auto segments = [&](int count, double ohms, double farads) {
    std::size_t from = 0;
    for (int k = 0; k < count; ++k) {
      std::size_t to = net.nodes.size();
      net.nodes.push_back("n" + std::to_string(to));
      net.resistors.push_back({from, to, ohms});
      net.capacitors.push_back({from, farads / 2});
      net.capacitors.push_back({to, farads / 2});
      from = to;
    }
    return from;
  };
  std::size_t sink = segments(2, 0.515 * 5, 0.0930e-15 * 5);
  net.capacitors.push_back({sink, 2e-15});
  net.sinks = {sink};
  segments(40, 0.515 * 50, 0.0930e-15 * 50);
  return net;
}

// every node but the driver at 20, 50 and 80%, within 0.1% of the larger of
// the sinks' largest delay and the node's own
void expect_modes(const RcNetwork &net, double ramp, const std::string &label, double share = 1e-3) {
  Modes exact(net, ramp);
  auto result = pecan::simulate(net, ramp > 0 ? edge(Source::Kind::ramp, ramp) : edge(Source::Kind::step, 0));
  EXPECT_LE(result.half_step_error, 1e-3) << label;
  const std::vector<double> thresholds = pecan::TransientOptions().thresholds;
  std::vector<std::vector<double>> reference(net.nodes.size());
  for (std::size_t k = 0; k < net.nodes.size(); ++k)
    for (double fraction : thresholds)
      reference[k].push_back(exact.crossing(k, fraction, ramp + 20 * exact.slowest()));
  for (std::size_t j = 0; j < thresholds.size(); ++j) {
    double sinks = 0;
    for (std::size_t sink : net.sinks)
      sinks = std::max(sinks, reference[sink][j] - thresholds[j] * ramp);
    for (std::size_t k = 0; k < net.nodes.size(); ++k) {
      if (k == net.driver)
        continue;
      double scale = std::max(sinks, reference[k][j] - thresholds[j] * ramp);
      EXPECT_NEAR(result.crossings[k][j], reference[k][j], share * scale)
          << label << " node " << net.nodes[k] << " at " << thresholds[j];
    }
  }
}

// step rule
TEST(Transient, BaseStepIsAMillionthOfTheRunAndDividesTheRamp) {
  RcNetwork net = ladder(500, 40e-15, 1500, 120e-15);
  double rc = pecan::time_scale(net, 0);
  EXPECT_NEAR(rc, 2000 * 160e-15, 1e-20);

  auto step = pecan::simulate(net, edge(Source::Kind::step, 1e-9));   // a step ignores its ramp
  EXPECT_DOUBLE_EQ(step.base_step, std::log(1e3) * rc * 1e-6);
  EXPECT_DOUBLE_EQ(pecan::run_length(net, edge(Source::Kind::step, 1e-9), 1e-3), std::log(1e3) * rc);

  double ramp = 100e-12;
  auto ramped = pecan::simulate(net, edge(Source::Kind::ramp, ramp));
  double length = ramp + std::log(1e3) * rc;
  EXPECT_LE(ramped.base_step, length * 1e-6);
  EXPECT_GT(ramped.base_step, length * 1e-6 * (1 - 1e-3));
  double ticks = ramp / ramped.base_step;
  EXPECT_NEAR(ticks, std::round(ticks), 1e-6);
}

TEST(Transient, EachStepSizeIsFactoredOnce) {
  for (const Source &source : {edge(Source::Kind::ramp, 2507.4e-12 / 0.6), edge(Source::Kind::step, 0)}) {
    auto result = pecan::simulate(line(100, 10, 2e-15), source);
    // one matrix per trapezoidal level, the backward-Euler base step sharing
    // level 1's, and the replay adding only its half of the base step
    EXPECT_GE(result.factorisations, 2);
    EXPECT_LE(result.factorisations + result.replay_factorisations, result.top_level + 2);
  }
}

// A heavy node close to the driver beside a light far sink: the time scale is a
// thousand times the delay, and the step must still follow each node.
TEST(Transient, LopsidedStepMatchesBothSingleRcs) {
  RcNetwork net;
  net.name = "lopsided";
  net.nodes = {"drv", "heavy", "light"};
  net.sinks = {1, 2};
  net.resistors = {{0, 1, 1.0}, {0, 2, 1e3}};
  net.capacitors = {{1, 1e-12}, {2, 1e-15}};
  auto result = pecan::simulate(net, edge(Source::Kind::step, 0));
  EXPECT_LE(result.half_step_error, 1e-3);
  double rc = 1e-12;
  for (std::size_t node : {1, 2}) {
    expect_close(result.crossings[node][0], rc * std::log(1 / 0.8), rc * std::log(5.0));
    expect_close(result.crossings[node][1], rc * std::log(2.0), rc * std::log(5.0));
    expect_close(result.crossings[node][2], rc * std::log(5.0), rc * std::log(5.0));
  }
}

TEST(Transient, StubBesideALongBranchMatchesItsEigenmodes) {
  RcNetwork net = stub_beside_branch();
  expect_modes(net, 0, "step");
  for (double ramp : template_ramps())
    expect_modes(net, ramp, "ramp " + std::to_string(ramp * 1e12) + " ps");
}

// A node between a driver and a heavy load beside a light sink on 1 kOhm: the
// run length is a thousand times the delays, and the node moves within the
// first femtoseconds.
TEST(Transient, HeavyLoadBehindTwoSegmentsMatchesItsEigenmodes) {
  for (double middle : {0.1e-15, 1e-15, 10e-15}) {
    RcNetwork net;
    net.name = "heavy_behind_two";
    net.nodes = {"drv", "mid", "heavy", "light"};
    net.sinks = {2, 3};
    net.resistors = {{0, 1, 0.5}, {1, 2, 0.5}, {0, 3, 1e3}};
    net.capacitors = {{1, middle}, {2, 1e-12}, {3, 1e-15}};
    expect_modes(net, 0, "step, mid " + std::to_string(middle * 1e15) + " fF");
  }
}

// Crossings between steps sized for the truncation error lie on a parabola,
// not a chord; on a chord this net read 0.12% late.
TEST(Transient, CrossingsBetweenStepsFollowTheCurve) {
  RcNetwork net;
  net.name = "heavy_then_light";
  net.nodes = {"drv", "heavy", "light"};
  net.sinks = {2};
  net.resistors = {{0, 1, 0.506}, {1, 2, 1.24}};
  net.capacitors = {{1, 292e-15}, {2, 0.099e-15}};
  expect_modes(net, 0, "step", 5e-4);
}

// A fast sink beside a slow branch that ends at no sink: the run follows the
// branch, and the step grows to it.
TEST(Transient, SlowBranchWithoutASinkTakesFewSteps) {
  RcNetwork net;
  net.name = "fast_sink_slow_branch";
  net.nodes = {"drv", "sink", "branch"};
  net.sinks = {1};
  net.resistors = {{0, 1, 1.0}, {0, 2, 1e5}};
  net.capacitors = {{1, 1e-15}, {2, 1e-12}};
  auto result = pecan::simulate(net, edge(Source::Kind::step, 0));
  std::cout << "fast sink beside a slow branch: " << result.steps << " steps\n";
  EXPECT_LE(result.steps, 400);
  expect_modes(net, 0, "step");
}

// With the step control switched off the replay must still see a coarse run.
TEST(Transient, UncontrolledStepsFailTheHalfStepCheck) {
  pecan::TransientOptions options;
  options.truncation_tolerance = 0.99;
  expect_error([&] { pecan::simulate(line(100, 10, 2e-15), edge(Source::Kind::step, 0), options); },
               {"net line", "half the step"});
}

TEST(Transient, SlowRampOnAHundredSegmentLineTakesAFewHundredSteps) {
  RcNetwork net = line(100, 10, 2e-15);
  double ramp = 2507.4e-12 / 0.6;
  auto result = pecan::simulate(net, edge(Source::Kind::ramp, ramp));
  std::cout << "100-segment line under a " << ramp * 1e12 << " ps ramp: " << result.steps << " steps, "
            << result.retaken << " retaken, " << result.factorisations << " factorisations\n";
  EXPECT_LE(result.steps, 400);
  expect_modes(net, ramp, "slow ramp");
}

// the truncation error estimate and the step control
TEST(TruncationError, CubicGivesItsThirdDerivative) {
  // x = 2t³ has x''' = 12, so a step of 0.5 errs by 0.5³/12·12 = 0.125
  std::array<double, 4> times = {0, 1, 1.5, 2}, values;
  for (std::size_t k = 0; k < 4; ++k)
    values[k] = 2 * times[k] * times[k] * times[k];
  EXPECT_NEAR(pecan::trapezoidal_error(times, values), 0.125, 1e-12);
  for (double &value : values)
    value = -value;
  EXPECT_NEAR(pecan::trapezoidal_error(times, values), 0.125, 1e-12);

  // a parabola is integrated exactly
  for (std::size_t k = 0; k < 4; ++k)
    values[k] = 3 * times[k] * times[k] - times[k];
  EXPECT_NEAR(pecan::trapezoidal_error(times, values), 0, 1e-12);
}

TEST(TruncationError, StepJustUnderTheToleranceIsKeptAndJustOverIsRetaken) {
  // x = t³, whose step h errs by h³/2
  double tolerance = 1e-5;
  double limit = std::cbrt(2 * tolerance);
  auto error = [](double step) {
    std::array<double, 4> times = {0, step, 2 * step, 3 * step}, values;
    for (std::size_t k = 0; k < 4; ++k)
      values[k] = times[k] * times[k] * times[k];
    return pecan::trapezoidal_error(times, values);
  };

  pecan::StepControl control(20);
  for (int k = 0; k < 12; ++k)
    control.judge(0, tolerance);
  ASSERT_EQ(control.level(), 4);
  EXPECT_TRUE(control.judge(error(limit * 0.999), tolerance));
  EXPECT_EQ(control.level(), 4);
  EXPECT_FALSE(control.judge(error(limit * 1.001), tolerance));
  EXPECT_EQ(control.level(), 3);
}

TEST(TruncationError, ThreeQuietStepsInARowDoubleTheStep) {
  double tolerance = 1e-5;
  pecan::StepControl control(20);
  control.judge(0.24 * tolerance, tolerance);
  control.judge(0.24 * tolerance, tolerance);
  control.judge(0.26 * tolerance, tolerance);   // not under a quarter: the count starts again
  EXPECT_EQ(control.level(), 0);
  control.judge(0.24 * tolerance, tolerance);
  control.judge(0.24 * tolerance, tolerance);
  EXPECT_EQ(control.level(), 0);
  control.judge(0.24 * tolerance, tolerance);
  EXPECT_EQ(control.level(), 1);

  // the base step is the floor, and the top level the ceiling
  pecan::StepControl floor(20);
  EXPECT_TRUE(floor.judge(10 * tolerance, tolerance));
  EXPECT_EQ(floor.level(), 0);
  pecan::StepControl ceiling(2);
  for (int k = 0; k < 30; ++k)
    ceiling.judge(0, tolerance);
  EXPECT_EQ(ceiling.level(), 2);

  // a breakpoint lowers the level and a reset returns it to the base
  ceiling.limit(1);
  EXPECT_EQ(ceiling.level(), 1);
  ceiling.limit(2);
  EXPECT_EQ(ceiling.level(), 1);
  ceiling.reset();
  EXPECT_EQ(ceiling.level(), 0);
}

// With a tolerance ten thousand times too loose the steps are too coarse to
// agree with their halves, and the check names the net.
TEST(Transient, HalfStepDisagreementNamesTheNet) {
  pecan::TransientOptions options;
  options.truncation_tolerance = 1e-1;
  expect_error([&] { pecan::simulate(stub_beside_branch(), edge(Source::Kind::ramp, 31e-12), options); },
               {"net stub_beside_branch", "half the step"});
}

TEST(Transient, TinyStepLimitNamesTheNet) {
  pecan::TransientOptions options;
  options.max_steps = 100;
  expect_error([&] { pecan::simulate(ladder(500, 40e-15, 1500, 120e-15), edge(Source::Kind::step, 0), options); },
               {"net ladder", "100 steps"});
}

TEST(Transient, HalfStepCheckCanBeSkipped) {
  pecan::TransientOptions options;
  options.check_half_step = false;
  auto result = pecan::simulate(ladder(500, 40e-15, 1500, 120e-15), edge(Source::Kind::ramp, 100e-12), options);
  EXPECT_EQ(result.half_step_error, 0);
  EXPECT_TRUE(std::isfinite(result.crossings[2][1]));
}

TEST(Transient, FallingRampMirrorsTheRisingOne) {
  RcNetwork net = ladder(500, 40e-15, 1500, 120e-15);
  Source rising = edge(Source::Kind::ramp, 80e-12, 10e-12);
  Source falling = rising;
  std::swap(falling.v0, falling.v1);
  auto up = pecan::simulate(net, rising);
  auto down = pecan::simulate(net, falling);
  for (std::size_t k = 0; k < net.nodes.size(); ++k)
    for (std::size_t j = 0; j < 3; ++j)
      EXPECT_NEAR(down.crossings[k][j], up.crossings[k][j], 1e-18);
  EXPECT_NEAR(down.crossings[0][1], pecan::source_crossing(falling, 0.5), 1e-18);
}

TEST(Transient, OtherThresholds) {
  pecan::TransientOptions options;
  options.thresholds = {0.9, 0.1};
  double rc = 100e-12;
  auto result = pecan::simulate(single_rc(1e3, 100e-15), edge(Source::Kind::step, 0), options);
  ASSERT_EQ(result.crossings[1].size(), 2u);
  expect_close(result.crossings[1][0], rc * std::log(10.0), rc * std::log(10.0));
  expect_close(result.crossings[1][1], rc * std::log(1 / 0.9), rc * std::log(1 / 0.9));
}

// 100 segments against the eigenvectors of the whole line
TEST(Transient, HundredSegmentLineMatchesItsEigenmodes) {
  const int segments = 100;
  const double ohms = 10, farads = 2e-15;
  RcNetwork net = line(segments, ohms, farads);

  // y = C^1/2 (1 - v), y' = -S y with S = C^-1/2 G C^-1/2
  Eigen::MatrixXd conductance = Eigen::MatrixXd::Zero(segments, segments);
  for (int k = 0; k < segments; ++k) {
    conductance(k, k) += 1 / ohms;
    if (k + 1 < segments) {
      conductance(k, k) += 1 / ohms;
      conductance(k, k + 1) = conductance(k + 1, k) = -1 / ohms;
    }
  }
  Eigen::SelfAdjointEigenSolver<Eigen::MatrixXd> modes(conductance / farads);
  Eigen::VectorXd weights = modes.eigenvectors().transpose() * Eigen::VectorXd::Ones(segments);
  auto far = [&](double t) {
    Eigen::VectorXd decay = (-modes.eigenvalues().array() * t).exp();
    return 1 - modes.eigenvectors().row(segments - 1).dot(decay.cwiseProduct(weights).matrix());
  };
  double exact = bisect(far, 0.5, 20 / modes.eigenvalues()[0]);

  auto begin = std::chrono::steady_clock::now();
  auto result = pecan::simulate(net, edge(Source::Kind::step, 0));
  double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - begin).count();
  expect_close(result.crossings[segments][1], exact, exact);
  std::cout << "100-segment line: " << result.steps << " steps from " << result.base_step
            << " s and the half-step run in " << seconds << " s\n";
}

// validation
TEST(Transient, BadNetworksAreRefusedByName) {
  Source source = edge(Source::Kind::ramp, 50e-12);

  RcNetwork outside = single_rc(1e3, 1e-15);
  outside.capacitors.push_back({7, 1e-15});
  expect_refusal(outside, source, "node 7");

  RcNetwork zero = single_rc(0, 1e-15);
  expect_refusal(zero, source, "0 ohms");

  RcNetwork negative = single_rc(1e3, -1e-15);
  expect_refusal(negative, source, "-1e-15 F");

  RcNetwork empty = single_rc(1e3, 0);
  expect_refusal(empty, source, "no capacitance");

  RcNetwork island = single_rc(1e3, 1e-15);
  island.nodes.push_back("island");
  expect_refusal(island, source, "island");

  expect_refusal(single_rc(1e3, 1e-15), edge(Source::Kind::ramp, -1e-12), "negative");

  Source flat = source;
  flat.v1 = flat.v0;
  expect_refusal(single_rc(1e3, 1e-15), flat, "no swing");

  Source thevenin = edge(Source::Kind::thevenin, 50e-12);
  expect_refusal(single_rc(1e3, 1e-15), thevenin, "Thevenin");
}

// error normalisation for the ngspice bench
TEST(CrossingErrorShare, LargestDelayIsTheNormaliserInEitherOrder) {
  double source = 10e-12;
  std::vector<double> ngspice = {12e-12, 110e-12}, solver = {12.5e-12, 110e-12};
  EXPECT_NEAR(pecan::crossing_error_share("n1", solver, ngspice, source), 0.5e-12 / 100e-12, 1e-12);

  std::vector<double> ngspice_swapped = {110e-12, 12e-12}, solver_swapped = {110e-12, 12.5e-12};
  EXPECT_NEAR(pecan::crossing_error_share("n1", solver_swapped, ngspice_swapped, source), 0.5e-12 / 100e-12, 1e-12);
}

TEST(CrossingErrorShare, JustPastAndJustInsideOnePercent) {
  double source = 0;
  std::vector<double> ngspice = {20e-12, 200e-12};
  EXPECT_LE(pecan::crossing_error_share("n1", {20e-12, 201.98e-12}, ngspice, source), 0.01);
  EXPECT_GT(pecan::crossing_error_share("n1", {20e-12, 202.02e-12}, ngspice, source), 0.01);
  EXPECT_GT(pecan::crossing_error_share("n1", {22.02e-12, 200e-12}, ngspice, source), 0.01);
}

TEST(CrossingErrorShare, NonPositiveDelayOrNonFiniteInputFails) {
  expect_error([] { pecan::crossing_error_share("n2", {5e-12}, {5e-12}, 5e-12); }, {"net n2", "largest delay"});
  expect_error([] { pecan::crossing_error_share("n2", {5e-12}, {4e-12}, 5e-12); }, {"net n2", "largest delay"});
  expect_error([] { pecan::crossing_error_share("n2", {NAN}, {10e-12}, 0); }, {"net n2", "non-finite"});
  expect_error([] { pecan::crossing_error_share("n2", {10e-12}, {INFINITY}, 0); }, {"net n2", "non-finite"});
  expect_error([] { pecan::crossing_error_share("n2", {10e-12}, {10e-12}, NAN); }, {"net n2", "not finite"});
  expect_error([] { pecan::crossing_error_share("n2", {10e-12}, {10e-12, 20e-12}, 0); }, {"net n2"});
}

}  // namespace

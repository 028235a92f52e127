#include <gtest/gtest.h>

#include <cmath>
#include <stdexcept>

#include "rc/moments.h"
#include "rc/transient.h"
#include "support.h"

namespace {

using pecan::RcNetwork;
using pecan::test_support::expect_error;

void expect_relative(double value, double expected, double share = 1e-12) {
  EXPECT_NEAR(value, expected, std::fabs(expected) * share) << value << " against " << expected;
}

RcNetwork single_rc(double ohms, double farads) {
  RcNetwork net;
  net.name = "single";
  net.nodes = {"drv", "out"};
  net.sinks = {1};
  net.resistors = {{0, 1, ohms}};
  net.capacitors = {{1, farads}};
  return net;
}

// R1 = 100 ohm to mid (C1 = 10 fF), R2 = 200 ohm on to far (C2 = 20 fF)
RcNetwork two_segments() {
  RcNetwork net;
  net.name = "ladder";
  net.nodes = {"drv", "mid", "far"};
  net.sinks = {2};
  net.resistors = {{0, 1, 100}, {1, 2, 200}};
  net.capacitors = {{1, 10e-15}, {2, 20e-15}};
  return net;
}

// 100 ohm to a tap (5 fF), then 300 ohm to sink a (10 fF) and 50 ohm to sink b (20 fF)
RcNetwork two_sinks() {
  RcNetwork net;
  net.name = "branch";
  net.nodes = {"drv", "tap", "a", "b"};
  net.sinks = {2, 3};
  net.resistors = {{0, 1, 100}, {1, 2, 300}, {1, 3, 50}};
  net.capacitors = {{1, 5e-15}, {2, 10e-15}, {3, 20e-15}};
  return net;
}

// uniform line of total ohms and farads, half of each segment's capacitance at either end
RcNetwork uniform_line(int segments, double ohms, double farads) {
  RcNetwork net;
  net.name = "uniform";
  net.nodes = {"drv"};
  for (int k = 1; k <= segments; ++k) {
    net.nodes.push_back("n" + std::to_string(k));
    net.resistors.push_back({std::size_t(k - 1), std::size_t(k), ohms / segments});
    net.capacitors.push_back({std::size_t(k - 1), farads / segments / 2});
    net.capacitors.push_back({std::size_t(k), farads / segments / 2});
  }
  net.sinks = {std::size_t(segments)};
  return net;
}

// moments against hand calculations
TEST(Moments, SingleRc) {
  // y = C s - R C² s² + R² C³ s³, H = 1 / (1 + RC s)
  auto moments = pecan::net_moments(single_rc(1e3, 100e-15));
  expect_relative(moments.y1, 100e-15);
  expect_relative(moments.y2, -1e3 * 1e-26);
  expect_relative(moments.y3, 1e6 * 1e-39);
  expect_relative(moments.elmore[1], 100e-12);
  expect_relative(moments.downstream[1], 100e-15);
  expect_relative(moments.transfer[1][0], -100e-12);
  expect_relative(moments.transfer[1][1], 1e-20);
  expect_relative(moments.transfer[1][2], -1e-30);
  EXPECT_EQ(moments.elmore[0], 0);
}

TEST(Moments, TwoSegmentLadder) {
  auto moments = pecan::net_moments(two_segments());
  // Elmore: T_mid = R1 (C1 + C2) = 100 · 30 fF = 3 ps, T_far = 3 ps + R2 C2 = 3 + 4 = 7 ps
  expect_relative(moments.downstream[1], 30e-15);
  expect_relative(moments.downstream[2], 20e-15);
  expect_relative(moments.elmore[1], 3e-12);
  expect_relative(moments.elmore[2], 7e-12);
  expect_relative(moments.transfer[1][0], -3e-12);
  expect_relative(moments.transfer[2][0], -7e-12);
  // m2_i = -sum_j R_ij C_j m1_j, with R_ij the resistance the paths to i and j share:
  // m2_mid = R1 (C1 T_mid + C2 T_far) = 100 (30 + 140) e-27 = 1.7e-23
  // m2_far = m2_mid + R2 C2 T_far = 1.7e-23 + 200 · 20 fF · 7 ps = 4.5e-23
  expect_relative(moments.transfer[1][1], 1.7e-23);
  expect_relative(moments.transfer[2][1], 4.5e-23);
  // m3_mid = -R1 (C1 m2_mid + C2 m2_far) = -100 (1.7e-37 + 9e-37) = -1.07e-34
  // m3_far = m3_mid - R2 C2 m2_far = -1.07e-34 - 1.8e-34 = -2.87e-34
  expect_relative(moments.transfer[1][2], -1.07e-34);
  expect_relative(moments.transfer[2][2], -2.87e-34);
  // y1 = C1 + C2, y2 = sum C m1 = -(30 + 140) e-27, y3 = sum C m2 = 1.7e-37 + 9e-37
  expect_relative(moments.y1, 30e-15);
  expect_relative(moments.y2, -1.7e-25);
  expect_relative(moments.y3, 1.07e-36);
}

TEST(Moments, BranchWithTwoSinks) {
  auto moments = pecan::net_moments(two_sinks());
  // T_tap = 100 · 35 fF = 3.5 ps, T_a = 3.5 + 300 · 10 fF = 6.5 ps, T_b = 3.5 + 50 · 20 fF = 4.5 ps
  expect_relative(moments.downstream[1], 35e-15);
  expect_relative(moments.elmore[1], 3.5e-12);
  expect_relative(moments.elmore[2], 6.5e-12);
  expect_relative(moments.elmore[3], 4.5e-12);
  for (std::size_t node : {1, 2, 3})
    expect_relative(moments.transfer[node][0], -moments.elmore[node]);
  // sum C T = 5 · 3.5 + 10 · 6.5 + 20 · 4.5 = 172.5 fF·ps
  // m2_tap = 100 · 172.5e-27 = 1.725e-23, m2_a = m2_tap + 300 · 10 fF · 6.5 ps = 3.675e-23,
  // m2_b = m2_tap + 50 · 20 fF · 4.5 ps = 2.175e-23
  expect_relative(moments.transfer[1][1], 1.725e-23);
  expect_relative(moments.transfer[2][1], 3.675e-23);
  expect_relative(moments.transfer[3][1], 2.175e-23);
  // y3 = 5 fF · 1.725e-23 + 10 fF · 3.675e-23 + 20 fF · 2.175e-23 = 8.8875e-37
  // m3_tap = -100 y3, m3_a = m3_tap - 300 · 10 fF · m2_a, m3_b = m3_tap - 50 · 20 fF · m2_b
  expect_relative(moments.transfer[1][2], -8.8875e-35);
  expect_relative(moments.transfer[2][2], -1.99125e-34);
  expect_relative(moments.transfer[3][2], -1.10625e-34);
  expect_relative(moments.y1, 35e-15);
  expect_relative(moments.y2, -1.725e-25);
  expect_relative(moments.y3, 8.8875e-37);
}

TEST(Moments, BadTreesAreRefusedByName) {
  RcNetwork loop = two_sinks();
  loop.resistors.push_back({2, 3, 10});
  expect_error([&] { pecan::net_moments(loop); }, {"net branch", "loop"});

  RcNetwork island = two_segments();
  island.nodes.push_back("island");
  expect_error([&] { pecan::net_moments(island); }, {"net ladder", "island"});

  RcNetwork zero = single_rc(0, 1e-15);
  expect_error([&] { pecan::net_moments(zero); }, {"net single", "0 ohms"});

  RcNetwork negative = single_rc(1e3, -1e-15);
  expect_error([&] { pecan::net_moments(negative); }, {"net single", "-1e-15 F"});
}

// two-pole response
TEST(TwoPole, SingleRcFallsBackToItsOnePole) {
  // m2 = m1² exactly makes the Pade coefficients 0/0
  auto moments = pecan::net_moments(single_rc(1e3, 100e-15));
  auto fit = pecan::two_pole(moments.transfer[1]);
  EXPECT_TRUE(fit.fallback);
  EXPECT_NE(fit.reason.find("not finite"), std::string::npos) << fit.reason;
  expect_relative(pecan::two_pole_crossing(fit, 0.5), 100e-12 * std::log(2.0), 1e-9);
}

TEST(TwoPole, ComplexOrPositivePolesFallBack) {
  // b1 = 1, b2 = 1 from m1 = -1, m2 = 0: complex poles
  auto complex = pecan::two_pole({-1e-12, 0, 1e-36});
  EXPECT_TRUE(complex.fallback);
  EXPECT_NE(complex.reason.find("complex"), std::string::npos) << complex.reason;
  expect_relative(pecan::two_pole_crossing(complex, 0.5), 1e-12 * std::log(2.0), 1e-9);

  // m1 = -1, m2 = 0.9, m3 = -0.9 (in ps): b1 = 0 and b2 = -0.9 ps², so one pole is positive
  auto positive = pecan::two_pole({-1e-12, 0.9e-24, -0.9e-36});
  EXPECT_TRUE(positive.fallback);
  EXPECT_NE(positive.reason.find("not negative"), std::string::npos) << positive.reason;
}

TEST(TwoPole, LadderWithoutAZeroIsExact) {
  // the far node of a two-segment ladder has exactly two poles and no zero
  auto moments = pecan::net_moments(two_segments());
  auto fit = pecan::two_pole(moments.transfer[2]);
  ASSERT_FALSE(fit.fallback) << fit.reason;
  EXPECT_NEAR(fit.a1, 0, 1e-9 * 7e-12);
  // 1 + (R1C1 + R2C2 + R1C2) s + R1C1R2C2 s²
  expect_relative(fit.b1, 1e-12 + 4e-12 + 2e-12, 1e-9);
  expect_relative(fit.b2, 1e-12 * 4e-12, 1e-9);
}

// One crossing against the MNA solver on a net that does not fall back. The
// tolerance is a tenth of the shift that a doubled m2 gives, worked out here.
TEST(TwoPole, FiftyPercentCrossingMatchesTheSolver) {
  RcNetwork net = uniform_line(10, 515, 93e-15);
  auto moments = pecan::net_moments(net);
  auto fit = pecan::two_pole(moments.transfer[10]);
  ASSERT_FALSE(fit.fallback) << fit.reason;
  double crossing = pecan::two_pole_crossing(fit, 0.5);

  pecan::Source step;
  step.kind = pecan::Source::Kind::step;
  step.v1 = 1;
  double solver = pecan::simulate(net, step).crossings[10][1];

  std::array<double, 3> doubled = moments.transfer[10];
  doubled[1] *= 2;
  auto wrong = pecan::two_pole(doubled);
  double shift = std::fabs((wrong.fallback ? wrong.elmore * std::log(2.0) : pecan::two_pole_crossing(wrong, 0.5)) -
                           crossing);
  std::cout << "two-pole 50% " << crossing * 1e12 << " ps, solver " << solver * 1e12 << " ps, doubled m2 moves it "
            << shift * 1e12 << " ps\n";
  EXPECT_GT(shift, 0.05 * solver);
  EXPECT_NEAR(crossing, solver, shift / 10);
}

// pi model
TEST(PiModel, FineUniformLineGivesTheDistributedValues) {
  double ohms = 618, farads = 112e-15;
  auto pi = pecan::pi_model(pecan::net_moments(uniform_line(4000, ohms, farads)));
  const char *hand = "uniform line pi model off the distributed values";
  EXPECT_NEAR(pi.c1, farads / 6, 1e-3 * farads / 6) << hand;
  EXPECT_NEAR(pi.c2, 5 * farads / 6, 1e-3 * 5 * farads / 6) << hand;
  EXPECT_NEAR(pi.r, 12 * ohms / 25, 1e-3 * 12 * ohms / 25) << hand;
}

TEST(PiModel, TenSegmentLadderGivesTheDiscreteValues) {
  // half capacitors at the segment ends: C1 = 0.1708 C, R = 0.4836 R, C2 = 0.8292 C
  double ohms = 515, farads = 93e-15;
  auto pi = pecan::pi_model(pecan::net_moments(uniform_line(10, ohms, farads)));
  EXPECT_NEAR(pi.c1 / farads, 0.1708, 1e-4);
  EXPECT_NEAR(pi.r / ohms, 0.4836, 1e-4);
  EXPECT_NEAR(pi.c2 / farads, 0.8292, 1e-4);
  EXPECT_NEAR(pi.c1 + pi.c2, farads, 1e-6 * farads);
}

TEST(PiModel, SingleRcIsAllFarSide) {
  auto pi = pecan::pi_model(pecan::net_moments(single_rc(1e3, 100e-15)));
  EXPECT_NEAR(pi.c1, 0, 1e-12 * 100e-15);
  expect_relative(pi.c2, 100e-15, 1e-9);
  expect_relative(pi.r, 1e3, 1e-9);
}

TEST(PiModel, NetOfAFewMicronsIsLumped) {
  // 5 um of Metal2 (2.6 ohm, 0.47 fF) to a 2 fF pin under a 20 ps driver slew
  RcNetwork net = uniform_line(2, 0.515 * 5, 0.0930e-15 * 5);
  pecan::add_pin_capacitance(net, "n2", 2e-15);
  auto pi = pecan::pi_model(net, 20e-12);
  EXPECT_TRUE(pi.lumped);
  expect_relative(pi.c1, 0.465e-15 + 2e-15, 1e-9);
  EXPECT_EQ(pi.r, 0);
  EXPECT_EQ(pi.c2, 0);

  // R·C just under and just over 1% of the slew
  RcNetwork line = single_rc(1e3, 10e-15);   // R·C = 10 ps
  EXPECT_TRUE(pecan::pi_model(line, 1.0001e-9).lumped);
  EXPECT_FALSE(pecan::pi_model(line, 0.9999e-9).lumped);
}

TEST(PiModel, MissingOrGarbledNetFails) {
  RcNetwork empty = single_rc(1e3, 0);
  expect_error([&] { pecan::pi_model(empty, 20e-12); }, {"net single"});
  RcNetwork loop = two_sinks();
  loop.resistors.push_back({0, 3, 10});
  expect_error([&] { pecan::pi_model(loop, 20e-12); }, {"net branch", "loop"});
  expect_error([&] { pecan::pi_model(single_rc(1e3, 1e-15), NAN); }, {"net single", "slew"});
  RcNetwork net = single_rc(1e3, 1e-15);
  expect_error([&] { pecan::add_pin_capacitance(net, "rcv9:A", 1e-15); }, {"net single", "rcv9:A"});
}

}  // namespace

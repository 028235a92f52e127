#include <gtest/gtest.h>

#include <string>

#include "bench/pi_playback.h"
#include "characterise/characterise.h"
#include "characterise/decks.h"
#include "liberty/header.h"
#include "liberty/parser.h"
#include "spice/inputs.h"
#include "spice/runner.h"
#include "spice/template.h"
#include "kit_setups.h"
#include "support.h"

namespace {


std::vector<pecan::ArcSweep> mux2_a0_states() {
  return {{"A0", {{"A1", 0}, {"S", 0}}, "positive_unate"}, {"A0", {{"A1", 1}, {"S", 0}}, "positive_unate"}};
}

// The leader has the greater probe sum, but the state merged into it is
// 2.4% slower at the first probe point, so the merged arc's tables are not
// those of the slowest state there.
TEST(ReviewK5, MergedStateIsNeverSlowerThanTheSweptTables) {
  pecan::StateProbe leader{{100e-12, 200e-12, 150e-12, 300e-12}, {50e-12, 80e-12, 60e-12, 90e-12}};
  pecan::StateProbe faster{{102.4e-12, 196e-12, 147e-12, 293e-12}, {50e-12, 80e-12, 60e-12, 90e-12}};
  std::vector<pecan::StateProbe> probes = {leader, faster};
  auto groups = pecan::group_states(mux2_a0_states(), probes);
  for (const pecan::StateGroup &group : groups)
    for (std::size_t member : group.members)
      for (std::size_t i = 0; i < probes[member].delay.size(); ++i)
        EXPECT_LE(probes[member].delay[i], probes[group.slowest].delay[i])
            << "state " << member << " merged into " << group.slowest << " at probe point " << i;
}

// Equal probe sums, each state 0.1 ps above the other at one point, which
// the merge allows: the swept state must not depend on the order of the
// states.
TEST(ReviewK5, TiedProbeSumsSweepTheSameStateInBothOrders) {
  std::vector<pecan::ArcSweep> states = mux2_a0_states();
  std::vector<pecan::ArcSweep> swapped = {states[1], states[0]};
  pecan::StateProbe first{{100e-12, 100.1e-12}, {50e-12, 50e-12}};
  pecan::StateProbe second{{100.1e-12, 100e-12}, {50e-12, 50e-12}};
  auto forward = pecan::group_states(states, {first, second});
  auto backward = pecan::group_states(swapped, {second, first});
  ASSERT_EQ(forward.size(), 1u);
  ASSERT_EQ(backward.size(), 1u);
  EXPECT_EQ(pecan::merge_states(states, forward)[0].side, pecan::merge_states(swapped, backward)[0].side);
}

// A merged arc's when is a disjunction, which the pi playback must read
// to find the driver's arc (tests/cases/nets/fanout3_skewed.v drives from
// sg13g2_mux2_1 A0 with A1 and S low).
TEST(ReviewK5, PiPlaybackFindsTheArcOfAMergedWhen) {
  const char *text = R"lib(
library (merged) {
  cell (syn_mux2_1) {
    pin (X) {
      timing () { related_pin : "A0"; timing_sense : positive_unate; when : "(!A1&!S)|(A1&!S)"; }
      timing () { related_pin : "A0"; timing_sense : positive_unate; }
    }
  }
}
)lib";
  pecan::liberty::Group library = pecan::liberty::parse_text(text, "merged.lib");
  pecan::NetInstance driver{"drv", "syn_mux2_1", "X", "A0", {{"A1", 0}, {"S", 0}}};
  bool inverting = true;
  EXPECT_NO_THROW(inverting = pecan::inverting_arc(library, driver));
  EXPECT_FALSE(inverting);
}

pecan::CellSetup nand2_setup(const std::vector<double> &slews, const std::vector<double> &loads) {
  return pecan::test_support::kit_nand2_setup(slews, loads);
}

std::map<std::string, pecan::PointResult> listed_run(const pecan::CellSetup &setup,
                                                     const std::vector<pecan::Point> &points) {
  pecan::RunResult result = pecan::test_support::run_sweep_deck(setup, pecan::point_lines(setup, points));
  return pecan::read_points(result.output, setup, points);
}

// 216 listed points fill their vectors in two pieces (compose_limit 200),
// the second holding 16 values.
TEST(ReviewK5, ListedPointsPastTheComposeLimitRunInNgspice) {
  pecan::CellSetup setup = nand2_setup({18.6e-12, 30e-12, 40e-12, 50e-12, 60e-12, 70e-12},
                                       {1e-15, 1.5e-15, 2e-15, 2.5e-15, 3e-15, 3.5e-15, 4e-15, 4.5e-15, 5e-15});
  std::vector<pecan::Point> points = pecan::sweep_points(setup);
  ASSERT_EQ(points.size(), 216u);
  for (pecan::Point &point : points) {
    point.tstop = 400e-12;
    point.tmax = 1e-12;
    point.settle = 60e-12;
    point.output_slew = 20e-12;
  }
  auto results = listed_run(setup, points);
  for (const pecan::Point &point : points) {
    const pecan::PointResult &result = results.at(point.id);
    EXPECT_TRUE(result.ok) << point.id << ": " << result.fault;
    EXPECT_GT(result.delay, 1e-12) << point.id;
  }
  // more load, more delay
  EXPECT_GT(results.at("a0fs0l8").delay, results.at("a0fs0l0").delay);
  EXPECT_GT(results.at("a1rs5l8").delay, results.at("a1rs5l0").delay);
}

// One listed point: every vector holds one value and is padded to two.
TEST(ReviewK5, OneListedPointRunsInNgspice) {
  pecan::CellSetup setup = nand2_setup({18.6e-12, 474.6e-12}, {1e-15, 10e-15});
  pecan::Point point = pecan::sweep_points(setup)[5];
  point.tstop = 2e-9;
  point.tmax = 1e-12;
  auto results = listed_run(setup, {point});
  EXPECT_TRUE(results.at(point.id).ok) << results.at(point.id).fault;
}

// A listed point without an edge estimate (settle 0) runs at the fine step
// throughout and must give the value the marked run gives, within the
// rule's own error.
TEST(ReviewK5, ListedPointWithoutSettleAgreesWithTheMarkedRun) {
  pecan::CellSetup setup = nand2_setup({18.6e-12, 474.6e-12}, {1e-15, 10e-15, 40e-15});
  pecan::Point point = pecan::sweep_points(setup)[5];
  point.tstop = 2e-9;
  point.tmax = 0.5e-12;
  pecan::Point marked = point;
  auto plain = listed_run(setup, {point});
  ASSERT_TRUE(plain.at(point.id).ok);
  marked.settle = plain.at(point.id).second_crossing - 10e-12;
  marked.output_slew = plain.at(point.id).slew;
  auto edge = listed_run(setup, {marked});
  ASSERT_TRUE(edge.at(point.id).ok) << edge.at(point.id).fault;
  EXPECT_NEAR(edge.at(point.id).delay, plain.at(point.id).delay, 2e-3 * plain.at(point.id).delay);
  EXPECT_NEAR(edge.at(point.id).slew, plain.at(point.id).slew, 2e-3 * plain.at(point.id).slew);
}

}  // namespace

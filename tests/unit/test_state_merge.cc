#include <gtest/gtest.h>

#include <stdexcept>

#include "cell/analysis.h"
#include "characterise/characterise.h"
#include "characterise/decks.h"
#include "characterise/grid.h"
#include "characterise/report.h"

namespace {

// Two probe points per edge, so four delays and four slews per state (s).
pecan::StateProbe probe(double delay, double slew) {
  return {{delay, 2 * delay, 1.5 * delay, 3 * delay}, {slew, 2 * slew, slew, 2 * slew}};
}

pecan::StateProbe level_probe(double delay, double slew) { return {{delay, delay, delay, delay}, {slew, slew, slew, slew}}; }

std::vector<pecan::ArcSweep> mux2_a0_states() {
  return {{"A0", {{"A1", 0}, {"S", 0}}, "positive_unate"}, {"A0", {{"A1", 1}, {"S", 0}}, "positive_unate"}};
}

TEST(StateMerge, JustInsideTheLimitMerges) {
  // the slower state's 100 ps meets 97.6 ps within 2.5% of 97.6 ps (2.44 ps)
  auto groups = pecan::group_states(mux2_a0_states(), {probe(100e-12, 50e-12), probe(97.6e-12, 50e-12)});
  ASSERT_EQ(groups.size(), 1u);
  EXPECT_EQ(groups[0].slowest, 0u);
  EXPECT_EQ(groups[0].members, (std::vector<std::size_t>{0, 1}));
}

TEST(StateMerge, JustPastTheLimitStaysApart) {
  // 100 ps against 97.5 ps is 2.5 ps, past 2.5% of 97.5 ps (2.4375 ps)
  auto groups = pecan::group_states(mux2_a0_states(), {probe(100e-12, 50e-12), probe(97.5e-12, 50e-12)});
  ASSERT_EQ(groups.size(), 2u);
  EXPECT_EQ(groups[0].members, (std::vector<std::size_t>{0}));
  EXPECT_EQ(groups[1].members, (std::vector<std::size_t>{1}));
}

// The leader (greater sum) lies below the other state at its first probe
// point. Half the limit there is 1.25% of the other state's value (1.266 ps
// at 101.3 ps) or 0.5 ps.
pecan::StateProbe leader_probe() { return {{100e-12, 200e-12, 150e-12, 300e-12}, {50e-12, 100e-12, 50e-12, 100e-12}}; }

TEST(StateMerge, StateJustAboveTheLeaderMerges) {
  pecan::StateProbe other{{101.24e-12, 199e-12, 149e-12, 299e-12}, {50e-12, 100e-12, 50e-12, 100e-12}};
  for (bool swapped : {false, true}) {
    auto groups = swapped ? pecan::group_states(mux2_a0_states(), {other, leader_probe()})
                          : pecan::group_states(mux2_a0_states(), {leader_probe(), other});
    ASSERT_EQ(groups.size(), 1u) << swapped;
    EXPECT_EQ(groups[0].slowest, swapped ? 1u : 0u);
  }
}

TEST(StateMerge, StateJustPastHalfTheLimitAboveTheLeaderStaysApart) {
  pecan::StateProbe other{{101.3e-12, 199e-12, 149e-12, 299e-12}, {50e-12, 100e-12, 50e-12, 100e-12}};
  for (bool swapped : {false, true}) {
    auto groups = swapped ? pecan::group_states(mux2_a0_states(), {other, leader_probe()})
                          : pecan::group_states(mux2_a0_states(), {leader_probe(), other});
    EXPECT_EQ(groups.size(), 2u) << swapped;
  }
  // the same for slew: 50.64 ps against 50 ps, half the limit being 0.625 ps
  pecan::StateProbe slower_slew{{99e-12, 199e-12, 149e-12, 299e-12}, {50.64e-12, 100e-12, 50e-12, 100e-12}};
  EXPECT_EQ(pecan::group_states(mux2_a0_states(), {leader_probe(), slower_slew}).size(), 2u);
}

TEST(StateMerge, SmallValuesMeetTheAbsoluteLimit) {
  // 10 ps against 9.05 ps is 0.95 ps, within 1 ps; against 8.95 ps it is not
  EXPECT_EQ(pecan::group_states(mux2_a0_states(), {level_probe(10e-12, 5e-12), level_probe(9.05e-12, 5e-12)}).size(),
            1u);
  EXPECT_EQ(pecan::group_states(mux2_a0_states(), {level_probe(10e-12, 5e-12), level_probe(8.95e-12, 5e-12)}).size(),
            2u);
}

TEST(StateMerge, SlewMustAgreeAsWell) {
  auto groups = pecan::group_states(mux2_a0_states(), {probe(100e-12, 50e-12), probe(100e-12, 40e-12)});
  EXPECT_EQ(groups.size(), 2u);
}

TEST(StateMerge, SlowestLeadsInBothOrders) {
  std::vector<pecan::ArcSweep> states = mux2_a0_states();
  std::vector<pecan::ArcSweep> swapped = {states[1], states[0]};
  auto forward = pecan::group_states(states, {probe(99e-12, 50e-12), probe(100e-12, 50e-12)});
  auto backward = pecan::group_states(swapped, {probe(100e-12, 50e-12), probe(99e-12, 50e-12)});
  ASSERT_EQ(forward.size(), 1u);
  ASSERT_EQ(backward.size(), 1u);
  EXPECT_EQ(forward[0].slowest, 1u);
  EXPECT_EQ(backward[0].slowest, 0u);
  // the swept state is A1 high either way
  EXPECT_EQ(pecan::merge_states(states, forward)[0].side.at("A1"), 1);
  EXPECT_EQ(pecan::merge_states(swapped, backward)[0].side.at("A1"), 1);
}

TEST(StateMerge, StatesMeetTheLeaderNotEachOther) {
  // 100 and 98 ps merge, 98 and 96 ps would too, but 96 ps is 4% from the leader
  std::vector<pecan::ArcSweep> states = mux2_a0_states();
  states.push_back({"A0", {{"A1", 1}, {"S", 1}}, "positive_unate"});
  auto groups = pecan::group_states(states, {probe(98e-12, 50e-12), probe(100e-12, 50e-12), probe(96e-12, 50e-12)});
  ASSERT_EQ(groups.size(), 2u);
  EXPECT_EQ(groups[0].slowest, 1u);
  EXPECT_EQ(groups[0].members, (std::vector<std::size_t>{0, 1}));
  EXPECT_EQ(groups[1].members, (std::vector<std::size_t>{2}));
}

TEST(StateMerge, OtherPinOrSenseNeverMerges) {
  std::vector<pecan::ArcSweep> states = {{"S", {{"A0", 1}, {"A1", 0}}, "negative_unate"},
                                         {"S", {{"A0", 0}, {"A1", 1}}, "positive_unate"},
                                         {"A0", {{"A1", 0}, {"S", 0}}, "negative_unate"}};
  auto groups = pecan::group_states(states, {probe(100e-12, 50e-12), probe(100e-12, 50e-12), probe(100e-12, 50e-12)});
  EXPECT_EQ(groups.size(), 3u);
  EXPECT_FALSE(pecan::needs_probe(states, 0));
  EXPECT_FALSE(pecan::needs_probe(states, 2));
  EXPECT_TRUE(pecan::needs_probe(mux2_a0_states(), 1));
}

TEST(StateMerge, UnequalProbesFail) {
  EXPECT_THROW(pecan::group_states(mux2_a0_states(), {probe(100e-12, 50e-12)}), std::runtime_error);
  pecan::StateProbe short_probe = probe(100e-12, 50e-12);
  short_probe.delay.pop_back();
  EXPECT_THROW(pecan::group_states(mux2_a0_states(), {probe(100e-12, 50e-12), short_probe}), std::runtime_error);
}

TEST(StateMerge, DisjunctionText) {
  std::vector<std::string> inputs = {"A0", "A1", "S"};
  std::vector<std::map<std::string, int>> states = {{{"A1", 0}, {"S", 0}}, {{"A1", 1}, {"S", 0}}};
  EXPECT_EQ(pecan::when_any(states, inputs), "(!A1&!S)|(A1&!S)");
  EXPECT_EQ(pecan::sdf_cond_any(states, inputs), "(A1 == 1'b0 && S == 1'b0) || (A1 == 1'b1 && S == 1'b0)");
  EXPECT_EQ(pecan::when_any({states[1]}, inputs), "A1&!S");
  EXPECT_EQ(pecan::sdf_cond_any({states[1]}, inputs), "(A1 == 1'b1 && S == 1'b0)");
  EXPECT_THROW(pecan::when_any({}, inputs), std::runtime_error);
  EXPECT_THROW(pecan::sdf_cond_any({}, inputs), std::runtime_error);
}

pecan::SweepTables flat_tables(const pecan::Grid &grid, double delay, double slew) {
  pecan::SweepTables sweep;
  for (pecan::Table *table : {&sweep.cell_rise, &sweep.cell_fall, &sweep.rise_transition, &sweep.fall_transition,
                              &sweep.rise_power, &sweep.fall_power}) {
    table->index_1 = grid.slews;
    table->index_2 = grid.loads;
  }
  std::size_t size = grid.slews.size() * grid.loads.size();
  sweep.cell_rise.values.assign(size, delay);
  sweep.cell_fall.values.assign(size, delay);
  sweep.rise_transition.values.assign(size, slew);
  sweep.fall_transition.values.assign(size, slew);
  sweep.rise_power.values.assign(size, 1e-15);
  sweep.fall_power.values.assign(size, 1e-15);
  return sweep;
}

TEST(StateMerge, MergedArcNamesEveryStateWithTheSweptTables) {
  pecan::Grid grid;
  grid.base_slews = grid.slews = {10e-12, 100e-12};
  grid.base_loads = grid.loads = {1e-15, 40e-15};
  std::vector<std::string> inputs = {"A0", "A1", "S0", "S1"};
  std::vector<pecan::ArcSweep> states = {{"A0", {{"A1", 0}, {"S0", 0}, {"S1", 0}}, "positive_unate"},
                                         {"A0", {{"A1", 1}, {"S0", 0}, {"S1", 0}}, "positive_unate"},
                                         {"A0", {{"A1", 0}, {"S0", 0}, {"S1", 1}}, "positive_unate"}};
  std::vector<pecan::StateGroup> groups = {{1, {0, 1}}, {2, {2}}};
  std::vector<pecan::ArcSweep> swept = pecan::merge_states(states, groups);
  ASSERT_EQ(swept.size(), 2u);
  EXPECT_EQ(swept[0].side, states[1].side);
  EXPECT_EQ(swept[0].covers.size(), 2u);
  EXPECT_TRUE(swept[1].covers.empty());

  auto arcs = pecan::pin_arcs(swept, {flat_tables(grid, 100e-12, 40e-12), flat_tables(grid, 80e-12, 30e-12)},
                              inputs, grid);
  ASSERT_EQ(arcs.size(), 3u);
  EXPECT_EQ(arcs[0].when, "(!A1&!S0&!S1)|(A1&!S0&!S1)");
  EXPECT_EQ(arcs[0].sdf_cond,
            "(A1 == 1'b0 && S0 == 1'b0 && S1 == 1'b0) || (A1 == 1'b1 && S0 == 1'b0 && S1 == 1'b0)");
  EXPECT_DOUBLE_EQ(arcs[0].cell_rise.values[0], 100e-12);
  EXPECT_EQ(arcs[1].when, "!A1&!S0&S1");
  // the default arc is the point-wise worst of the conditional arcs
  EXPECT_TRUE(arcs[2].when.empty());
  EXPECT_DOUBLE_EQ(arcs[2].cell_rise.values[0], 100e-12);

  auto power = pecan::pin_power(swept, {flat_tables(grid, 100e-12, 40e-12), flat_tables(grid, 80e-12, 30e-12)},
                                inputs, grid);
  ASSERT_EQ(power.size(), 3u);
  EXPECT_EQ(power[0].when, "(!A1&!S0&!S1)|(A1&!S0&!S1)");

  // a pin whose states all merged has one arc without when
  std::vector<pecan::ArcSweep> one = pecan::merge_states(states, {{1, {0, 1, 2}}});
  auto single = pecan::pin_arcs(one, {flat_tables(grid, 100e-12, 40e-12)}, inputs, grid);
  ASSERT_EQ(single.size(), 1u);
  EXPECT_TRUE(single[0].when.empty());
}

TEST(StateMerge, ProbeGridIsTheCornersAndCentre) {
  pecan::Grid grid;
  grid.base_slews = {1, 2, 3, 4, 5, 6, 7};
  grid.base_loads = {10, 20, 30, 40, 50, 60, 70};
  pecan::Grid probe_grid = pecan::probe_grid(grid);
  EXPECT_EQ(probe_grid.slews, (std::vector<double>{1, 7}));
  EXPECT_EQ(probe_grid.loads, (std::vector<double>{10, 70}));
  EXPECT_EQ(probe_grid.base_loads, probe_grid.loads);
  pecan::Grid centre = pecan::probe_centre(grid);
  EXPECT_EQ(centre.slews, (std::vector<double>{4}));
  EXPECT_EQ(centre.loads, (std::vector<double>{40}));
  grid.base_loads = {10, 70};
  EXPECT_THROW(pecan::probe_grid(grid), std::runtime_error);
  EXPECT_THROW(pecan::probe_centre(grid), std::runtime_error);
}

TEST(StateMerge, ReportCountsSweptStatesAndListsMergedArcs) {
  pecan::CellCost cost;
  cost.cell = "sg13g2_mux2_1";
  cost.side_states = 6;
  cost.swept_states = 4;
  cost.transients = 2100;
  std::vector<pecan::MergedArc> merged = {{"sg13g2_mux2_1", "A0", "(!A1&!S)|(A1&!S)", 2, "A1&!S"},
                                          {"sg13g2_mux4_1", "A0", "", 8, "A1&!A2&A3&!S0&!S1"}};
  std::string report = pecan::cost_report({{"tt", "", {cost}, merged, 100}}, "make lib", 100, "Wall time", 2);
  EXPECT_NE(report.find("| sg13g2_mux2_1 | 6 | 4 | 2100 |"), std::string::npos) << report;
  // a bar inside a table cell is escaped
  EXPECT_NE(report.find("| sg13g2_mux2_1 | A0 | 2 | `(!A1&!S)\\|(A1&!S)` | `A1&!S` |"), std::string::npos) << report;
  EXPECT_NE(report.find("| sg13g2_mux4_1 | A0 | 8 | none |"), std::string::npos);
  EXPECT_NE(pecan::cost_report({{"tt", "", {cost}, {}, 100}}, "make lib", 100, "Wall time", 2).find("No side states were merged."),
            std::string::npos);
}

}  // namespace

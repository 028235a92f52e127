#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <iostream>
#include <string>
#include <vector>

#include "characterise/characterise.h"
#include "cell/analysis.h"
#include "cell/netlist.h"
#include "characterise/decks.h"
#include "liberty/header.h"
#include "spice/inputs.h"
#include "spice/runner.h"
#include "spice/template.h"
#include "kit_setups.h"
#include "support.h"

namespace {


using pecan::test_support::kit_cells;
using pecan::test_support::kit_typ;

// The kit's sg13g2_nand2_1 on two transitions and three loads.
pecan::CellSetup nand2_setup() {
  return pecan::test_support::kit_nand2_setup({18.6e-12, 474.6e-12}, {1e-15, 10e-15, 40e-15});
}

pecan::RunResult run(const pecan::CellSetup &setup, const std::string &control) {
  return pecan::test_support::run_sweep_deck(setup, control);
}

TEST(CompactDeck, GridAndListedPointsAgreeInNgspice) {
  pecan::CellSetup setup = nand2_setup();
  std::vector<pecan::Point> points = pecan::sweep_points(setup);
  ASSERT_EQ(points.size(), 24u);
  auto grid = pecan::read_points(run(setup, pecan::grid_lines(setup)).output, setup, points);
  for (const pecan::Point &point : points) {
    const pecan::PointResult &result = grid.at(point.id);
    // the first point of each sweep may stop short, as in the library run
    if (point.slew_index == 0 && point.load_index == 0)
      continue;
    EXPECT_TRUE(result.ok) << point.id;
    EXPECT_GT(result.delay, 1e-12) << point.id;
    EXPECT_LT(result.delay, 1e-9) << point.id;
  }
  // more load, more delay and slew; a falling output differs from a rising one
  const pecan::PointResult &light = grid.at("a0rs1l1"), &heavy = grid.at("a0rs1l2");
  EXPECT_GT(heavy.delay, light.delay);
  EXPECT_GT(heavy.slew, light.slew);
  EXPECT_NE(grid.at("a0fs1l2").delay, heavy.delay);

  // The same points listed with the stop time and fine step the grid used
  // and no edge estimate, so they run at the fine step throughout. The grid
  // marked its edges from its neighbours, so the two agree only as closely
  // as the marked edge agrees with a fine run.
  std::vector<pecan::Point> listed = {points[4], points[17]};
  for (pecan::Point &point : listed) {
    point.tstop = grid.at(point.id).tstop;
    point.tmax = grid.at(point.id).tmax;
  }
  auto again = pecan::read_points(run(setup, pecan::point_lines(setup, listed)).output, setup, listed);
  for (const pecan::Point &point : listed) {
    ASSERT_TRUE(again.at(point.id).ok) << point.id;
    EXPECT_EQ(again.at(point.id).runs, 1) << point.id;
    EXPECT_NEAR(again.at(point.id).delay, grid.at(point.id).delay, 5e-3 * grid.at(point.id).delay) << point.id;
    EXPECT_NEAR(again.at(point.id).slew, grid.at(point.id).slew, 5e-3 * grid.at(point.id).slew) << point.id;
  }
}

// sg13g2_mux2_1 S to X with A0 low and A1 high, on the fastest and slowest
// transitions and three loads. At 18.6 ps and 3.8 fF the first marked edge
// took its spacing from a stale slew estimate and read 32.19 ps against
// 31.49 ps (2.2%).
pecan::CellSetup mux2_setup() {
  pecan::CellSetup setup;
  setup.cell = "sg13g2_mux2_1";
  setup.netlist = kit_cells;
  setup.ports = {"X", "A0", "A1", "S", "VDD", "VSS"};
  setup.roles.inputs = {"A0", "A1", "S"};
  setup.roles.outputs = {"X"};
  setup.output = "X";
  setup.arcs = {{"S", {{"A0", 0}, {"A1", 1}}, "positive_unate"}};
  setup.header = pecan::read_kit_header(kit_typ);
  setup.corner = {"tt", "mos_tt", 1.2, 25};
  setup.grid.base_slews = setup.grid.slews = {18.6e-12, 2507.4e-12};
  setup.grid.base_loads = setup.grid.loads = {1e-15, 3.8e-15, 64.8e-15};
  setup.measure_capacitance = false;
  return setup;
}

// Every point of the marked sweep against the same point at a quarter of
// its fine step throughout.
TEST(CompactDeck, MarkedEdgeAgreesWithAFineRun) {
  pecan::CellSetup setup = mux2_setup();
  std::vector<pecan::Point> points = pecan::sweep_points(setup);
  auto marked = pecan::read_points(run(setup, pecan::grid_lines(setup)).output, setup, points);

  std::vector<pecan::Point> fine;
  for (pecan::Point point : points) {
    const pecan::PointResult &result = marked.at(point.id);
    if (!result.ok)
      continue;
    fine.push_back(pecan::test_support::fine_reference(setup, point, result, result.tstop));
  }
  ASSERT_GE(fine.size(), 10u);
  auto reference = pecan::read_points(run(setup, pecan::point_lines(setup, fine)).output, setup, fine);
  double worst_delay = 0, worst_slew = 0;
  for (const pecan::Point &point : fine) {
    const pecan::PointResult &test = marked.at(point.id), &truth = reference.at(point.id);
    ASSERT_TRUE(truth.ok) << point.id << " " << truth.fault;
    EXPECT_EQ(truth.runs, 1) << point.id;
    worst_delay = std::max(worst_delay, std::fabs(test.delay / truth.delay - 1));
    worst_slew = std::max(worst_slew, std::fabs(test.slew / truth.slew - 1));
    EXPECT_NEAR(test.delay, truth.delay, 0.005 * truth.delay) << point.id;
    EXPECT_NEAR(test.slew, truth.slew, 0.005 * truth.slew) << point.id;
  }
  std::cout << "marked against fine: worst delay " << 100 * worst_delay << "%, worst slew " << 100 * worst_slew
            << "%\n";
}

// Internal nodes preset for the operating point name real nodes, and move
// no point's delay or slew past the step rule's own noise.
TEST(CompactDeck, PresetInternalNodesMoveNoPoint) {
  pecan::CellSetup setup = mux2_setup();
  std::vector<pecan::Point> points = pecan::sweep_points(setup);
  auto plain = pecan::read_points(run(setup, pecan::grid_lines(setup)).output, setup, points);

  setup.internal_nodes = pecan::internal_nodes(pecan::read_subckt(kit_cells, setup.cell));
  ASSERT_FALSE(setup.internal_nodes.empty());
  pecan::RunResult preset_run = run(setup, pecan::grid_lines(setup));
  EXPECT_EQ(preset_run.output.find("Nodeset on non-existent node"), std::string::npos) << preset_run.output;
  auto preset = pecan::read_points(preset_run.output, setup, points);
  for (const pecan::Point &point : points) {
    ASSERT_TRUE(plain.at(point.id).ok) << point.id;
    ASSERT_TRUE(preset.at(point.id).ok) << point.id;
    EXPECT_NEAR(preset.at(point.id).delay, plain.at(point.id).delay, 2e-3 * plain.at(point.id).delay) << point.id;
    EXPECT_NEAR(preset.at(point.id).slew, plain.at(point.id).slew, 2e-3 * plain.at(point.id).slew) << point.id;
  }
}

// A grid point listed on its own, told its edge from the grid's measurement
// and given four times the grid's stop time.
pecan::Point told_point(const pecan::CellSetup &setup, pecan::Point point, const pecan::PointResult &measured) {
  point.tstop = 4 * measured.tstop;
  point.tmax = measured.tmax;
  point.output_slew = measured.slew * setup.header.slew_derate;
  point.settle = measured.second_crossing - pecan::input_delay;
  return point;
}

pecan::PointResult run_listed(const pecan::CellSetup &setup, const pecan::Point &point) {
  return pecan::read_points(run(setup, pecan::point_lines(setup, {point})).output, setup, {point}).at(point.id);
}

// A listed point whose expected edge lies far from the real one misses its
// marked edge, runs again from its own crossings, and then gives the value
// of a point told where its edge is.
TEST(CompactDeck, MisplacedEdgeRunsAgain) {
  pecan::CellSetup setup = nand2_setup();
  std::vector<pecan::Point> points = pecan::sweep_points(setup);
  auto grid = pecan::read_points(run(setup, pecan::grid_lines(setup)).output, setup, points);
  const pecan::PointResult &measured = grid.at(points[5].id);
  ASSERT_TRUE(measured.ok) << measured.fault;
  pecan::Point told = told_point(setup, points[5], measured), misplaced = told;
  misplaced.settle *= 3;
  pecan::PointResult right = run_listed(setup, told), again = run_listed(setup, misplaced);
  ASSERT_TRUE(right.ok) << right.fault;
  ASSERT_TRUE(again.ok) << again.fault;
  EXPECT_EQ(right.runs, 1);
  EXPECT_GE(again.runs, 2);
  EXPECT_NEAR(again.delay, right.delay, 5e-3 * right.delay);
  EXPECT_NEAR(again.slew, right.slew, 5e-3 * right.slew);
}

// The marked edge ends a quarter of a slew and the margin (a tenth of the
// lag for a listed point) past the expected second crossing. An estimate
// that early by 0.4 slews and the margin leaves the crossing past the marks,
// so the point runs again; told exactly, or early by a tenth of a slew, it
// runs once.
TEST(CompactDeck, EdgeEndsAQuarterSlewPastTheSecondCrossing) {
  pecan::CellSetup setup = nand2_setup();
  std::vector<pecan::Point> points = pecan::sweep_points(setup);
  auto grid = pecan::read_points(run(setup, pecan::grid_lines(setup)).output, setup, points);
  const pecan::PointResult &measured = grid.at(points[5].id);
  ASSERT_TRUE(measured.ok) << measured.fault;
  pecan::Point told = told_point(setup, points[5], measured), early = told, inside = told;
  double ramp = pecan::full_ramp(setup.header, setup.grid.slews[told.slew_index],
                                 pecan::input_rises(setup.arcs[told.arc], told.output_rise));
  double lag = std::max(told.settle - ramp / 2, told.output_slew);
  early.settle -= 0.4 * told.output_slew + pecan::row_margin * lag;
  inside.settle -= 0.1 * told.output_slew;
  ASSERT_GT(*told.tstop, pecan::marked_steps * *told.tmax) << "the point must run marked";
  pecan::PointResult right = run_listed(setup, told), again = run_listed(setup, early),
                     once = run_listed(setup, inside);
  ASSERT_TRUE(right.ok) << right.fault;
  ASSERT_TRUE(again.ok) << again.fault;
  ASSERT_TRUE(once.ok) << once.fault;
  EXPECT_EQ(right.runs, 1);
  EXPECT_GE(again.runs, 2);
  EXPECT_EQ(once.runs, 1);
}

TEST(CompactDeck, MeasurementPastTheStopTimeFails) {
  pecan::CellSetup setup = nand2_setup();
  pecan::Point point = pecan::sweep_points(setup)[5];
  // 20 ps is over before the output has crossed anything
  point.tstop = 20e-12;
  point.tmax = 0.5e-12;
  auto results = pecan::read_points(run(setup, pecan::point_lines(setup, {point})).output, setup, {point});
  EXPECT_FALSE(results.at(point.id).ok);
}

}  // namespace

#include <gtest/gtest.h>

#include <string>

#include "characterise/characterise.h"
#include "characterise/decks.h"
#include "liberty/header.h"
#include "spice/inputs.h"
#include "spice/runner.h"
#include "spice/template.h"
#include "support.h"

namespace {

using pecan::test_support::TempDir;

const char *kit_typ = "/opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib";
const char *kit_cells = "/opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice";

// The kit's sg13g2_nand2_1 on two transitions and three loads, A switching
// with B high and B switching with A high.
pecan::CellSetup nand2_setup() {
  pecan::CellSetup setup;
  setup.cell = "sg13g2_nand2_1";
  setup.netlist = kit_cells;
  setup.ports = {"Y", "A", "B", "VDD", "VSS"};
  setup.roles.inputs = {"A", "B"};
  setup.roles.outputs = {"Y"};
  setup.output = "Y";
  setup.arcs = {{"A", {{"B", 1}}, "negative_unate"}, {"B", {{"A", 1}}, "negative_unate"}};
  setup.header = pecan::read_kit_header(kit_typ);
  setup.corner = {"tt", "mos_tt", 1.2, 25};
  setup.grid.base_slews = setup.grid.slews = {18.6e-12, 474.6e-12};
  setup.grid.base_loads = setup.grid.loads = {1e-15, 10e-15, 40e-15};
  return setup;
}

pecan::RunResult run(const pecan::CellSetup &setup, const std::string &control) {
  std::string deck = pecan::sweep_deck(
      pecan::read_text_file(std::string(PECAN_SOURCE_DIR) + "/templates/arc_sweep.cir"), setup, control,
      "* compact deck test");
  TempDir temp;
  pecan::RunResult result = pecan::run_deck(temp.path.string(), deck, pecan::kit_spice_env("/opt/pdk"));
  EXPECT_EQ(result.exit_code, 0) << result.output;
  return result;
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

  // the same points listed with the stop time and fine step the grid used,
  // their edge placed where the grid found it
  std::vector<pecan::Point> listed = {points[4], points[17]};
  for (pecan::Point &point : listed) {
    point.tstop = grid.at(point.id).tstop;
    point.tmax = grid.at(point.id).tmax;
    point.settle = grid.at(point.id).second_crossing - pecan::input_delay;
    point.output_slew = grid.at(point.id).slew * setup.header.slew_derate;
  }
  auto again = pecan::read_points(run(setup, pecan::point_lines(setup, listed)).output, setup, listed);
  for (const pecan::Point &point : listed) {
    ASSERT_TRUE(again.at(point.id).ok) << point.id;
    EXPECT_NEAR(again.at(point.id).delay, grid.at(point.id).delay, 1e-3 * grid.at(point.id).delay) << point.id;
    EXPECT_NEAR(again.at(point.id).slew, grid.at(point.id).slew, 1e-3 * grid.at(point.id).slew) << point.id;
  }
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

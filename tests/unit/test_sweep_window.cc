#include <gtest/gtest.h>

#include <cstdio>
#include <string>

#include "cell/analysis.h"
#include "cell/netlist.h"
#include "characterise/decks.h"
#include "spice/inputs.h"
#include "spice/kit.h"
#include "spice/runner.h"
#include "spice/template.h"
#include "support.h"

namespace {

using pecan::test_support::TempDir;

const std::string pdk_root = "/opt/pdk";

std::string six_digits(double value) {
  char buffer[32];
  std::snprintf(buffer, sizeof buffer, "%.6g", value);
  return buffer;
}

// sg13g2_or4_1, A falling with B, C and D low, at 2.5074 ns into 1 fF, run
// as a retry at 81.112 ns with a 3.05335 ps step. The old window end, a
// hundredth of a step before the stop time, prints as the stop time itself,
// and a find there fell outside the run.
pecan::CellSetup or4_setup() {
  pecan::KitCorner corner = pecan::kit_corner(pdk_root, "tt");
  pecan::CellSetup setup;
  setup.cell = "sg13g2_or4_1";
  setup.netlist = pecan::kit_cell_netlist(pdk_root);
  pecan::Subckt cell = pecan::read_subckt(setup.netlist, setup.cell);
  setup.ports = cell.ports;
  setup.roles = pecan::pin_roles(cell);
  setup.output = "X";
  setup.arcs = {{"A", {{"B", 0}, {"C", 0}, {"D", 0}}, "positive_unate"}};
  setup.grid.slews = setup.grid.base_slews = {2.5074e-9};
  setup.grid.loads = setup.grid.base_loads = {1e-15};
  setup.header = pecan::read_kit_header(corner.kit_library);
  setup.corner = pecan::corner_spec(corner, setup.header);
  setup.measure_capacitance = false;
  return setup;
}

TEST(SweepWindow, SettleAtTheStopTimeIsMeasured) {
  pecan::CellSetup setup = or4_setup();
  pecan::Point point;
  point.id = "a0fs0l0";
  point.output_rise = false;
  point.tstop = 8.1112e-8;
  point.tmax = 3.05335e-12;
  ASSERT_EQ(six_digits(*point.tstop - *point.tmax / 100), six_digits(*point.tstop));

  std::string deck = pecan::sweep_deck(pecan::read_text_file(std::string(PECAN_SOURCE_DIR) + "/templates/arc_sweep.cir"),
                                       setup, pecan::point_lines(setup, {point}), "* window test");
  TempDir temp;
  pecan::RunResult run = pecan::run_deck(temp.path.string(), deck, pecan::kit_spice_env(pdk_root));
  ASSERT_EQ(run.exit_code, 0) << run.output;
  pecan::PointResult result = pecan::read_points(run.output, setup, {point}).at(point.id);

  EXPECT_TRUE(result.ok) << result.fault << "\n" << run.output;
  EXPECT_EQ(result.window_end, result.tstop) << "the window ends at the last time point, which prints as the stop time";
  EXPECT_LT(result.out_end, 0.01 * setup.corner.vdd);
  EXPECT_GT(result.delay, 0);
  EXPECT_EQ(run.output.find("out of interval"), std::string::npos) << run.output;
}

}  // namespace

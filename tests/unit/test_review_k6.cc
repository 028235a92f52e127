#include <gtest/gtest.h>

#include <algorithm>
#include <cctype>
#include <cmath>
#include <iostream>
#include <regex>
#include <string>
#include <vector>

#include "cell/analysis.h"
#include "cell/netlist.h"
#include "characterise/characterise.h"
#include "characterise/decks.h"
#include "characterise/grid.h"
#include "characterise/report.h"
#include "liberty/header.h"
#include "spice/inputs.h"
#include "spice/runner.h"
#include "spice/template.h"
#include "kit_setups.h"
#include "support.h"

namespace {

using pecan::test_support::kit_cells;
using pecan::test_support::kit_typ;

// kit template loads of a drive-1 cell, fF
const std::vector<double> template_loads = {1, 23.4, 39, 64.8, 108, 180, 300};

pecan::RunResult run(const pecan::CellSetup &setup, const std::string &control) {
  return pecan::test_support::run_sweep_deck(setup, control);
}

std::string lowered(std::string text) {
  std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
  return text;
}

// Grid text of the cost report
TEST(ReviewK6, GridReportNamesTheLoadsTheSweepHolds) {
  std::vector<double> dense = pecan::dense_load_axis(template_loads);
  for (double midpoint : {31.2, 51.9, 86.4, 144.0, 240.0})
    EXPECT_EQ(std::count_if(dense.begin(), dense.end(), [&](double load) { return std::fabs(load - midpoint) < 1e-9; }),
              1)
        << midpoint;

  pecan::CellCost cost;
  cost.cell = "sg13g2_inv_1";
  std::string report = pecan::cost_report({{"tt", "", {cost}, {}, 100}}, "make lib", 100, "Wall time", 2);
  // the report must name the midpoints that the sweep holds
  EXPECT_NE(report.find("the midpoint of every interval on both axes"), std::string::npos)
      << report.substr(report.find("## Grid"), 600);
}

// Short-ramp marks
TEST(ReviewK6, ShortRampMarksCoverTheMiddleHalfOfTheRamp) {
  pecan::CellSetup setup = pecan::test_support::kit_nand2_setup({18.6e-12, 474.6e-12}, {1e-15, 10e-15});
  std::string lines = pecan::grid_lines(setup);
  std::smatch match;
  std::regex marks(R"(if ramp < slew_est\n\s*let marks = [0-9.e-]+ \+ ramp \* \(([0-9.]+) \+ ([0-9.]+) \* )"
                   R"(floor\(vector\((\d+)\) / 2\) / ([0-9.]+)\))");
  ASSERT_TRUE(std::regex_search(lines, match, marks)) << lines;
  double from = std::stod(match[1]), spacing = std::stod(match[2]) / std::stod(match[4]);
  int count = std::stoi(match[3]) / 2;
  double last = from + spacing * (count - 1);
  EXPECT_NEAR(from, 0.25, 1e-12);
  // decks.cc and the report put these marks over the middle half of the ramp
  EXPECT_GE(last, 0.75 - 1e-9) << "the last short-ramp mark falls at " << last << " of the ramp";
}

// Internal nodes of kit cells
TEST(ReviewK6, InternalNodesOfKitCellsAreTheNetsInsideThem) {
  std::vector<std::string> mux4 = pecan::internal_nodes(pecan::read_subckt(kit_cells, "sg13g2_mux4_1"));
  EXPECT_EQ(mux4.size(), 13u);
  pecan::Subckt cell = pecan::read_subckt(kit_cells, "sg13g2_mux4_1");
  for (const std::string &node : mux4) {
    EXPECT_TRUE(std::regex_match(node, std::regex("[A-Za-z][A-Za-z0-9_]*"))) << node;
    for (const std::string &port : cell.ports)
      EXPECT_NE(lowered(node), lowered(port)) << node;
  }
  EXPECT_TRUE(pecan::internal_nodes(pecan::read_subckt(kit_cells, "sg13g2_inv_1")).empty());
  EXPECT_TRUE(pecan::internal_nodes(pecan::read_subckt(kit_cells, "sg13g2_buf_8")).size() >= 1u);
}

// Internal energy against a fine run
// sg13g2_and2_1 A to X with B high, rising output, at 174 and 640.8 ps and
// loads up to 300 fF. In the library sweep the point at 640.8 ps and 300 fF
// read 4.611 fJ against 5.176 fJ from a run at a quarter of the fine step
// throughout (-10.9%); the code before the change read 5.194 fJ (+0.35%).
pecan::CellSetup and2_setup() {
  pecan::CellSetup setup;
  setup.cell = "sg13g2_and2_1";
  setup.netlist = kit_cells;
  setup.ports = {"X", "A", "B", "VDD", "VSS"};
  setup.internal_nodes = pecan::internal_nodes(pecan::read_subckt(kit_cells, setup.cell));
  setup.roles.inputs = {"A", "B"};
  setup.roles.outputs = {"X"};
  setup.output = "X";
  setup.arcs = {{"A", {{"B", 1}}, "positive_unate"}};
  setup.header = pecan::read_kit_header(kit_typ);
  setup.corner = {"tt", "mos_tt", 1.2, 25};
  setup.grid.base_slews = setup.grid.slews = {174e-12, 640.8e-12};
  setup.grid.base_loads = setup.grid.loads = {1e-15, 23.4e-15, 39e-15, 108e-15, 180e-15, 300e-15};
  setup.measure_capacitance = false;
  return setup;
}

double energy(const pecan::PointResult &result) {
  return pecan::internal_energy(true, result.charge, result.load_charge, 1.2, 0, 0, 0);
}

TEST(ReviewK6, RisingInternalEnergyAgreesWithAFineRun) {
  pecan::CellSetup setup = and2_setup();
  std::vector<pecan::Point> points = pecan::sweep_points(setup);
  auto marked = pecan::read_points(run(setup, pecan::grid_lines(setup)).output, setup, points);

  std::vector<pecan::Point> fine;
  for (pecan::Point point : points) {
    const pecan::PointResult &result = marked.at(point.id);
    if (!point.output_rise || setup.grid.loads[point.load_index] < 100e-15)
      continue;
    ASSERT_TRUE(result.ok) << point.id << " " << result.fault;
    fine.push_back(pecan::test_support::fine_reference(setup, point, result, result.window_end));
  }
  ASSERT_EQ(fine.size(), 6u);
  auto reference = pecan::read_points(run(setup, pecan::point_lines(setup, fine)).output, setup, fine);
  for (const pecan::Point &point : fine) {
    const pecan::PointResult &test = marked.at(point.id), &truth = reference.at(point.id);
    ASSERT_TRUE(truth.ok) << point.id << " " << truth.fault;
    double got = energy(test), want = energy(truth);
    std::cout << point.id << " marked " << got * 1e15 << " fJ, fine " << want * 1e15 << " fJ ("
              << 100 * (got / want - 1) << "%)\n";
    EXPECT_NEAR(got, want, 0.02 * std::fabs(want)) << point.id;
  }
}

}  // namespace

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "characterise/report.h"
#include "nldm/linear_fit.h"

namespace {

const std::vector<double> slews = {20e-12, 200e-12, 2e-9};
const std::vector<double> loads = {1e-15, 50e-15, 300e-15};

// D0 + D1*S + D2*C on the 3x3 grid; with the defaults the corners are 28 ps,
// 1224 ps, 424 ps and 1620 ps.
pecan::Table plane_table(double d0 = 20e-12, double d1 = 0.2, double d2 = 4e3,
                         const std::vector<double> &index_1 = slews, const std::vector<double> &index_2 = loads) {
  pecan::Table table;
  table.index_1 = index_1;
  table.index_2 = index_2;
  for (double slew : index_1)
    for (double load : index_2) table.values.push_back(d0 + d1 * slew + d2 * load);
  return table;
}

void expect_invalid(const pecan::Table &table, const std::string &part) {
  try {
    pecan::fit_plane(table);
    ADD_FAILURE() << "fitted although " << part;
  } catch (const std::invalid_argument &error) {
    EXPECT_NE(std::string(error.what()).find(part), std::string::npos) << error.what();
  }
}

// plane fit

TEST(LinearFit, ExactPlaneComesBack) {
  pecan::Table table = plane_table();
  pecan::LinearFit fit = pecan::fit_plane(table);
  EXPECT_NEAR(fit.d0, 20e-12, 20e-12 * 1e-9);
  EXPECT_NEAR(fit.d1, 0.2, 0.2 * 1e-9);
  EXPECT_NEAR(fit.d2, 4e3, 4e3 * 1e-9);
  EXPECT_LT(fit.worst.departure(), 1e-18);
}

TEST(LinearFit, BentCornerIsTheWorstDeparture) {
  pecan::Table table = plane_table();
  table.at(2, 0) += 50e-12;
  pecan::LinearFit fit = pecan::fit_plane(table);
  EXPECT_EQ(fit.worst.row, 2u);
  EXPECT_EQ(fit.worst.column, 0u);
  EXPECT_EQ(fit.worst.slew, 2e-9);
  EXPECT_EQ(fit.worst.load, 1e-15);
  EXPECT_EQ(fit.worst.table_value, table.at(2, 0));
  EXPECT_DOUBLE_EQ(fit.worst.fit_value, fit.at(2e-9, 1e-15));

  // least squares takes up part of the bend elsewhere
  EXPECT_GT(fit.worst.departure(), 20e-12);
  EXPECT_LT(fit.worst.departure(), 50e-12);
}

TEST(LinearFit, FewerThanThreePointsFail) {
  pecan::Table table;
  table.index_1 = {100e-12};
  table.index_2 = {1e-15, 10e-15};
  table.values = {30e-12, 40e-12};
  expect_invalid(table, "at least 3");
}

TEST(LinearFit, NotANumberFails) {
  pecan::Table table = plane_table();
  table.values[4] = NAN;
  expect_invalid(table, "row 2, column 2");
}

TEST(LinearFit, AllLoadsEqualFail) {
  expect_invalid(plane_table(20e-12, 0.2, 4e3, slews, {50e-15}), "load");
  expect_invalid(plane_table(20e-12, 0.2, 4e3, slews, {50e-15, 50e-15}), "load");
  expect_invalid(plane_table(20e-12, 0.2, 4e3, {1e-10, 1e-10}, loads), "input transition");
}

// monotonicity

TEST(TransitionDips, MonotonicTableHasNone) {
  EXPECT_TRUE(pecan::falling_with_transition(plane_table()).empty());
}

TEST(TransitionDips, DipAtSmallestLoad) {
  pecan::Table table = plane_table();
  table.at(1, 0) = 430e-12;  // above the 424 ps below it
  std::vector<pecan::TransitionDip> dips = pecan::falling_with_transition(table);
  ASSERT_EQ(dips.size(), 1u);
  EXPECT_EQ(dips[0].load, 1e-15);
  EXPECT_EQ(dips[0].slew, 200e-12);
  EXPECT_EQ(dips[0].next_slew, 2e-9);
  EXPECT_EQ(dips[0].value, 430e-12);
  EXPECT_EQ(dips[0].next_value, table.at(2, 0));
  EXPECT_NEAR(dips[0].drop(), 6e-12, 1e-18);
}

TEST(TransitionDips, FemtosecondAndPicosecondDipsInRowOrder) {
  // nanosecond delays: a 3 fs dip from row 1 at the middle load, and a
  // 40 ps dip from row 0 at the largest load
  pecan::Table table = plane_table(1e-9);
  table.at(2, 1) = table.at(1, 1) - 3e-15;
  table.at(1, 2) = table.at(0, 2) - 40e-12;
  std::vector<pecan::TransitionDip> dips = pecan::falling_with_transition(table);
  ASSERT_EQ(dips.size(), 2u);

  EXPECT_EQ(dips[0].row, 0u);
  EXPECT_EQ(dips[0].load, 300e-15);
  EXPECT_NEAR(dips[0].drop(), 40e-12, 1e-18);

  EXPECT_EQ(dips[1].row, 1u);
  EXPECT_EQ(dips[1].load, 50e-15);
  EXPECT_EQ(dips[1].slew, 200e-12);
  EXPECT_EQ(dips[1].next_slew, 2e-9);
  EXPECT_NEAR(dips[1].drop(), 3e-15, 1e-21);
}

TEST(TransitionDips, BadTableFails) {
  pecan::Table table = plane_table();
  table.values.pop_back();
  EXPECT_THROW(pecan::falling_with_transition(table), std::invalid_argument);
}

// report

std::vector<std::string> lines_of(const std::string &text) {
  std::vector<std::string> lines;
  std::istringstream in(text);
  for (std::string line; std::getline(in, line);) lines.push_back(line);
  return lines;
}

pecan::LibraryData tiny_library() {
  const std::vector<double> two_slews = {20e-12, 2e-9};
  pecan::TimingArc arc;
  arc.related_pin = "B";
  arc.timing_sense = "negative_unate";
  arc.when = "!A";
  arc.cell_rise = plane_table(20e-12, 0.2, 4e3, two_slews, loads);
  arc.rise_transition = plane_table(10e-12, 0.1, 6e3, two_slews, loads);
  arc.fall_transition = plane_table(8e-12, 0.08, 5e3, two_slews, loads);

  // corners 53.2 ps, 950.2 ps, 45.2 ps and 970 ps: an 8 ps dip at 1 fF
  arc.cell_fall = plane_table(50e-12, 0.01, 3e3, two_slews, loads);
  arc.cell_fall.at(1, 0) = 45.2e-12;

  pecan::OutputPin y;
  y.name = "Y";
  y.function = "!(A&B)";
  y.timing.push_back(arc);
  pecan::CellData cell;
  cell.name = "pecan_nand2";
  cell.outputs.push_back(y);
  pecan::LibraryData library;
  library.cells.push_back(cell);
  return library;
}

TEST(LinearFitReport, TinyLibrary) {
  pecan::PlaybackRow row;
  row.cell = "pecan_nand2";
  row.arc = "B->Y when !A";
  row.table = "cell_rise";
  row.slew = 100e-12;
  row.load = 20e-15;
  row.ngspice = 80e-12;
  row.table_value = 82e-12;
  row.linear_value = 76e-12;
  std::vector<std::string> lines = lines_of(pecan::linear_fit_report({{"tt", "", tiny_library(), {row}}}, "pecan fit"));

  ASSERT_GE(lines.size(), 3u);
  EXPECT_EQ(lines[0], "# Linear model and monotonicity");
  EXPECT_EQ(lines[2], "Generated by `pecan fit`; do not edit.");

  // one fit row per table, before the monotonicity section
  int fit_rows = 0;
  for (const std::string &line : lines) {
    if (line == "### Monotonicity") break;
    if (line.rfind("| pecan_nand2 | B->Y when !A | ", 0) == 0) ++fit_rows;
  }
  EXPECT_EQ(fit_rows, 4);

  std::vector<std::string> expected = {
      "| pecan_nand2 | B->Y when !A | cell_fall | 1.00 | 20.0 | 2000.0 | 53.200 | 45.200 | 8 |",
      // (82 - 80) / 80 = 2.50 % and (76 - 80) / 80 = -5.00 %
      "| pecan_nand2 | B->Y when !A | cell_rise | 100.0 | 20.00 | 80.000 | 82.000 | 2.50 | 76.000 | -5.00 |"};
  for (const std::string &line : expected) EXPECT_NE(std::find(lines.begin(), lines.end(), line), lines.end()) << line;
}

TEST(LinearFitReport, NoDipsAndNoPlayback) {
  pecan::LibraryData library = tiny_library();
  library.cells[0].outputs[0].timing[0].cell_fall = plane_table(50e-12, 0.01, 3e3, {20e-12, 2e-9}, loads);
  std::string text = pecan::linear_fit_report({{"tt", "", library, {}}}, "pecan fit");
  EXPECT_NE(text.find("No delay table falls with rising input transition."), std::string::npos) << text;
  EXPECT_NE(text.find("No playback points were run."), std::string::npos) << text;
}

}  // namespace

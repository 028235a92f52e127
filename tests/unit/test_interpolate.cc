// Lookups on the first cell_rise table of the NLDM reference note. The table
// is used in its own units (ns and pF) because interpolation does not care
// about units and the grid values then compare exactly.
#include <gtest/gtest.h>

#include <cmath>
#include <limits>
#include <stdexcept>

#include "liberty/parser.h"
#include "nldm/table.h"

namespace pecan {
namespace {

const double tolerance = 1e-12;

// index_1 (ns)   0.1      0.3      0.7
// index_2 (pF)   0.16     0.35     1.43
// values   0.1:  0.0513   0.1537   0.5280
//          0.3:  0.1018   0.2327   0.6476
//          0.7:  0.1334   0.2973   0.7252
Table reference_table() {
  std::string path = std::string(PECAN_SOURCE_DIR) + "/tests/fixtures/reference_note_cell_rise.lib";
  liberty::Group root = liberty::parse_file(path);
  std::vector<const liberty::Group *> groups = root.groups_of("cell_rise");
  if (groups.size() != 1) throw std::runtime_error(path + ": expected one cell_rise group");
  const liberty::Group &group = *groups.front();

  Table table;
  table.index_1 = liberty::parse_number_list(group.attribute("index_1")->values.at(0), path);
  table.index_2 = liberty::parse_number_list(group.attribute("index_2")->values.at(0), path);
  for (const std::string &row : group.attribute("values")->values)
    for (double value : liberty::parse_number_list(row, path)) table.values.push_back(value);
  return table;
}

TEST(Interpolate, FixtureHasDistinctCorners) {
  Table table = reference_table();
  ASSERT_EQ(table.rows(), 3u);
  ASSERT_EQ(table.cols(), 3u);
  check_table(table);
  EXPECT_EQ(table.at(0, 0), 0.0513);
  EXPECT_EQ(table.at(0, 2), 0.5280);
  EXPECT_EQ(table.at(2, 0), 0.1334);
  EXPECT_EQ(table.at(2, 2), 0.7252);
}

TEST(Interpolate, GridPointIsExact) {
  Lookup lookup = interpolate(reference_table(), 0.3, 0.16);
  EXPECT_EQ(lookup.value, 0.1018);
  EXPECT_FALSE(lookup.extrapolated);
}

TEST(Interpolate, OffGridInBothAxes) {
  Table table = reference_table();

  // dx1 = (0.15-0.1)/(0.3-0.1) = 0.25, dx2 = (0.3025-0.16)/(0.35-0.16) = 0.1425/0.19 = 0.75
  // row 0.1: 0.0513 + 0.75*(0.1537-0.0513) = 0.0513 + 0.0768 = 0.1281
  // row 0.3: 0.1018 + 0.75*(0.2327-0.1018) = 0.1018 + 0.098175 = 0.199975
  // 0.1281 + 0.25*(0.199975-0.1281) = 0.1281 + 0.01796875 = 0.14606875
  Lookup lookup = interpolate(table, 0.15, 0.3025);
  EXPECT_NEAR(lookup.value, 0.14606875, tolerance);
  EXPECT_FALSE(lookup.extrapolated);

  // The same fractions swapped between the axes.
  // dx1 = (0.25-0.1)/0.2 = 0.75, dx2 = (0.2075-0.16)/0.19 = 0.0475/0.19 = 0.25
  // row 0.1: 0.0513 + 0.25*0.1024 = 0.0769
  // row 0.3: 0.1018 + 0.25*0.1309 = 0.134525
  // 0.0769 + 0.75*(0.134525-0.0769) = 0.0769 + 0.04321875 = 0.12011875
  lookup = interpolate(table, 0.25, 0.2075);
  EXPECT_NEAR(lookup.value, 0.12011875, tolerance);
  EXPECT_FALSE(lookup.extrapolated);
}

TEST(Interpolate, LastIntervalOfEachAxis) {
  Table table = reference_table();

  // transition: (0.5-0.3)/(0.7-0.3) = 0.5, so 0.1018 + 0.5*(0.1334-0.1018) = 0.1018 + 0.0158 = 0.1176
  EXPECT_NEAR(interpolate(table, 0.5, 0.16).value, 0.1176, tolerance);

  // load: (0.89-0.35)/(1.43-0.35) = 0.54/1.08 = 0.5, so 0.1537 + 0.5*(0.5280-0.1537) = 0.1537 + 0.18715 = 0.34085
  EXPECT_NEAR(interpolate(table, 0.1, 0.89).value, 0.34085, tolerance);

  // both: dx1 = (0.4-0.3)/0.4 = 0.25, dx2 = (1.16-0.35)/1.08 = 0.81/1.08 = 0.75
  // row 0.3: 0.2327 + 0.75*(0.6476-0.2327) = 0.2327 + 0.311175 = 0.543875
  // row 0.7: 0.2973 + 0.75*(0.7252-0.2973) = 0.2973 + 0.320925 = 0.618225
  // 0.543875 + 0.25*(0.618225-0.543875) = 0.543875 + 0.0185875 = 0.5624625
  Lookup lookup = interpolate(table, 0.4, 1.16);
  EXPECT_NEAR(lookup.value, 0.5624625, tolerance);
  EXPECT_FALSE(lookup.extrapolated);
}

TEST(Interpolate, LastGridCornerIsNotExtrapolated) {
  Table table = reference_table();
  Lookup lookup = interpolate(table, 0.7, 1.43);
  EXPECT_NEAR(lookup.value, 0.7252, tolerance);
  EXPECT_FALSE(lookup.extrapolated);

  EXPECT_TRUE(interpolate(table, 0.7 + 1e-9, 1.43).extrapolated);
  EXPECT_TRUE(interpolate(table, 0.7, 1.43 + 1e-9).extrapolated);
  EXPECT_TRUE(interpolate(table, 0.1 - 1e-9, 0.16).extrapolated);
  EXPECT_TRUE(interpolate(table, 0.1, 0.16 - 1e-9).extrapolated);
}

TEST(Interpolate, ExtrapolatesFromFirstAndLastInterval) {
  Table table = reference_table();

  // below transition, first interval: (0-0.1)/(0.3-0.1) = -0.5
  // 0.0513 - 0.5*(0.1018-0.0513) = 0.0513 - 0.02525 = 0.02605
  Lookup lookup = interpolate(table, 0.0, 0.16);
  EXPECT_NEAR(lookup.value, 0.02605, tolerance);
  EXPECT_TRUE(lookup.extrapolated);

  // above transition, last interval: (0.9-0.3)/(0.7-0.3) = 1.5
  // 0.1018 + 1.5*(0.1334-0.1018) = 0.1018 + 0.0474 = 0.1492
  lookup = interpolate(table, 0.9, 0.16);
  EXPECT_NEAR(lookup.value, 0.1492, tolerance);
  EXPECT_TRUE(lookup.extrapolated);

  // below load, first interval: (0.065-0.16)/(0.35-0.16) = -0.095/0.19 = -0.5
  // 0.1018 - 0.5*(0.2327-0.1018) = 0.1018 - 0.06545 = 0.03635
  lookup = interpolate(table, 0.3, 0.065);
  EXPECT_NEAR(lookup.value, 0.03635, tolerance);
  EXPECT_TRUE(lookup.extrapolated);

  // above load, last interval: (1.97-0.35)/(1.43-0.35) = 1.62/1.08 = 1.5
  // 0.2327 + 1.5*(0.6476-0.2327) = 0.2327 + 0.62235 = 0.85505
  lookup = interpolate(table, 0.3, 1.97);
  EXPECT_NEAR(lookup.value, 0.85505, tolerance);
  EXPECT_TRUE(lookup.extrapolated);

  // above both: dx1 = 1.5, dx2 = 1.5 on the last intervals
  // row 0.3: 0.85505 (above), row 0.7: 0.2973 + 1.5*(0.7252-0.2973) = 0.2973 + 0.64185 = 0.93915
  // 0.85505 + 1.5*(0.93915-0.85505) = 0.85505 + 0.12615 = 0.9812
  lookup = interpolate(table, 0.9, 1.97);
  EXPECT_NEAR(lookup.value, 0.9812, tolerance);
  EXPECT_TRUE(lookup.extrapolated);
}

TEST(Interpolate, NonFinitePointThrows) {
  Table table = reference_table();
  EXPECT_THROW(interpolate(table, std::nan(""), 0.16), std::invalid_argument);
  EXPECT_THROW(interpolate(table, 0.3, std::numeric_limits<double>::infinity()), std::invalid_argument);
}

TEST(CheckTable, NonIncreasingAxisThrows) {
  Table table = reference_table();
  table.index_1 = {0.1, 0.7, 0.3};
  EXPECT_THROW(check_table(table), std::invalid_argument);
  EXPECT_THROW(interpolate(table, 0.3, 0.16), std::invalid_argument);

  table = reference_table();
  table.index_2 = {0.16, 0.16, 1.43};
  try {
    check_table(table);
    FAIL() << "a repeated load point was accepted";
  } catch (const std::invalid_argument &error) {
    EXPECT_NE(std::string(error.what()).find("index_2"), std::string::npos) << error.what();
  }
}

TEST(CheckTable, SizeMismatchThrows) {
  Table table = reference_table();
  table.values.pop_back();
  EXPECT_THROW(check_table(table), std::invalid_argument);

  table = reference_table();
  table.values.push_back(0.8);
  EXPECT_THROW(check_table(table), std::invalid_argument);
}

TEST(CheckTable, OnePointAxisThrows) {
  Table table;
  table.index_1 = {0.1};
  table.index_2 = {0.16, 0.35};
  table.values = {0.05, 0.15};
  EXPECT_THROW(check_table(table), std::invalid_argument);

  // two points on each axis is the smallest table
  table.index_1 = {0.1, 0.3};
  table.values = {0.05, 0.15, 0.10, 0.23};
  EXPECT_NO_THROW(check_table(table));

  table.index_2 = {0.16};
  table.values = {0.05, 0.10};
  EXPECT_THROW(check_table(table), std::invalid_argument);
}

TEST(CheckTable, NonFiniteValueThrows) {
  Table table = reference_table();
  table.at(1, 2) = std::nan("");
  EXPECT_THROW(check_table(table), std::invalid_argument);
}

}  // namespace
}  // namespace pecan

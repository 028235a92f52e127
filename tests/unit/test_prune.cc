#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <functional>
#include <stdexcept>

#include "nldm/prune.h"

namespace {

// Base breakpoints 0, 1, 2 (rows) and 0, 10, 20 (columns), with midpoints and
// quarter points added as the characterisation grid does.
const std::vector<double> base_rows = {0, 1, 2};
const std::vector<double> base_cols = {0, 10, 20};
const std::vector<double> dense_rows = {0, 0.5, 1, 1.5, 2};
const std::vector<double> dense_cols = {0, 2.5, 5, 7.5, 10, 15, 20};

pecan::Table dense_table(const std::function<double(double, double)> &value) {
  pecan::Table table;
  table.index_1 = dense_rows;
  table.index_2 = dense_cols;
  for (double row : dense_rows)
    for (double col : dense_cols)
      table.values.push_back(value(row, col));
  return table;
}

// delays of about a nanosecond, so the relative limit (25 ps) governs
double plane(double row, double col) { return 1e-9 + 2e-10 * row + 3e-11 * col; }

TEST(Prune, PlaneKeepsOnlyBaseBreakpoints) {
  pecan::Table table = pecan::prune(dense_table(plane), base_rows, base_cols);
  EXPECT_EQ(table.index_1, base_rows);
  EXPECT_EQ(table.index_2, base_cols);
  EXPECT_DOUBLE_EQ(table.at(2, 2), plane(2, 20));
}

TEST(Prune, BentRowKeepsOnlyThatRow) {
  // the row at 1.5 sits 10% above the plane at every load
  auto bent = [](double row, double col) { return plane(row, col) * (row == 1.5 ? 1.1 : 1.0); };
  pecan::Table table = pecan::prune(dense_table(bent), base_rows, base_cols);
  EXPECT_EQ(table.index_1, (std::vector<double>{0, 1, 1.5, 2}));
  EXPECT_EQ(table.index_2, base_cols);
  EXPECT_LE(pecan::worst_miss(table, dense_table(bent)), 1.0);
}

TEST(Prune, BentColumnKeepsOnlyThatColumn) {
  auto bent = [](double row, double col) { return plane(row, col) * (col == 15 ? 0.9 : 1.0); };
  pecan::Table table = pecan::prune(dense_table(bent), base_rows, base_cols);
  EXPECT_EQ(table.index_1, base_rows);
  EXPECT_EQ(table.index_2, (std::vector<double>{0, 10, 15, 20}));
}

// One dropped point sits off the plane by a share of the relative limit,
// which is taken of the simulated value.
pecan::Table bumped(double share_of_limit) {
  return dense_table([&](double row, double col) {
    double value = plane(row, col);
    return row == 0.5 && col == 5 ? value / (1 - 0.025 * share_of_limit) : value;
  });
}

TEST(Prune, RelativeLimitJustInsideDrops) {
  pecan::Table table = pecan::prune(bumped(0.99), base_rows, base_cols);
  EXPECT_EQ(table.index_1, base_rows);
  EXPECT_EQ(table.index_2, base_cols);
}

TEST(Prune, RelativeLimitJustOutsideKeeps) {
  // a lone point off the plane needs both its row and its column back
  pecan::Table table = pecan::prune(bumped(1.01), base_rows, base_cols);
  EXPECT_EQ(table.index_1, (std::vector<double>{0, 0.5, 1, 2}));
  EXPECT_EQ(table.index_2, (std::vector<double>{0, 5, 10, 20}));
  EXPECT_LE(pecan::worst_miss(table, bumped(1.01)), 1.0);
}

// Delays of about 10 ps, where the 1 ps limit governs; one point is off by
// just under or just over 1 ps.
pecan::Table small_bumped(double picoseconds) {
  return dense_table([&](double row, double col) {
    double value = 10e-12 + 1e-12 * row + 0.1e-12 * col;
    return row == 1.5 && col == 15 ? value + picoseconds * 1e-12 : value;
  });
}

TEST(Prune, AbsoluteLimitJustInsideDrops) {
  pecan::Table table = pecan::prune(small_bumped(0.99), base_rows, base_cols);
  EXPECT_EQ(table.index_1, base_rows);
  EXPECT_EQ(table.index_2, base_cols);
}

TEST(Prune, AbsoluteLimitJustOutsideKeeps) {
  pecan::Table table = pecan::prune(small_bumped(-1.01), base_rows, base_cols);
  EXPECT_EQ(table.index_1, (std::vector<double>{0, 1, 1.5, 2}));
  EXPECT_EQ(table.index_2, (std::vector<double>{0, 10, 15, 20}));
  EXPECT_LE(pecan::worst_miss(table, small_bumped(-1.01)), 1.0);
}

TEST(Prune, BowOverTheFirstLoadIntervalMeetsTheLimitEverywhere) {
  // a 50 ps bow over 0 to 10 on a 1 ns plane: dropping each quarter point
  // against its own neighbours alone would drop too many
  auto bow = [](double row, double col) {
    return plane(row, col) + (col < 10 ? 50e-12 * col * (10 - col) / 25 : 0.0);
  };
  pecan::Table dense = dense_table(bow);
  pecan::Table table = pecan::prune(dense, base_rows, base_cols);
  EXPECT_LE(pecan::worst_miss(table, dense), 1.0);
  EXPECT_GT(table.index_2.size(), base_cols.size());
}

TEST(Prune, EveryAddedBreakpointIsNeeded) {
  auto bow = [](double row, double col) {
    return plane(row, col) * (1 + 0.08 * std::sin(col) * std::cos(2 * row));
  };
  pecan::Table dense = dense_table(bow);
  pecan::Table table = pecan::prune(dense, base_rows, base_cols);
  ASSERT_LE(pecan::worst_miss(table, dense), 1.0);
  ASSERT_GT(table.index_1.size() + table.index_2.size(), base_rows.size() + base_cols.size());

  // taking out any one added breakpoint breaks the limit
  auto smaller_without = [&](bool row_axis, double value) {
    pecan::Table smaller;
    for (double x : table.index_1)
      if (!(row_axis && x == value))
        smaller.index_1.push_back(x);
    for (double x : table.index_2)
      if (row_axis || x != value)
        smaller.index_2.push_back(x);
    for (double row : smaller.index_1)
      for (double col : smaller.index_2)
        smaller.values.push_back(bow(row, col));
    return smaller;
  };
  for (bool row_axis : {true, false}) {
    const std::vector<double> &kept = row_axis ? table.index_1 : table.index_2;
    const std::vector<double> &base = row_axis ? base_rows : base_cols;
    for (double value : kept) {
      if (std::find(base.begin(), base.end(), value) == base.end()) {
        EXPECT_GT(pecan::worst_miss(smaller_without(row_axis, value), dense), 1.0)
            << (row_axis ? "row " : "column ") << value;
      }
    }
  }
}

TEST(Prune, MissRatioTakesTheLargerLimit) {
  pecan::PruneLimit limit;
  // 2.5% of 100 ps is 2.5 ps, above 1 ps
  EXPECT_NEAR(pecan::miss_ratio(102.5e-12, 100e-12, limit), 1.0, 1e-9);
  // 2.5% of 10 ps is 0.25 ps, below 1 ps
  EXPECT_NEAR(pecan::miss_ratio(9e-12, 10e-12, limit), 1.0, 1e-9);
}

TEST(Prune, BaseBreakpointOffTheDenseAxisFails) {
  EXPECT_THROW(pecan::prune(dense_table(plane), {0, 1.2, 2}, base_cols), std::invalid_argument);
  EXPECT_THROW(pecan::prune(dense_table(plane), {0}, base_cols), std::invalid_argument);
  EXPECT_THROW(pecan::prune(dense_table(plane), {0, 0, 2}, base_cols), std::invalid_argument);
  EXPECT_THROW(pecan::prune(dense_table(plane), base_rows, {0, 20, 10}), std::invalid_argument);
}

TEST(Prune, GarbledTableFails) {
  pecan::Table table = dense_table(plane);
  table.values[3] = NAN;
  EXPECT_THROW(pecan::prune(table, base_rows, base_cols), std::invalid_argument);
  table = dense_table(plane);
  table.values.pop_back();
  EXPECT_THROW(pecan::prune(table, base_rows, base_cols), std::invalid_argument);
  pecan::PruneLimit zero;
  zero.relative = 0;
  EXPECT_THROW(pecan::prune(dense_table(plane), base_rows, base_cols, zero), std::invalid_argument);
  auto broken = [](std::size_t i, std::size_t) { return i == 2 ? NAN : 1e-9; };
  EXPECT_THROW(pecan::prune(dense_table(plane), base_rows, base_cols, {}, broken), std::invalid_argument);
}

}  // namespace

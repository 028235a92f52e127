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

// A written table of the plane on the base breakpoints and the dense row
// 1.5 and column 15, so that its cells from 1.5 and from 15 on are single
// cells of the dense grid too.
const std::vector<double> written_rows = {0, 1, 1.5, 2};
const std::vector<double> written_cols = {0, 10, 15, 20};

pecan::Table plane_table(const std::vector<double> &rows, const std::vector<double> &cols) {
  pecan::Table table;
  table.index_1 = rows;
  table.index_2 = cols;
  for (double row : rows)
    for (double col : cols)
      table.values.push_back(plane(row, col));
  return table;
}

// A bump that is zero on the edges of one cell and outside it, and at the
// cell's centre misses the plane by `share` of the relative limit.
struct Bump {
  double row_low, row_high, col_low, col_high, share;
  double operator()(double row, double col) const {
    if (row <= row_low || row >= row_high || col <= col_low || col >= col_high)
      return 0;
    double shape = std::sin(M_PI * (row - row_low) / (row_high - row_low)) *
                   std::sin(M_PI * (col - col_low) / (col_high - col_low));
    double centre = plane(0.5 * (row_low + row_high), 0.5 * (col_low + col_high));
    // the bump is share * 2.5% of the simulated value, centre + bump
    return shape * 0.025 * share * centre / (1 - 0.025 * share);
  }
};

std::function<double(double, double)> with_bumps(std::vector<Bump> bumps) {
  return [bumps](double row, double col) {
    double value = plane(row, col);
    for (const Bump &bump : bumps)
      value += bump(row, col);
    return value;
  };
}

TEST(Centres, EveryCellOfTheGridHasItsCentre) {
  std::vector<pecan::Centre> centres = pecan::cell_centres(plane_table(base_rows, base_cols));
  ASSERT_EQ(centres.size(), 4u);
  EXPECT_DOUBLE_EQ(centres[1].slew, 0.5);
  EXPECT_DOUBLE_EQ(centres[1].load, 15);
  EXPECT_DOUBLE_EQ(centres[1].load_low, 10);
  EXPECT_DOUBLE_EQ(centres[1].load_high, 20);
  EXPECT_DOUBLE_EQ(centres[2].slew, 1.5);
  EXPECT_DOUBLE_EQ(centres[2].load, 5);
}

TEST(Centres, MissBetweenDensePointsGetsABreakpointThere) {
  auto simulated = with_bumps({{1.5, 2, 15, 20, 1.01}});
  pecan::Table dense = dense_table(simulated);
  pecan::Table written = plane_table(written_rows, written_cols);

  // the bump is zero at every dense point
  EXPECT_LE(pecan::worst_miss(written, dense), 1.0);
  EXPECT_EQ(pecan::prune(dense, written_rows, written_cols).index_1, written_rows);

  std::vector<pecan::CentreMiss> misses = pecan::centre_misses(written, simulated);
  ASSERT_EQ(misses.size(), 1u);
  EXPECT_NEAR(misses[0].ratio, 1.01, 1e-9);
  EXPECT_DOUBLE_EQ(misses[0].centre.slew, 1.75);
  EXPECT_DOUBLE_EQ(misses[0].centre.load, 17.5);

  pecan::AxisAdditions added = pecan::centre_breakpoints(misses, dense_rows, dense_cols);
  EXPECT_EQ(added.slews, (std::vector<double>{1.75}));
  EXPECT_EQ(added.loads, (std::vector<double>{17.5}));

  // the grown dense grid, pruned again keeping the written breakpoints
  pecan::Table grown;
  grown.index_1 = pecan::merged_axis(dense_rows, added.slews);
  grown.index_2 = pecan::merged_axis(dense_cols, added.loads);
  for (double row : grown.index_1)
    for (double col : grown.index_2)
      grown.values.push_back(simulated(row, col));
  pecan::Table again = pecan::prune(grown, written_rows, written_cols);
  EXPECT_EQ(again.index_1, (std::vector<double>{0, 1, 1.5, 1.75, 2}));
  EXPECT_EQ(again.index_2, (std::vector<double>{0, 10, 15, 17.5, 20}));
  EXPECT_DOUBLE_EQ(pecan::interpolate(again, 1.75, 17.5).value, simulated(1.75, 17.5));
  EXPECT_TRUE(pecan::centre_misses(again, simulated).empty());
}

TEST(Centres, CentreOnADenseRowAddsOnlyItsLoad) {
  // the written cell spans two dense rows, so its centre's row is simulated already
  auto simulated = with_bumps({{1, 2, 15, 20, 1.5}});
  std::vector<pecan::CentreMiss> misses =
      pecan::centre_misses(plane_table({0, 1, 2}, written_cols), simulated);
  ASSERT_EQ(misses.size(), 1u);
  pecan::AxisAdditions added = pecan::centre_breakpoints(misses, dense_rows, dense_cols);
  EXPECT_TRUE(added.slews.empty());
  EXPECT_EQ(added.loads, (std::vector<double>{17.5}));
}

TEST(Centres, CentreJustInsideTheLimitGetsNone) {
  auto simulated = with_bumps({{1.5, 2, 15, 20, 0.99}});
  std::vector<pecan::CentreMiss> misses = pecan::centre_misses(plane_table(written_rows, written_cols), simulated);
  EXPECT_TRUE(misses.empty());
  EXPECT_TRUE(pecan::centre_breakpoints(misses, dense_rows, dense_cols).empty());
}

TEST(Centres, WorstMissIsFixedFirstInEitherOrder) {
  // Two misses in one row band: the worse one's load is taken, and the
  // other waits, because the new row splits its cell as well.
  pecan::Table written = plane_table(written_rows, {0, 10, 12.5, 15, 17.5, 20});
  auto left_worse = with_bumps({{1.5, 2, 12.5, 15, 3}, {1.5, 2, 15, 17.5, 2}});
  auto right_worse = with_bumps({{1.5, 2, 12.5, 15, 2}, {1.5, 2, 15, 17.5, 3}});
  std::vector<pecan::CentreMiss> left = pecan::centre_misses(written, left_worse);
  std::vector<pecan::CentreMiss> right = pecan::centre_misses(written, right_worse);
  ASSERT_EQ(left.size(), 2u);
  ASSERT_EQ(right.size(), 2u);
  EXPECT_DOUBLE_EQ(left[0].centre.load, 13.75);
  EXPECT_DOUBLE_EQ(right[0].centre.load, 16.25);

  for (bool reversed : {false, true}) {
    std::vector<pecan::CentreMiss> first = left, second = right;
    if (reversed) {
      std::swap(first[0], first[1]);
      std::swap(second[0], second[1]);
    }
    pecan::AxisAdditions from_left = pecan::centre_breakpoints(first, dense_rows, dense_cols);
    pecan::AxisAdditions from_right = pecan::centre_breakpoints(second, dense_rows, dense_cols);
    EXPECT_EQ(from_left.slews, (std::vector<double>{1.75}));
    EXPECT_EQ(from_left.loads, (std::vector<double>{13.75}));
    EXPECT_EQ(from_right.slews, (std::vector<double>{1.75}));
    EXPECT_EQ(from_right.loads, (std::vector<double>{16.25}));

    pecan::sort_worst_first(first);
    EXPECT_DOUBLE_EQ(first[0].centre.load, 13.75);
  }
}

TEST(Centres, MissesInSeparateBandsAreAllTaken) {
  auto simulated = with_bumps({{1, 1.5, 0, 10, 3}, {1.5, 2, 15, 20, 2}});
  std::vector<pecan::CentreMiss> misses = pecan::centre_misses(plane_table(written_rows, written_cols), simulated);
  ASSERT_EQ(misses.size(), 2u);
  pecan::AxisAdditions added = pecan::centre_breakpoints(misses, dense_rows, dense_cols);
  // 5 is a dense column already
  EXPECT_EQ(added.slews, (std::vector<double>{1.25, 1.75}));
  EXPECT_EQ(added.loads, (std::vector<double>{17.5}));
}

TEST(Centres, MissingOrGarbledCentreValueFails) {
  pecan::Table written = plane_table(written_rows, written_cols);
  auto not_a_number = [](double row, double col) { return row == 1.75 && col == 17.5 ? NAN : plane(row, col); };
  EXPECT_THROW(pecan::centre_misses(written, not_a_number), std::runtime_error);
  auto missing = [](double row, double col) -> double {
    if (row == 0.5 && col == 5)
      throw std::runtime_error("no measured value");
    return plane(row, col);
  };
  EXPECT_THROW(pecan::centre_misses(written, missing), std::runtime_error);
}

}  // namespace

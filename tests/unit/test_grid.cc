#include <gtest/gtest.h>

#include <stdexcept>

#include "characterise/grid.h"
#include "liberty/header.h"

namespace {

const char *kit_typ = "/opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib";

TEST(Grid, DenseAxisAddsMidpoints) {
  std::vector<double> dense = pecan::dense_axis({1, 2, 4});
  ASSERT_EQ(dense.size(), 5u);
  EXPECT_DOUBLE_EQ(dense[1], 1.5);
  EXPECT_DOUBLE_EQ(dense[3], 3.0);
  EXPECT_THROW(pecan::dense_axis({1}), std::invalid_argument);
  EXPECT_THROW(pecan::dense_axis({1, 1}), std::invalid_argument);
  EXPECT_THROW(pecan::dense_axis({2, 1}), std::invalid_argument);
}

TEST(Grid, DenseLoadAxisQuartersFirstTwoIntervals) {
  // 1 to 23.4 fF is split in eight, the rest in two
  std::vector<double> loads = pecan::dense_load_axis({1, 23.4, 39, 64.8});
  std::vector<double> expected = {1, 3.8, 6.6, 9.4, 12.2, 15, 17.8, 20.6, 23.4, 31.2, 39, 51.9, 64.8};
  ASSERT_EQ(loads.size(), expected.size());
  for (std::size_t i = 0; i < loads.size(); ++i)
    EXPECT_NEAR(loads[i], expected[i], 1e-9) << i;
  EXPECT_THROW(pecan::dense_load_axis({1}), std::invalid_argument);
}

TEST(Grid, Buf8LoadAxisReachesKitAxis) {
  pecan::KitHeader header = pecan::read_kit_header(kit_typ);
  std::vector<double> loads = pecan::scaled_load_axis(header, 8);
  ASSERT_EQ(loads.size(), 7u);
  EXPECT_NEAR(loads.back(), 2.4e-12, 1e-18);
  // the smallest load is not scaled, as in the kit's own tables
  EXPECT_NEAR(loads.front(), 1e-15, 1e-21);
  EXPECT_NEAR(loads[1], 8 * 23.4e-15, 1e-20);
  EXPECT_NO_THROW(pecan::check_load_axis("sg13g2_buf_8", loads, pecan::kit_load_axis(kit_typ, "sg13g2_buf_8"), kit_typ));
  pecan::Grid grid = pecan::dense_grid(header, 8);
  EXPECT_EQ(grid.slews.size(), 13u);
  EXPECT_EQ(grid.loads.size(), 19u);
  EXPECT_NEAR(grid.loads.back(), 2.4e-12, 1e-18);
}

TEST(Grid, DriveOneLoadAxisMatchesKit) {
  pecan::KitHeader header = pecan::read_kit_header(kit_typ);
  std::vector<double> loads = pecan::scaled_load_axis(header, 1);
  EXPECT_NEAR(loads.back(), 0.3e-12, 1e-18);
  EXPECT_NO_THROW(pecan::check_load_axis("sg13g2_nand3_1", loads, pecan::kit_load_axis(kit_typ, "sg13g2_nand3_1"), kit_typ));
  // a21oi_2 is drive 2, so the drive-1 axis must be refused against it
  EXPECT_THROW(pecan::check_load_axis("sg13g2_a21oi_2", loads, pecan::kit_load_axis(kit_typ, "sg13g2_a21oi_2"), kit_typ),
               std::runtime_error);
  EXPECT_NO_THROW(pecan::check_load_axis("sg13g2_a21oi_2", pecan::scaled_load_axis(header, 2),
                                         pecan::kit_load_axis(kit_typ, "sg13g2_a21oi_2"), kit_typ));
}

TEST(Grid, LoadAxisCheckLimits) {
  std::vector<double> kit = {1e-15, 2e-15};
  // just inside and just past the relative tolerance of 1e-6
  EXPECT_NO_THROW(pecan::check_load_axis("c", {1e-15 * (1 + 0.9e-6), 2e-15}, kit, "k"));
  EXPECT_THROW(pecan::check_load_axis("c", {1e-15 * (1 + 1.1e-6), 2e-15}, kit, "k"), std::runtime_error);
  EXPECT_THROW(pecan::check_load_axis("c", {1e-15}, kit, "k"), std::runtime_error);
  // a cell the kit does not ship has no axis to agree with
  EXPECT_NO_THROW(pecan::check_load_axis("c", {1e-15}, {}, "k"));
  EXPECT_THROW(pecan::scaled_load_axis(pecan::KitHeader{}, 0), std::invalid_argument);
}

}  // namespace

#include <gtest/gtest.h>

#include <cmath>
#include <sstream>
#include <stdexcept>

#include "characterise/characterise.h"
#include "characterise/decks.h"
#include "liberty/parser.h"
#include "liberty/writer.h"
#include "spice/template.h"

namespace {

// 30 fC drawn from 1.2 V while 24 fC went into the load, and 100 pW before
// and 300 pW after the edge over 2 ns:
//   1.2 * (30e-15 - 24e-15) - 200e-12 * 2e-9 = 7.2e-15 - 4e-19 J
TEST(InternalEnergy, RisingOutputLessLoadChargeAndLeakage) {
  double energy = pecan::internal_energy(true, 30e-15, 24e-15, 1.2, 100e-12, 300e-12, 2e-9);
  EXPECT_NEAR(energy, 7.2e-15 - 4e-19, 1e-24);
}

// A falling output discharges the load to ground, so nothing is taken off
// for it: 1.2 * 5 fC = 6 fJ.
TEST(InternalEnergy, FallingOutputKeepsItsSupplyCharge) {
  double energy = pecan::internal_energy(false, 5e-15, -24e-15, 1.2, 0.0, 0.0, 2e-9);
  EXPECT_NEAR(energy, 6e-15, 1e-24);
}

// An output that has not settled at the window's end: the charge still to
// come flows through the supply into the load, so it leaves both terms alike.
TEST(InternalEnergy, UnsettledOutputGivesTheSameEnergy) {
  double settled = pecan::internal_energy(true, 30e-15, 24e-15, 1.2, 0, 0, 1e-9);
  double early = pecan::internal_energy(true, 30e-15 - 2e-15, 22e-15, 1.2, 0, 0, 1e-9);
  EXPECT_NEAR(settled, early, 1e-24);
}

pecan::Grid grid() {
  pecan::Grid g;
  g.base_slews = {1e-11, 1e-10};
  g.base_loads = {1e-15, 1e-14};
  g.slews = {1e-11, 5.5e-11, 1e-10};
  g.loads = {1e-15, 5.5e-15, 1e-14};
  return g;
}

pecan::SweepTables energies(double rise, double fall) {
  pecan::SweepTables tables;
  for (auto [table, value] : {std::make_pair(&tables.rise_power, rise), std::make_pair(&tables.fall_power, fall)}) {
    table->index_1 = grid().slews;
    table->index_2 = grid().loads;
    for (int k = 0; k < 9; ++k)
      table->values.push_back(value * (1 + 0.1 * k));
  }
  return tables;
}

TEST(PinPower, OneStateGivesOneGroupOnTheBaseGrid) {
  auto groups = pecan::pin_power({{"A", {}, "negative_unate"}}, {energies(1e-15, 2e-15)}, {"A"}, grid());
  ASSERT_EQ(groups.size(), 1u);
  EXPECT_TRUE(groups[0].when.empty());
  EXPECT_EQ(groups[0].rise_power.index_1, grid().base_slews);
  EXPECT_EQ(groups[0].rise_power.index_2, grid().base_loads);
  // the base corners of the dense table: points 0, 2, 6 and 8
  EXPECT_DOUBLE_EQ(groups[0].fall_power.values[3], 2e-15 * 1.8);
}

TEST(PinPower, StatesGetWhenAndTheDefaultIsOneStateWholeInBothOrders) {
  // the first state has the larger fall at one point, the second the larger
  // rise and the larger sum (3 + 2 against 1 + 2.5 per point), so the
  // default is the second whole
  std::vector<pecan::ArcSweep> states = {{"A", {{"B", 0}}, "positive_unate"}, {"A", {{"B", 1}}, "negative_unate"}};
  for (bool swapped : {false, true}) {
    std::vector<pecan::SweepTables> tables = {energies(1e-15, 2.5e-15), energies(3e-15, 2e-15)};
    tables[0].fall_power.values.assign(9, 2.5e-15);
    tables[0].fall_power.values[0] = 2.6e-15;
    tables[0].rise_power.values.assign(9, 1e-15);
    tables[1].rise_power.values.assign(9, 3e-15);
    tables[1].fall_power.values.assign(9, 2e-15);
    std::vector<pecan::ArcSweep> order = states;
    if (swapped) {
      std::swap(tables[0], tables[1]);
      std::swap(order[0], order[1]);
    }
    auto groups = pecan::pin_power(order, tables, {"A", "B"}, grid());
    ASSERT_EQ(groups.size(), 3u);
    EXPECT_EQ(groups[swapped ? 1 : 0].when, "!B");
    EXPECT_TRUE(groups[2].when.empty());
    EXPECT_DOUBLE_EQ(groups[2].rise_power.values[0], 3e-15);
    // not the first state's larger fall at this point: rise and fall come from one state
    EXPECT_DOUBLE_EQ(groups[2].fall_power.values[0], 2e-15);
  }
}

pecan::CellSetup nand2_setup(std::vector<double> leakage) {
  pecan::CellSetup setup;
  setup.cell = "sg13g2_nand2_1";
  setup.roles.inputs = {"A", "B"};
  setup.leakage = leakage;
  return setup;
}

TEST(Leakage, OneStatePerInputVectorAndTheirMean) {
  pecan::CellData cell;
  pecan::assign_leakage(cell, nand2_setup({10e-12, 20e-12, 30e-12, 60e-12}));
  ASSERT_EQ(cell.leakage.size(), 4u);
  EXPECT_EQ(cell.leakage[1].when, "A&!B");
  EXPECT_EQ(cell.leakage[2].when, "!A&B");
  EXPECT_DOUBLE_EQ(cell.leakage[3].power, 60e-12);
  EXPECT_DOUBLE_EQ(cell.cell_leakage_power, 30e-12);
}

TEST(Leakage, NegativeOrMissingFails) {
  pecan::CellData cell;
  EXPECT_THROW(pecan::assign_leakage(cell, nand2_setup({10e-12, -1e-12, 30e-12, 60e-12})), std::runtime_error);
  EXPECT_THROW(pecan::assign_leakage(cell, nand2_setup({10e-12, 20e-12, 30e-12})), std::runtime_error);
  EXPECT_THROW(pecan::assign_leakage(cell, nand2_setup({10e-12, NAN, 30e-12, 60e-12})), std::runtime_error);
}

TEST(Leakage, InputsHeldHighCountInTheStaticPower) {
  pecan::PinRoles roles;
  roles.inputs = {"A", "B"};
  roles.outputs = {"Y"};
  std::string deck = pecan::levels_deck(
      pecan::read_text_file(std::string(PECAN_SOURCE_DIR) + "/templates/dc_levels.cir"), "sg13g2_nand2_1",
      "/nonexistent/cells.spice", {"Y", "A", "B", "VDD", "VSS"}, roles, {"tt", "mos_tt", 1.2, 25}, "* header");
  EXPECT_NE(deck.find("let lk = -(1.2 * i(vdd))\nlet lkdd = -1.2 * i(vdd)\necho \"LK 0 power=$&lk supply=$&lkdd\""),
            std::string::npos) << deck;
  EXPECT_NE(deck.find("let lk = -(1.2 * i(vdd) + 1.2 * i(vpin_b))\n"), std::string::npos);
  EXPECT_NE(deck.find("let lk = -(1.2 * i(vdd) + 1.2 * i(vpin_a) + 1.2 * i(vpin_b))\n"), std::string::npos);
}

TEST(Leakage, ReaderRefusesMissingAndGarbledRows) {
  pecan::PinRoles roles;
  roles.inputs = {"A"};
  auto powers = pecan::read_leakage("LK 0 power=6.9e-11 supply=6.9e-11\nLK 1 power=3.6e-11 supply=3.1e-11\n",
                                    "sg13g2_inv_1", roles);
  EXPECT_DOUBLE_EQ(powers.total[1], 3.6e-11);
  EXPECT_DOUBLE_EQ(powers.supply[1], 3.1e-11);
  EXPECT_THROW(pecan::read_leakage("LK 0 power=6.9e-11 supply=6.9e-11\n", "sg13g2_inv_1", roles), std::runtime_error);
  EXPECT_THROW(pecan::read_leakage("LK 0 power=6.9e-11 supply=6.9e-11\nLK 1 power= supply=1e-11\n", "sg13g2_inv_1", roles),
               std::runtime_error);
  EXPECT_THROW(pecan::read_leakage("LK 0 power=6.9e-11 supply=6.9e-11\nLK 1 power=3e-11 supply=x\n", "sg13g2_inv_1", roles),
               std::runtime_error);
}

}  // namespace

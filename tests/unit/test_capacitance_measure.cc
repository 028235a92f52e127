#include <gtest/gtest.h>

#include <stdexcept>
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

pecan::CellSetup synthetic_setup(const std::string &cell) {
  pecan::CellSetup setup;
  setup.cell = cell;
  setup.netlist = std::string(PECAN_SOURCE_DIR) + "/tests/cases/cell/capacitance.spice";
  setup.ports = {"Y", "A", "VDD", "VSS"};
  setup.roles.inputs = {"A"};
  setup.roles.outputs = {"Y"};
  setup.output = "Y";
  setup.arcs = {{"A", {}, "negative_unate"}};
  setup.header = pecan::read_kit_header(kit_typ);
  setup.corner = {"tt", "mos_tt", 1.2, 25};
  setup.grid.base_slews = {18.6e-12, 474.6e-12};
  setup.grid.base_loads = {1e-15, 10e-15, 20e-15};
  setup.grid.slews = setup.grid.base_slews;
  setup.grid.loads = setup.grid.base_loads;
  return setup;
}

std::vector<pecan::InputPin> measure(const pecan::CellSetup &setup) {
  std::string deck = pecan::sweep_deck(pecan::read_text_file(std::string(PECAN_SOURCE_DIR) + "/templates/arc_sweep.cir"),
                                       setup, pecan::cap_lines(setup), "* capacitance test");
  TempDir temp;
  pecan::RunResult result = pecan::run_deck(temp.path.string(), deck, pecan::kit_spice_env("/opt/pdk"));
  EXPECT_EQ(result.exit_code, 0) << result.output;
  return pecan::pin_capacitances(setup, pecan::read_caps(result.output, setup.cell, pecan::cap_runs(setup)));
}

// A capacitor draws C times the voltage change whatever the window, so the
// charge up to the 0.6 V threshold over 0.6 V equals the charge over the
// 1.2 V swing over 1.2 V: 2 fF.
TEST(CapacitanceMeasure, PlainCapacitorEqualsChargeOverSwing) {
  std::vector<pecan::InputPin> pins = measure(synthetic_setup("syn_cap_1"));
  ASSERT_EQ(pins.size(), 1u);
  const pecan::InputPin &pin = pins[0];
  EXPECT_NEAR(pin.capacitance, 2e-15, 0.02e-15);
  EXPECT_NEAR(pin.rise_min, 2e-15, 0.02e-15);
  EXPECT_NEAR(pin.rise_max, 2e-15, 0.02e-15);
  EXPECT_NEAR(pin.fall_min, 2e-15, 0.02e-15);
  EXPECT_NEAR(pin.fall_max, 2e-15, 0.02e-15);
}

// Up to the threshold the Miller capacitor sees only the input move:
//   (1 fF * 0.6 V + 1 fF * 0.6 V) / 0.6 V = 2 fF
// Over the whole swing the output moves 1.2 V the other way as well:
//   (1 fF * 1.2 V + 1 fF * 2.4 V) / 1.2 V = 3 fF
TEST(CapacitanceMeasure, MillerChargeAfterTheThresholdIsLeftOut) {
  std::vector<pecan::InputPin> pins = measure(synthetic_setup("syn_miller_1"));
  ASSERT_EQ(pins.size(), 1u);
  const pecan::InputPin &pin = pins[0];
  const double over_swing = 3e-15;
  EXPECT_NEAR(pin.rise_capacitance, 2e-15, 0.06e-15);
  EXPECT_NEAR(pin.fall_capacitance, 2e-15, 0.06e-15);
  EXPECT_LT(pin.rise_max, 0.8 * over_swing);
  EXPECT_LT(pin.fall_max, 0.8 * over_swing);
}

// Charges of the small setup: one state, two edges, two transitions and two
// loads, so runs c0 to c3 rise and c4 to c7 fall.
pecan::CellSetup fake_setup() {
  pecan::CellSetup setup = synthetic_setup("syn_cap_1");
  setup.header.input_threshold_rise = setup.header.input_threshold_fall = 0.5;
  return setup;
}

std::map<std::string, double> charges(const std::vector<double> &femtofarads) {
  std::map<std::string, double> result;
  for (std::size_t k = 0; k < femtofarads.size(); ++k)
    result["c" + std::to_string(k)] = femtofarads[k] * 1e-15 * 0.6;
  return result;
}

TEST(CapacitanceMeasure, RangesInBothOrders) {
  pecan::CellSetup setup = fake_setup();
  for (const auto &values : {std::vector<double>{2, 3, 2.5, 2.5, 4, 1, 1.5, 1.5},
                             std::vector<double>{3, 2, 2.5, 2.5, 1, 4, 1.5, 1.5}}) {
    pecan::InputPin pin = pecan::pin_capacitances(setup, charges(values)).at(0);
    EXPECT_NEAR(pin.rise_min, 2e-15, 1e-21);
    EXPECT_NEAR(pin.rise_max, 3e-15, 1e-21);
    EXPECT_NEAR(pin.fall_min, 1e-15, 1e-21);
    EXPECT_NEAR(pin.fall_max, 4e-15, 1e-21);
    EXPECT_NEAR(pin.rise_capacitance, 2.5e-15, 1e-21);
    EXPECT_NEAR(pin.fall_capacitance, 2e-15, 1e-21);
    EXPECT_NEAR(pin.capacitance, 2.25e-15, 1e-21);
  }
}

TEST(CapacitanceMeasure, MissingChargeNamesCellPinAndEdge) {
  pecan::CellSetup setup = fake_setup();
  std::map<std::string, double> some = charges({2, 2, 2, 2, 2, 2, 2, 2});
  some.erase("c6");
  try {
    pecan::pin_capacitances(setup, some);
    FAIL() << "a missing charge gave a capacitance";
  } catch (const std::runtime_error &error) {
    std::string message = error.what();
    EXPECT_NE(message.find("syn_cap_1"), std::string::npos) << message;
    EXPECT_NE(message.find("pin A"), std::string::npos) << message;
    EXPECT_NE(message.find("input fall"), std::string::npos) << message;
  }
}

}  // namespace

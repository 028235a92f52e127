#include <gtest/gtest.h>

#include <cmath>
#include <fstream>
#include <stdexcept>

#include "characterise/equivalence.h"
#include "spice/template.h"
#include "support.h"

namespace {

using pecan::test_support::TempDir;

TEST(Equivalence, ErrorJustInsideAndJustOutsideInBothSigns) {
  EXPECT_TRUE(pecan::equivalence_passes(pecan::equivalence_error(100e-12, 102.9e-12)));
  EXPECT_TRUE(pecan::equivalence_passes(pecan::equivalence_error(100e-12, 97.1e-12)));
  EXPECT_FALSE(pecan::equivalence_passes(pecan::equivalence_error(100e-12, 103.1e-12)));
  EXPECT_FALSE(pecan::equivalence_passes(pecan::equivalence_error(100e-12, 96.9e-12)));
  EXPECT_NEAR(pecan::equivalence_error(100e-12, 96.9e-12), -0.031, 1e-12);
}

TEST(Equivalence, ErrorOfAMissingDelayFails) {
  EXPECT_THROW(pecan::equivalence_error(-1, 100e-12), std::runtime_error);
  EXPECT_THROW(pecan::equivalence_error(100e-12, -1), std::runtime_error);
  EXPECT_THROW(pecan::equivalence_error(0, 100e-12), std::runtime_error);
  EXPECT_THROW(pecan::equivalence_error(NAN, 100e-12), std::runtime_error);
}

pecan::EquivalenceSetup nand3_setup() {
  pecan::EquivalenceSetup setup;
  setup.check = {"sg13g2_nand3_1", "B", {{"A", 1}, {"C", 1}}};
  setup.netlist = "/nonexistent/cells.spice";
  setup.driver_ports = {"Y", "A", "VDD", "VSS"};
  setup.receiver_ports = {"Y", "A", "B", "C", "VDD", "VSS"};
  setup.receiver_output = "Y";
  pecan::KitHeader &h = setup.header;
  h.input_threshold_rise = 0.45;
  h.input_threshold_fall = 0.55;
  h.output_threshold_rise = 0.4;
  h.output_threshold_fall = 0.6;
  setup.corner = {"tt", "mos_tt", 1.2, 25};
  setup.receiver_load = 1e-15;
  setup.rise_capacitance = 2.6e-15;
  setup.fall_capacitance = 2.5e-15;
  return setup;
}

TEST(Equivalence, DeckWiresDriverAndReceiverInPortOrder) {
  std::string deck = pecan::equivalence_deck(
      pecan::read_text_file(std::string(PECAN_SOURCE_DIR) + "/templates/delay_equivalence.cir"), nand3_setup(),
      "* header");
  EXPECT_NE(deck.find("xdrv_pin drv_pin in VDD VSS sg13g2_inv_1"), std::string::npos) << deck;
  EXPECT_NE(deck.find("xdrv_cap drv_cap in VDD VSS sg13g2_inv_1"), std::string::npos) << deck;
  EXPECT_NE(deck.find("xrcv rcv_out VDD drv_pin VDD VDD VSS sg13g2_nand3_1"), std::string::npos) << deck;
  // the receiver's falling input is the driver's falling output after a rising input
  std::size_t fall = deck.find("alter cpin = 2.5e-15");
  std::size_t rise = deck.find("alter cpin = 2.6e-15");
  ASSERT_NE(fall, std::string::npos);
  ASSERT_NE(rise, std::string::npos);
  // the driver's input threshold triggers, its output threshold is the target
  EXPECT_NE(deck.find("trig v(in) val=0.54 rise=1 targ v(drv_pin) val=0.72 fall=1", fall), std::string::npos) << deck;
  EXPECT_NE(deck.find("trig v(in) val=0.66 fall=1 targ v(drv_cap) val=0.48 rise=1", rise), std::string::npos) << deck;
}

TEST(Equivalence, ReadsBothEdges) {
  auto edges = pecan::read_equivalence("DE fall pin=2.655e-11 cap=2.7e-11\nDE rise pin=2.866e-11 cap=2.8e-11\n",
                                       nand3_setup());
  ASSERT_EQ(edges.size(), 2u);
  EXPECT_FALSE(edges[0].receiver_rise);
  EXPECT_DOUBLE_EQ(edges[0].capacitance, 2.5e-15);
  EXPECT_NEAR(edges[1].error, (2.8 - 2.866) / 2.866, 1e-12);
}

TEST(Equivalence, FailedMeasureFailsNamingPinAndEdge) {
  for (const std::string &output : {std::string("DE fall pin=2.6e-11 cap=2.7e-11\n"),
                                    std::string("DE fall pin=2.6e-11 cap=2.7e-11\nDE rise pin=-1 cap=2.8e-11\n"),
                                    std::string("DE fall pin=2.6e-11 cap=2.7e-11\nDE rise pin=2.8e-11 cap=\n"),
                                    std::string("DE fall pin=2.6e-11 cap=2.7e-11\nDE rise pin=2.8e-11 cap=x\n")}) {
    try {
      pecan::read_equivalence(output, nand3_setup());
      FAIL() << "accepted: " << output;
    } catch (const std::runtime_error &error) {
      std::string message = error.what();
      EXPECT_NE(message.find("sg13g2_nand3_1/B input rise"), std::string::npos) << message;
    }
  }
}

pecan::EquivalenceResult result_with(const std::string &receiver, double fall_error, double rise_error) {
  pecan::EquivalenceResult result;
  result.check = {receiver, "A", {}};
  result.edges = {{false, 2.5e-15, 100e-12, 100e-12 * (1 + fall_error), fall_error},
                  {true, 2.6e-15, 100e-12, 100e-12 * (1 + rise_error), rise_error}};
  return result;
}

TEST(Equivalence, FailuresHonourThePendingList) {
  std::vector<pecan::EquivalenceResult> results = {result_with("sg13g2_inv_1", 0.01, -0.02),
                                                   result_with("sg13g2_nand2_1", 0.01, 0.05)};
  EXPECT_EQ(pecan::equivalence_failures(results, {}).size(), 1u);
  EXPECT_TRUE(pecan::equivalence_failures(results, {{"sg13g2_nand2_1/A/rise", 0.05}}).empty());
  EXPECT_TRUE(pecan::equivalence_failures(results, {{"sg13g2_nand2_1/A/rise", 0.0519}}).empty());

  // listing the other edge does not cover the miss
  EXPECT_EQ(pecan::equivalence_failures(results, {{"sg13g2_nand2_1/A/fall", 0.05}}).size(), 2u);

  // a listed edge that passes must have its row removed
  auto stale = pecan::equivalence_failures(results, {{"sg13g2_nand2_1/A/rise", 0.05}, {"sg13g2_inv_1/A/fall", 0.01}});
  ASSERT_EQ(stale.size(), 1u);
  EXPECT_NE(stale[0].find("must be removed"), std::string::npos) << stale[0];

  // a listed miss that has grown, as the charge-over-swing value did (+12%), fails
  std::vector<pecan::EquivalenceResult> grown = {result_with("sg13g2_nand2_1", 0.01, 0.12)};
  auto drift = pecan::equivalence_failures(grown, {{"sg13g2_nand2_1/A/rise", 0.05}});
  ASSERT_EQ(drift.size(), 1u);
  EXPECT_NE(drift[0].find("its pending row says +5.00%"), std::string::npos) << drift[0];
  EXPECT_EQ(pecan::equivalence_failures(results, {{"sg13g2_nand2_1/A/rise", 0.0479}}).size(), 1u);

  // a row for an edge the check does not run fails
  auto unknown = pecan::equivalence_failures(results, {{"sg13g2_nand2_1/A/rise", 0.05}, {"sg13g2_nand3_1/C/rise", 0.04}});
  ASSERT_EQ(unknown.size(), 1u);
  EXPECT_NE(unknown[0].find("sg13g2_nand3_1/C/rise"), std::string::npos) << unknown[0];
}

TEST(Equivalence, ListedMissesNeedTheirFigure) {
  auto rows = pecan::read_pending("plan:char:delay_equivalence:tt:sg13g2_inv_1/A/rise  +3.55%: misses on the rising input\n"
                                  "plan:char:delay_equivalence:ss:sg13g2_inv_1/A/rise  +4.10%: at the slow corner\n"
                                  "plan:char:other  not built yet\n",
                                  "pending");
  auto listed = pecan::listed_misses(rows, "pending");
  ASSERT_EQ(listed.size(), 2u);
  EXPECT_EQ(listed[0].item, "sg13g2_inv_1/A/rise");
  EXPECT_EQ(listed[0].corner, "tt");
  EXPECT_NEAR(listed[0].error, 0.0355, 1e-12);
  EXPECT_EQ(listed[1].corner, "ss");
  EXPECT_NEAR(listed[1].error, 0.0410, 1e-12);
  // each corner's run takes its own rows only
  ASSERT_EQ(pecan::corner_misses(listed, "ss").size(), 1u);
  EXPECT_EQ(pecan::corner_misses(listed, "ss")[0].error, listed[1].error);
  EXPECT_TRUE(pecan::corner_misses(listed, "ff").empty());
  // a key without a corner, or with one PECAN does not know, is refused
  for (const std::string &key : {std::string("sg13g2_inv_1/A/rise"), std::string("nocorner:sg13g2_inv_1/A/rise"),
                                 std::string(":sg13g2_inv_1/A/rise")}) {
    auto bad = pecan::read_pending("plan:char:delay_equivalence:" + key + "  +3.55%: misses\n", "pending");
    EXPECT_THROW(pecan::listed_misses(bad, "pending"), std::runtime_error) << key;
  }
  for (const std::string &reason : {std::string("misses by +3.55%"), std::string("3.55%: no sign"),
                                    std::string("+x%: garbled"), std::string("+3.55 without a percent sign")}) {
    auto bad = pecan::read_pending("plan:char:delay_equivalence:tt:sg13g2_inv_1/A/rise  " + reason + "\n", "pending");
    EXPECT_THROW(pecan::listed_misses(bad, "pending"), std::runtime_error) << reason;
  }
}

TEST(Equivalence, WrittenCapacitanceReadAndRefused) {
  TempDir temp;
  auto write = [&](const std::string &body) {
    std::string path = (temp.path / "test.lib").string();
    std::ofstream(path) << "library (x) {\n  capacitive_load_unit (1,pf);\n" << body << "}\n";
    return path;
  };
  std::string good = write("  cell (c) {\n    pin (A) {\n      rise_capacitance : 0.0026;\n"
                           "      fall_capacitance : 0.0025;\n    }\n  }\n");
  auto [rise, fall] = pecan::written_capacitance(good, "c", "A");
  EXPECT_NEAR(rise, 2.6e-15, 1e-21);
  EXPECT_NEAR(fall, 2.5e-15, 1e-21);
  EXPECT_THROW(pecan::written_capacitance(good, "c", "B"), std::runtime_error);
  EXPECT_THROW(pecan::written_capacitance(good, "d", "A"), std::runtime_error);
  std::string garbled = write("  cell (c) {\n    pin (A) {\n      rise_capacitance : abc;\n"
                              "      fall_capacitance : 0.0025;\n    }\n  }\n");
  EXPECT_THROW(pecan::written_capacitance(garbled, "c", "A"), std::runtime_error);
}

}  // namespace

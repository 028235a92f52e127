#include <gtest/gtest.h>

#include <fstream>

#include "liberty/timing.h"
#include "support.h"

namespace {

using pecan::test_support::expect_error;
using pecan::test_support::TempDir;

const std::string committed = std::string(PECAN_SOURCE_DIR) + "/lib/pecan_sg13g2_typ_1p20V_25C.lib";

TEST(LibertyTiming, ReadsThresholdsPinsAndArcsInSiUnits) {
  pecan::TimingLibrary library = pecan::read_timing_library(committed);
  EXPECT_DOUBLE_EQ(library.slew_lower_rise, 0.2);
  EXPECT_DOUBLE_EQ(library.slew_upper_fall, 0.8);
  EXPECT_DOUBLE_EQ(library.slew_derate, 1);
  const pecan::LibertyPin &a = library.pin("sg13g2_inv_1", "A");
  EXPECT_GT(a.rise_capacitance, 1e-15);
  EXPECT_LT(a.rise_capacitance, 10e-15);
  const pecan::LibertyPin &y = library.pin("sg13g2_inv_1", "Y");
  ASSERT_EQ(y.arcs.size(), 1u);
  EXPECT_EQ(y.arcs[0].timing_sense, "negative_unate");
  // the template's first transition and load, 18.6 ps and 1 fF
  EXPECT_NEAR(y.arcs[0].cell_rise.index_1[0], 18.6e-12, 1e-18);
  EXPECT_NEAR(y.arcs[0].cell_rise.index_2[0], 1e-15, 1e-21);
  EXPECT_GT(y.arcs[0].cell_rise.values[0], 1e-12);
  EXPECT_LT(y.arcs[0].cell_rise.values[0], 100e-12);
}

TEST(LibertyTiming, WhenHoldsOnConjunctions) {
  EXPECT_TRUE(pecan::when_holds("!A1&!S", {{"A1", 0}, {"S", 0}}));
  EXPECT_FALSE(pecan::when_holds("!A1&!S", {{"A1", 0}, {"S", 1}}));
  EXPECT_FALSE(pecan::when_holds("!A1&!S", {{"A1", 1}, {"S", 0}}));
  EXPECT_TRUE(pecan::when_holds("B", {{"B", 1}}));
  expect_error([] { pecan::when_holds("!A1&!S", {{"A1", 0}}); }, {"pin S is not tied"});
  expect_error([] { pecan::when_holds("A|B", {{"A", 0}, {"B", 1}}); }, {"cannot read"});
  expect_error([] { pecan::when_holds("", {}); }, {"no terms"});
}

TEST(LibertyTiming, WhenHoldsOnMergedStates) {
  const std::string merged = "(!A1&!S)|(A1&!S)";
  EXPECT_TRUE(pecan::when_holds(merged, {{"A1", 0}, {"S", 0}}));
  EXPECT_TRUE(pecan::when_holds(merged, {{"A1", 1}, {"S", 0}}));
  EXPECT_FALSE(pecan::when_holds(merged, {{"A1", 1}, {"S", 1}}));
  expect_error([] { pecan::when_holds("(!A1&!S)|", {{"A1", 0}, {"S", 0}}); }, {"cannot read"});
  expect_error([] { pecan::when_holds("(!A1&!S)|A1", {{"A1", 0}, {"S", 0}}); }, {"cannot read"});
  expect_error([] { pecan::when_holds("(!A1&!S)|(A1&B)", {{"A1", 0}, {"S", 0}}); }, {"pin B is not tied"});
}

TEST(LibertyTiming, FunctionsOfTheKitForms) {
  EXPECT_TRUE(pecan::function_value("(A0&!S)|(A1&S)", {{"A0", 0}, {"A1", 1}, {"S", 1}}));
  EXPECT_FALSE(pecan::function_value("(A0&!S)|(A1&S)", {{"A0", 0}, {"A1", 1}, {"S", 0}}));
  EXPECT_TRUE(pecan::function_value("!(A&B)", {{"A", 1}, {"B", 0}}));
  EXPECT_TRUE(pecan::function_value("A^B", {{"A", 1}, {"B", 0}}));
  EXPECT_FALSE(pecan::function_value("A ^ B", {{"A", 1}, {"B", 1}}));
  EXPECT_TRUE(pecan::function_value("(A*B)+C'", {{"A", 0}, {"B", 1}, {"C", 0}}));
  EXPECT_FALSE(pecan::function_value("A B", {{"A", 1}, {"B", 0}}));
  expect_error([] { pecan::function_value("(A&B", {{"A", 1}, {"B", 1}}); }, {"missing ')'"});
  expect_error([] { pecan::function_value("A&C", {{"A", 1}}); }, {"pin C has no level"});
  expect_error([] { pecan::function_value("A&", {{"A", 1}}); }, {"ends early"});
}

TEST(LibertyTiming, ArcOfTheTiedStateIsTheConditionalOne) {
  pecan::TimingLibrary library = pecan::read_timing_library(committed);
  const pecan::TimingArc &arc = pecan::arc_for(library, "sg13g2_mux2_1", "X", "A0", {{"A1", 0}, {"S", 0}});
  EXPECT_EQ(arc.when, "!A1&!S");
  const pecan::TimingArc &other = pecan::arc_for(library, "sg13g2_mux2_1", "X", "S", {{"A0", 1}, {"A1", 0}});
  EXPECT_EQ(other.when, "A0&!A1");
  const pecan::TimingArc &plain = pecan::arc_for(library, "sg13g2_inv_1", "Y", "A", {});
  EXPECT_TRUE(plain.when.empty());
}

TEST(LibertyTiming, TiesThatLeaveNoArcFail) {
  pecan::TimingLibrary library = pecan::read_timing_library(committed);
  // S = 1 selects A1, so A0 cannot reach X
  expect_error([&] { pecan::arc_for(library, "sg13g2_mux2_1", "X", "A0", {{"A1", 0}, {"S", 1}}); },
               {"sg13g2_mux2_1 A0 to X", "hold the output still"});
  expect_error([&] { pecan::arc_for(library, "sg13g2_nand2_1", "Y", "A", {{"B", 0}}); }, {"hold the output still"});
  expect_error([&] { pecan::arc_for(library, "sg13g2_nand2_1", "Y", "A", {}); }, {"input B is neither"});
  expect_error([&] { pecan::arc_for(library, "sg13g2_nor9_1", "Y", "A", {}); }, {"no cell sg13g2_nor9_1"});
  expect_error([&] { pecan::arc_for(library, "sg13g2_inv_1", "Z", "A", {}); }, {"has no pin Z"});
}

TEST(LibertyTiming, MissingOrGarbledFileFails) {
  TempDir temp;
  std::string cut = (temp.path / "cut.lib").string();
  std::ofstream(cut) << "library (x) {\n  time_unit : \"1ns\";\n  cell (a) {\n";
  expect_error([&] { pecan::read_timing_library(cut); }, {"cut.lib"});
  std::string unitless = (temp.path / "unitless.lib").string();
  std::ofstream(unitless) << "library (x) {\n  time_unit : \"1 parsec\";\n  capacitive_load_unit (1,pf);\n}\n";
  expect_error([&] { pecan::read_timing_library(unitless); }, {"unitless.lib", "time_unit"});
  expect_error([&] { pecan::read_timing_library((temp.path / "absent.lib").string()); }, {"absent.lib"});
}

}  // namespace

#include <gtest/gtest.h>

#include <algorithm>

#include "bench/opensta.h"
#include "liberty/parser.h"
#include "support.h"

namespace {

using pecan::test_support::expect_error;
using pecan::test_support::ScopedVariable;
using pecan::test_support::TempDir;

const std::string root = PECAN_SOURCE_DIR;
const std::string library_path = root + "/lib/pecan_sg13g2_typ_1p20V_25C.lib";

pecan::OpenStaStage stage_on(const std::string &net, const std::string &calculator, const TempDir &work) {
  pecan::OpenStaStage stage;
  stage.library = library_path;
  stage.nets_dir = root + "/tests/cases/nets";
  stage.net = net;
  stage.calculator = calculator;
  stage.input_transition = 329.4e-12;
  stage.work_dir = work.path.string();
  stage.script = root + "/sta/stage.tcl";
  return stage;
}

const std::string good_output =
    "Startpoint: in (input port)\n"
    "pecan-sta arc drv/A drv/X !B 0\n"
    "pecan-sta driver drv/X rise 1.5e-10 9.0e-11\n"
    "pecan-sta sink rcv2/A rise 1.8e-10 9.5e-11\n"
    "pecan-sta sink rcv1/A1 rise 1.7e-10 9.4e-11\n"
    "pecan-sta end 2\n";

const std::vector<std::string> receivers = {"rcv1/A1", "rcv2/A"};

std::string replaced(std::string text, const std::string &from, const std::string &to) {
  text.replace(text.find(from), from.size(), to);
  return text;
}

TEST(BenchOpenSta, ReadsTaggedLinesInReceiverOrder) {
  pecan::OpenStaTiming timing = pecan::read_opensta_output(good_output, receivers, "here");
  EXPECT_EQ(timing.arc_from, "drv/A");
  EXPECT_EQ(timing.condition, "!B");
  EXPECT_FALSE(timing.default_arcs_enabled);
  EXPECT_DOUBLE_EQ(timing.driver.delay, 1.5e-10);
  ASSERT_EQ(timing.sinks.size(), 2u);
  EXPECT_EQ(timing.sinks[0].pin, "rcv1/A1");
  EXPECT_DOUBLE_EQ(timing.sinks[0].delay, 1.7e-10);
  EXPECT_DOUBLE_EQ(timing.sinks[1].slew, 9.5e-11);
  EXPECT_TRUE(timing.sinks[1].rise);
}

TEST(BenchOpenSta, RefusesMissingRepeatedOrGarbledLines) {
  auto read = [](const std::string &output) { pecan::read_opensta_output(output, receivers, "line_x, arnoldi"); };
  std::string missing = replaced(good_output, "pecan-sta sink rcv2/A rise 1.8e-10 9.5e-11\n", "");
  expect_error([&] { read(replaced(missing, "end 2", "end 1")); }, {"line_x, arnoldi", "no line for receiver rcv2/A"});
  expect_error([&] { read(missing); }, {"does not count"});
  std::string repeated = replaced(good_output, "rcv2/A rise", "rcv1/A1 rise");
  expect_error([&] { read(repeated); }, {"rcv1/A1 repeats"});
  expect_error([&] { read(replaced(good_output, "1.8e-10", "1.8e-1x")); }, {"cannot read line 4"});
  expect_error([&] { read(replaced(good_output, "rise 1.8e-10 9.5e-11", "rise 1.8e-10")); }, {"cannot read line 4"});
  expect_error([&] { read(replaced(good_output, "sink rcv2/A rise", "sink rcv2/A up")); }, {"cannot read line 4"});
  expect_error([&] { read(replaced(good_output, "pecan-sta end 2\n", "")); }, {"no end line"});
  expect_error([&] { read(replaced(good_output, "pecan-sta arc drv/A drv/X !B 0\n", "")); }, {"no arc line"});
  expect_error([&] { read(good_output + "pecan-sta sink rcv3/A rise 1e-10 1e-10\n"); }, {"follows the end line"});
  expect_error([&] { read(replaced(good_output, "rcv2/A rise", "rcv9/A rise")); }, {"rcv9/A", "not a receiver"});
  expect_error([&] { read("Warning: 1234 no parasitics\n" + good_output); }, {"sta printed line 1"});
}

TEST(BenchOpenSta, PreludeSetsEveryVariable) {
  TempDir work;
  pecan::OpenStaStage stage = stage_on("line_long", "arnoldi", work);
  stage.input_rise = false;
  pecan::OpenStaDesign design = pecan::opensta_design(stage);
  ASSERT_EQ(design.receivers, std::vector<std::string>{"rcv1/A1"});

  std::string nets = root + "/tests/cases/nets/";
  std::string expected = "# sta/stage.tcl for line_long, arnoldi, input fall\n"
                         "set stage_liberty {" + library_path + "}\n"
                         "set stage_verilog {" + nets + "line_long.v}\n"
                         "set stage_spef {" + nets + "line_long.spef}\n"
                         "set stage_module {line_long}\n"
                         "set stage_calculator {arnoldi}\n"
                         "set stage_input_transition 3.294e-10\n"
                         "set stage_input_edge fall\n"
                         "set stage_output_load 5e-15\n"
                         "set stage_ties {drv/A2 1 drv/B1 0 rcv1/A2 0 rcv1/B1 1}\n"
                         "source {" + root + "/sta/stage.tcl}\n";
  EXPECT_EQ(pecan::opensta_prelude(stage, design), expected);

  stage.library = "/tmp/a{b}.lib";
  expect_error([&] { pecan::opensta_prelude(stage, design); }, {"in braces"});
}

// Both calculators must put the wire's delay between the driver pin and the
// sink; the edge at the sink is a fall for a rising input through a21oi_2.
TEST(BenchOpenSta, LineLongRunsWithBothCalculators) {
  TempDir work;
  for (const std::string calculator : {"dmp_ceff_elmore", "arnoldi"}) {
    pecan::OpenStaStage stage = stage_on("line_long", calculator, work);
    std::vector<pecan::OpenStaSink> sinks = pecan::opensta_stage(stage);
    ASSERT_EQ(sinks.size(), 1u);
    EXPECT_EQ(sinks[0].pin, "rcv1/A1");
    EXPECT_FALSE(sinks[0].rise);

    pecan::WireDelayCheck check = pecan::check_wire_delay(stage);
    EXPECT_TRUE(check.puts_delay) << calculator << ": " << check.rise * 1e12 << " and " << check.fall * 1e12
                                  << " ps against an Elmore delay of " << check.elmore * 1e12 << " ps";
    EXPECT_NEAR(check.elmore, 36.48e-12, 0.01e-12);
  }
}

TEST(BenchOpenSta, MissingStaOrCalculatorFails) {
  TempDir work;
  {
    ScopedVariable path("PATH", "/usr/bin:/bin");
    expect_error([&] { pecan::opensta_stage(stage_on("line_long", "arnoldi", work)); },
                 {"line_long", "arnoldi", "input rise", "cannot start sta"});
  }
  expect_error([&] { pecan::opensta_stage(stage_on("line_long", "no_such_calculator", work)); },
               {"line_long", "no_such_calculator", "exited with status 1"});
}

// On 5 um of wire the receiver sees the inverter's cell_fall at the pin's
// load. OpenSTA's max analysis takes the upper end of fall_capacitance_range,
// and the input is the table's first transition, so only the load is
// interpolated.
TEST(BenchOpenSta, LumpedStageIsTheTableByHand) {
  namespace liberty = pecan::liberty;
  liberty::Group file = liberty::parse_file(library_path);
  const liberty::Group &library = *file.groups_of("library").at(0);
  ASSERT_EQ(library.attribute("time_unit")->values.at(0), "1ns");
  ASSERT_EQ(library.attribute("capacitive_load_unit")->values.at(1), "pf");
  const liberty::Group *nand2_a = library.group("cell", "sg13g2_nand2_1")->group("pin", "A");
  double pin_pf = std::stod(nand2_a->attribute("fall_capacitance_range")->values.at(1));
  double load = pin_pf + 0.465e-3;

  const liberty::Group *timing = library.group("cell", "sg13g2_inv_1")->group("pin", "Y")->groups_of("timing").at(0);
  const liberty::Group *table = timing->groups_of("cell_fall").at(0);
  std::vector<double> transitions = liberty::parse_number_list(table->attribute("index_1")->values.at(0), "index_1");
  std::vector<double> loads = liberty::parse_number_list(table->attribute("index_2")->values.at(0), "index_2");
  std::vector<double> first_row = liberty::parse_number_list(table->attribute("values")->values.at(0), "values");
  auto above = std::upper_bound(loads.begin(), loads.end(), load);
  ASSERT_TRUE(above != loads.begin() && above != loads.end());
  std::size_t j = static_cast<std::size_t>(above - loads.begin()) - 1;
  double hand = first_row[j] + (first_row[j + 1] - first_row[j]) * (load - loads[j]) / (loads[j + 1] - loads[j]);

  TempDir work;
  for (const std::string calculator : {"dmp_ceff_elmore", "arnoldi"}) {
    pecan::OpenStaStage stage = stage_on("tiny", calculator, work);
    stage.nets_dir = root + "/tests/cases/stage";
    stage.input_transition = transitions[0] * 1e-9;
    std::vector<pecan::OpenStaSink> sinks = pecan::opensta_stage(stage);
    ASSERT_EQ(sinks.size(), 1u);
    EXPECT_EQ(sinks[0].pin, "rcv1/A");
    EXPECT_FALSE(sinks[0].rise);
    EXPECT_NEAR(sinks[0].delay, hand * 1e-9, 0.05e-12) << calculator;
  }
}

}  // namespace

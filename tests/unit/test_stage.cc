#include <gtest/gtest.h>

#include <cstdlib>
#include <fstream>

#include "dcalc/stage.h"
#include "rc/spef.h"
#include "rc/transient.h"
#include "spice/template.h"
#include "support.h"

namespace {

using pecan::test_support::expect_error;
using pecan::test_support::TempDir;

const std::string root = PECAN_SOURCE_DIR;
const std::string library_path = root + "/lib/pecan_sg13g2_typ_1p20V_25C.lib";
const std::string tiny_v = root + "/tests/cases/stage/tiny.v";
const std::string tiny_spef = root + "/tests/cases/stage/tiny.spef";

pecan::Stage stage_from(const std::string &verilog, const std::string &spef) {
  return pecan::stage_of(pecan::read_verilog(verilog), verilog, pecan::read_spef(spef).at(0), spef);
}

TEST(Stage, LumpedNetCeffIsItsTotalCapacitance) {
  pecan::TimingLibrary library = pecan::read_timing_library(library_path);
  pecan::Stage stage = stage_from(tiny_v, tiny_spef);
  EXPECT_EQ(stage.cell, "sg13g2_inv_1");
  EXPECT_EQ(stage.input, "A");
  ASSERT_EQ(stage.receivers.size(), 1u);

  // a rising input makes the inverter's output fall, which the nand2 pin sees
  pecan::StageTiming timing = pecan::time_stage(library, stage, 50e-12, true);
  EXPECT_FALSE(timing.output_rise);
  EXPECT_TRUE(timing.pi.lumped);
  double hand = 0.465e-15 + library.pin("sg13g2_nand2_1", "A").fall_capacitance;
  EXPECT_NEAR(timing.ceff.ceff, hand, 1e-21);

  // the wire shields nothing, so the pin crosses at the table's delay at Ceff
  const pecan::TimingArc &arc = pecan::arc_for(library, "sg13g2_inv_1", "Y", "A", {});
  double table = pecan::interpolate(arc.cell_fall, 50e-12, hand).value;
  EXPECT_NEAR(timing.pin_delay, table, 0.05e-12);
}

TEST(Stage, SinkDelayIsTheSolversOwnCrossing) {
  pecan::TimingLibrary library = pecan::read_timing_library(library_path);
  std::string verilog = root + "/tests/cases/nets/line_long.v", spef = root + "/tests/cases/nets/line_long.spef";
  pecan::Stage stage = stage_from(verilog, spef);
  pecan::StageTiming timing = pecan::time_stage(library, stage, 174e-12, false);

  EXPECT_TRUE(timing.output_rise);

  // the same driver into the same loaded tree, run here
  pecan::RcNetwork net = stage.wire;
  pecan::add_pin_capacitance(net, "rcv1:A1", library.pin("sg13g2_o21ai_1", "A1").rise_capacitance);
  pecan::Source source;
  source.kind = pecan::Source::Kind::thevenin;
  source.v1 = 1;
  source.start = timing.ceff.driver.start;
  source.ramp = timing.ceff.driver.ramp;
  source.ohms = timing.ceff.driver.rd;
  pecan::TransientOptions options;
  options.thresholds = {0.5};
  auto result = pecan::simulate(net, source, options);
  ASSERT_EQ(timing.sinks.size(), 1u);
  EXPECT_NEAR(timing.sinks[0].delay, result.crossings[net.sinks[0]][0], 1e-16);
  EXPECT_GT(timing.sinks[0].delay, timing.pin_delay);
}

// branch_far's xor2_1 has B tied low: its A arc is the conditional one of that
// state, positive unate, where the default arc is non-unate
TEST(Stage, TiedStateTakesItsConditionalArc) {
  pecan::TimingLibrary library = pecan::read_timing_library(library_path);
  pecan::Stage stage = stage_from(root + "/tests/cases/nets/branch_far.v", root + "/tests/cases/nets/branch_far.spef");
  EXPECT_EQ(stage.ties.at("B"), 0);
  pecan::StageTiming timing = pecan::time_stage(library, stage, 174e-12, true);
  EXPECT_NE(timing.arc.find("when !B"), std::string::npos) << timing.arc;
  EXPECT_TRUE(timing.output_rise);
  stage.ties["B"] = 1;
  EXPECT_FALSE(pecan::time_stage(library, stage, 174e-12, true).output_rise);
}

void write(const std::string &path, const std::string &text) { std::ofstream(path) << text; }

TEST(Stage, BadInputNamesTheFile) {
  pecan::TimingLibrary library = pecan::read_timing_library(library_path);
  TempDir temp;
  std::string dir = temp.path.string();
  std::string body = pecan::read_text_file(tiny_v);

  // the SPEF net is not in the Verilog
  std::string renamed = dir + "/renamed.v";
  std::string text = body;
  for (std::size_t at; (at = text.find("drv_net")) != std::string::npos;)
    text.replace(at, 7, "other_net");
  write(renamed, text);
  expect_error([&] { stage_from(renamed, tiny_spef); }, {"tiny.spef", "net drv_net is not named in", "renamed.v"});

  // a cell missing from the Liberty
  std::string unknown = dir + "/unknown.v";
  text = body;
  text.replace(text.find("sg13g2_inv_1"), 12, "sg13g2_inv_9");
  write(unknown, text);
  pecan::Stage stage = stage_from(unknown, tiny_spef);
  expect_error([&] { pecan::time_stage(library, stage, 50e-12, true); },
               {"pecan_sg13g2_typ_1p20V_25C.lib", "no cell sg13g2_inv_9"});

  // a tie that leaves no arc: a nand2 driver with its other input low
  std::string held = dir + "/held.v";
  write(held, "module held (in, out1);\n  sg13g2_nand2_1 drv (.A(in), .B(1'b0), .Y(drv_net));\n"
              "  sg13g2_nand2_1 rcv1 (.A(drv_net), .B(1'b1), .Y(out1));\nendmodule\n");
  std::string held_spef = dir + "/held.spef";
  text = pecan::read_text_file(tiny_spef);
  for (std::size_t at; (at = text.find("drv:Y")) != std::string::npos;)
    text.replace(at, 5, "drv:Q");
  write(held_spef, text);
  expect_error([&] { stage_from(held, held_spef); }, {"held.v"});   // drv has no pin Q on the net
  for (std::size_t at; (at = text.find("drv:Q")) != std::string::npos;)
    text.replace(at, 5, "drv:Y");
  write(held_spef, text);
  stage = stage_from(held, held_spef);
  expect_error([&] { pecan::time_stage(library, stage, 50e-12, true); }, {"sg13g2_nand2_1 A to Y", "hold the output still"});

  // two switching inputs
  std::string loose = dir + "/loose.v";
  write(loose, "module loose (in, out1);\n  sg13g2_nand2_1 drv (.A(in), .B(other), .Y(drv_net));\n"
               "  sg13g2_nand2_1 rcv1 (.A(drv_net), .B(1'b1), .Y(out1));\nendmodule\n");
  expect_error([&] { stage_from(loose, tiny_spef); }, {"loose.v:2", "two switching inputs"});

  // a garbled line
  std::string garbled = dir + "/garbled.v";
  write(garbled, "module g (in);\n  sg13g2_inv_1 drv .A(in), .Y(drv_net);\nendmodule\n");
  expect_error([&] { pecan::read_verilog(garbled); }, {"garbled.v:2"});
}

TEST(Stage, VerilogStatementsNotLines) {
  TempDir temp;
  std::string path = (temp.path / "forms.v").string();
  write(path, "/* a block\n   comment */ module forms (in, out1);\n  input in; output out1;\n"
              "  sg13g2_inv_1 drv (.A(in),\n    .Y(drv_net)); sg13g2_nand2_1 rcv1 (.A(drv_net), .B(1'b1), .Y(out1));\n"
              "endmodule\n");
  auto instances = pecan::read_verilog(path);
  ASSERT_EQ(instances.size(), 2u);
  EXPECT_EQ(instances[0].name, "drv");
  EXPECT_EQ(instances[0].pins.at("Y"), "drv_net");
  EXPECT_EQ(instances[0].line, 4);
  EXPECT_EQ(instances[1].name, "rcv1");
  EXPECT_EQ(instances[1].pins.at("B"), "1'b1");

  std::string twice = (temp.path / "twice.v").string();
  write(twice, "module t (in);\n  sg13g2_inv_1 drv (.A(in), .A(x), .Y(drv_net));\nendmodule\n");
  expect_error([&] { pecan::read_verilog(twice); }, {"twice.v:2", "pin A twice"});
  std::string open_comment = (temp.path / "open.v").string();
  write(open_comment, "module t (in);\n /* never closed\n");
  expect_error([&] { pecan::read_verilog(open_comment); }, {"open.v", "comment does not end"});
}

TEST(Stage, DriverOutputMustBeOnTheNet) {
  TempDir temp;
  std::string verilog = (temp.path / "astray.v").string();
  write(verilog, "module astray (in, out1);\n  sg13g2_inv_1 drv (.A(in), .Y(other));\n"
                 "  sg13g2_nand2_1 rcv1 (.A(drv_net), .B(1'b1), .Y(out1));\nendmodule\n");
  expect_error([&] { stage_from(verilog, tiny_spef); }, {"astray.v:2", "drv.Y is not on net drv_net"});
}

// line_short under sg13g2_buf_8 at slow inputs: the wire shields almost
// nothing, and Ceff comes out at the total capacitance
TEST(Stage, ShortNetUnderASlowInputTakesItsTotal) {
  pecan::TimingLibrary library = pecan::read_timing_library(library_path);
  pecan::Stage stage =
      stage_from(root + "/tests/cases/nets/line_short.v", root + "/tests/cases/nets/line_short.spef");
  for (double transition : {951.9e-12, 1263e-12, 2507.4e-12})
    for (bool rise : {true, false}) {
      pecan::StageTiming timing = pecan::time_stage(library, stage, transition, rise);
      EXPECT_NEAR(timing.ceff.ceff, timing.pi.c1 + timing.pi.c2, 0.05e-15) << transition << (rise ? " rise" : " fall");
    }
}

TEST(Stage, TimesWithUnits) {
  EXPECT_DOUBLE_EQ(pecan::parse_time("50ps"), 50e-12);
  EXPECT_DOUBLE_EQ(pecan::parse_time("0.05ns"), 50e-12);
  EXPECT_DOUBLE_EQ(pecan::parse_time("5e-11"), 5e-11);
  for (const char *bad : {"", "ps", "50 ps", "50pf", "fast"})
    expect_error([&] { pecan::parse_time(bad); }, {"is not a time"});
}

TEST(Stage, CommandPrintsBothEdges) {
  const char *pecan_binary = std::getenv("PECAN");
  if (!pecan_binary)
    GTEST_SKIP() << "PECAN is not set";
  auto run = pecan::test_support::run_command;
  std::string command = std::string(pecan_binary) + " stage --lib " + library_path + " --verilog " + tiny_v +
                        " --spef " + tiny_spef + " --input-transition 50ps";
  std::string output;
  ASSERT_EQ(run(command, output), 0) << output;
  pecan::TimingLibrary library = pecan::read_timing_library(library_path);
  pecan::Stage stage = stage_from(tiny_v, tiny_spef);
  std::vector<pecan::StageTiming> edges = {pecan::time_stage(library, stage, 50e-12, true),
                                           pecan::time_stage(library, stage, 50e-12, false)};
  EXPECT_EQ(output, pecan::stage_text(edges));

  output.clear();
  EXPECT_EQ(run(command + "x", output), 1);
  EXPECT_NE(output.find("50psx"), std::string::npos) << output;
}

}  // namespace

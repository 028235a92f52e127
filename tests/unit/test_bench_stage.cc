#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>

#include "bench/stage_bench.h"
#include "cell/netlist.h"
#include "characterise/decks.h"
#include "liberty/timing.h"
#include "spice/inputs.h"
#include "spice/template.h"
#include "support.h"

namespace {

using pecan::test_support::expect_error;
using pecan::test_support::TempDir;

const std::string root = PECAN_SOURCE_DIR;

pecan::StageDeckSetup tiny_setup() {
  pecan::StageDeckSetup setup;
  setup.net = pecan::read_test_net(root + "/tests/cases/stage", "tiny");
  setup.netlist = pecan::kit_cell_netlist("/opt/pdk");
  setup.driver_ports = pecan::read_subckt(setup.netlist, "sg13g2_inv_1").ports;
  setup.receiver_ports.push_back(pecan::read_subckt(setup.netlist, "sg13g2_nand2_1").ports);
  pecan::KitCorner corner = pecan::kit_corner("/opt/pdk", "tt");
  setup.header = pecan::read_kit_header(corner.kit_library);
  setup.corner = pecan::corner_spec(corner, setup.header);
  setup.stop = 1e-9;
  setup.step = 1e-12;
  return setup;
}

std::string template_text() { return pecan::read_text_file(root + "/templates/stage.cir"); }

TEST(StageBench, ErrorShareTakesTheLargerBound) {
  // 5% of 100 ps is 5 ps; 2 ps bounds delays under 40 ps
  EXPECT_NEAR(pecan::stage_error_share(105e-12, 100e-12), 1.0, 1e-9);
  EXPECT_GT(pecan::stage_error_share(105.01e-12, 100e-12), 1.0);
  EXPECT_LT(pecan::stage_error_share(94.99e-12 + 0.02e-12, 100e-12), 1.0);
  EXPECT_GT(pecan::stage_error_share(12.01e-12, 10e-12), 1.0);
  EXPECT_LT(pecan::stage_error_share(11.99e-12, 10e-12), 1.0);
  expect_error([] { pecan::stage_error_share(1e-12, 0); }, {"cannot be compared"});
  expect_error([] { pecan::stage_error_share(NAN, 1e-12); }, {"cannot be compared"});
}

TEST(StageBench, WorstStageInEitherOrder) {
  std::vector<pecan::StageBenchRow> rows(3);
  rows[0].error = 0.2;
  rows[1].error = 0.9;
  rows[1].net = "line_buf8";
  rows[2].error = 0.5;
  EXPECT_EQ(pecan::worst_stage(rows).net, "line_buf8");
  std::reverse(rows.begin(), rows.end());
  EXPECT_EQ(pecan::worst_stage(rows).net, "line_buf8");
  expect_error([] { pecan::worst_stage({}); }, {"no rows"});
}

std::vector<pecan::StageBenchRow> magic_rows() {
  std::vector<pecan::StageBenchRow> rows(3);
  rows[0].net = "line_mid";
  rows[0].error = 0.6;
  rows[1].net = "magic_tap4";
  rows[1].magic = true;
  rows[1].error = 1.2;
  rows[2].net = "magic_htree";
  rows[2].magic = true;
  rows[2].error = 0.3;
  return rows;
}

TEST(StageBench, ListedMagicNetLeavesTheGatedFigure) {
  std::vector<pecan::StageBenchRow> rows = magic_rows();
  EXPECT_EQ(pecan::worst_stage(rows).net, "magic_tap4");
  pecan::apply_magic_pending(rows, "tt", "plan:stage:magic:tt:magic_tap4  1.2 of the bound\n", "pending");
  EXPECT_FALSE(rows[1].gated);
  EXPECT_TRUE(rows[0].gated && rows[2].gated);
  EXPECT_EQ(pecan::worst_stage(rows).net, "line_mid");
  std::reverse(rows.begin(), rows.end());
  EXPECT_EQ(pecan::worst_stage(rows).net, "line_mid");

  // just past the bound still misses, so the row stands
  rows = magic_rows();
  rows[1].error = 1.001;
  EXPECT_NO_THROW(pecan::apply_magic_pending(rows, "tt", "plan:stage:magic:tt:magic_tap4  x\n", "pending"));
  EXPECT_FALSE(rows[1].gated);

  // a row of another corner leaves this corner's figure alone
  rows = magic_rows();
  pecan::apply_magic_pending(rows, "ff", "plan:stage:magic:tt:magic_tap4  1.2 of the bound\n", "pending");
  EXPECT_EQ(pecan::worst_stage(rows).net, "magic_tap4");
  EXPECT_EQ(pecan::magic_stage_key("ss", "magic_tap4"), "plan:stage:magic:ss:magic_tap4");
}

TEST(StageBench, MagicRowThatNowPassesOrNamesNothingFails) {
  std::vector<pecan::StageBenchRow> rows = magic_rows();
  rows[1].error = 1.0;
  expect_error([&] { pecan::apply_magic_pending(rows, "tt", "plan:stage:magic:tt:magic_tap4  x\n", "pending"); },
               {"pending:1", "now meets the bound", "must go"});
  rows = magic_rows();
  expect_error([&] { pecan::apply_magic_pending(rows, "tt", "plan:stage:magic:tt:magic_nonet  x\n", "pending"); },
               {"pending:1", "names no Magic net"});
  expect_error([&] { pecan::apply_magic_pending(rows, "tt", "plan:stage:magic:tt  x\n", "pending"); },
               {"pending:1", "not plan:stage:magic:CORNER:NET"});
  expect_error([&] { pecan::apply_magic_pending(rows, "tt", "plan:stage:magic:nocorner:magic_tap4  x\n", "pending"); },
               {"nocorner"});
  // every row left out of the figure is no figure at all
  rows = magic_rows();
  for (pecan::StageBenchRow &row : rows)
    row.gated = false;
  expect_error([&] { pecan::worst_stage(rows); }, {"no rows"});
}

TEST(StageBench, ReaderRefusesMissingRepeatedOrGarbledLines) {
  pecan::RunResult run;
  run.output = "ST 1 delay=3e-11 slew=2e-11\nST 2 delay=4e-11 slew=2.5e-11\n";
  auto sinks = pecan::read_stage(run, "net", 2);
  EXPECT_DOUBLE_EQ(sinks[1].delay, 4e-11);
  for (const std::string &output : {std::string("ST 1 delay=3e-11 slew=2e-11\n"),
                                    std::string("ST 1 delay=3e-11 slew=2e-11\nST 1 delay=3e-11 slew=2e-11\n"),
                                    std::string("ST 1 delay=3e-11 slew=2e-11\nST 2 delay=-1 slew=2e-11\n"),
                                    std::string("ST 1 delay=3e-11 slew=2e-11\nST 2 delay=x slew=2e-11\n"),
                                    std::string("ST 1 delay=3e-11 slew=2e-11\nST 3 delay=4e-11 slew=2e-11\n")}) {
    run.output = output;
    expect_error([&] { pecan::read_stage(run, "line_mid input rise", 2); }, {"line_mid input rise"});
  }
  run.exit_code = 1;
  expect_error([&] { pecan::read_stage(run, "net", 2); }, {"ngspice failed"});
}

TEST(StageBench, DeckTiesSideInputsAndLoadsEachReceiver) {
  pecan::StageDeckSetup setup = tiny_setup();
  std::string deck = pecan::stage_deck(template_text(), setup, 96.6e-12, true, false, "* header");
  EXPECT_NE(deck.find("xdrv "), std::string::npos) << deck;
  EXPECT_NE(deck.find("xnet drv r1 tiny"), std::string::npos) << deck;
  EXPECT_NE(deck.find("cout1 out1 0 5e-15"), std::string::npos) << deck;
  // the nand2 receiver's B is tied high, its A on the sink, its Y on the load
  EXPECT_NE(deck.find("xrcv1 "), std::string::npos);
  EXPECT_NE(deck.find("targ v(r1) val=0.6 fall=1"), std::string::npos) << deck;

  std::string capacitors = pecan::stage_deck(template_text(), setup, 96.6e-12, true, false, "* header", {3e-15});
  EXPECT_EQ(capacitors.find("xrcv1 "), std::string::npos);
  EXPECT_NE(capacitors.find("crcv1 r1 0 3e-15"), std::string::npos) << capacitors;
  expect_error([&] { pecan::stage_deck(template_text(), setup, 96.6e-12, true, false, "", {1e-15, 2e-15}); },
               {"2 pin capacitances for 1 receivers"});
}

// A second simulation at one point: with the receiver as its written pin
// capacitance on a lumped net, ngspice's sink delay is the inverter's own
// table delay at that load, within 1%, for a rising input (falling output).
TEST(StageBench, LumpedStageMatchesTheTableDelay) {
  pecan::StageDeckSetup setup = tiny_setup();
  pecan::TimingLibrary library = pecan::read_timing_library(root + "/lib/pecan_sg13g2_typ_1p20V_25C.lib");
  double pin = library.pin("sg13g2_nand2_1", "A").fall_capacitance;
  TempDir temp;
  pecan::SpiceEnv env = pecan::kit_spice_env("/opt/pdk");
  std::string deck = pecan::stage_deck(template_text(), setup, 96.6e-12, true, false, "* stage test", {pin});
  pecan::RunResult run = pecan::run_deck(temp.path.string(), deck, env);
  auto sinks = pecan::read_stage(run, "tiny", 1);
  const pecan::TimingArc &arc = pecan::arc_for(library, "sg13g2_inv_1", "Y", "A", {});
  double table = pecan::interpolate(arc.cell_fall, 96.6e-12, pin + 0.465e-15).value;
  EXPECT_NEAR(sinks[0].delay, table, 0.01 * table) << "ngspice " << sinks[0].delay << " s, table " << table << " s";
}

}  // namespace

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>

#include "bench/path_bench.h"
#include "rc/spef.h"
#include "spice/template.h"
#include "support.h"

namespace {

using pecan::test_support::expect_error;
using pecan::test_support::TempDir;

const std::string root = PECAN_SOURCE_DIR;
const std::string library_path = root + "/lib/pecan_sg13g2_typ_1p20V_25C.lib";
const std::string path_dir = root + "/tests/cases/path";

pecan::PathTiming time_the_path(double transition, bool rise) {
  pecan::TimingLibrary library = pecan::read_timing_library(library_path);
  auto verilog = pecan::read_verilog(path_dir + "/path.v");
  auto nets = pecan::read_spef(path_dir + "/path.spef");
  return pecan::time_path(library, verilog, path_dir + "/path.v", nets, path_dir + "/path.spef", transition, rise);
}

pecan::PathBenchOptions sdf_options(const TempDir &temp) {
  pecan::PathBenchOptions options;
  options.library = library_path;
  options.path_dir = path_dir;
  options.pdk_root = "/opt/pdk";
  options.work_dir = temp.path.string();
  return options;
}

TEST(PathTiming, EachStageTakesTheSlewBeforeIt) {
  pecan::PathTiming path = time_the_path(329.4e-12, true);
  ASSERT_EQ(path.stages.size(), 5u);

  // each stage timed alone here, its sink's slew the next input transition
  pecan::TimingLibrary library = pecan::read_timing_library(library_path);
  double transition = 329.4e-12, arrival = 0;
  bool rise = true;
  for (const pecan::PathStage &stage : path.stages) {
    pecan::StageTiming alone = pecan::time_stage(library, stage.stage, transition, rise);
    arrival += alone.sinks.at(0).delay;
    EXPECT_NEAR(stage.arrival, arrival, 1e-16) << stage.sink;
    transition = alone.sinks.at(0).slew;
    rise = alone.output_rise;
  }
  EXPECT_NEAR(path.delay, arrival, 1e-16);
  // an inverter first, so the nand3 input falls
  EXPECT_FALSE(path.stages[0].timing.output_rise);
  EXPECT_EQ(path.stages[4].sink, "u6:A");
}

TEST(PathTiming, NetsOutOfOrderFail) {
  pecan::TimingLibrary library = pecan::read_timing_library(library_path);
  auto verilog = pecan::read_verilog(path_dir + "/path.v");
  auto nets = pecan::read_spef(path_dir + "/path.spef");
  std::swap(nets[1], nets[2]);
  expect_error([&] { pecan::time_path(library, verilog, "path.v", nets, "path.spef", 329.4e-12, true); },
               {"path.spef", "net n1 ends at u2:A"});
}

TEST(PathSdf, ArcsAndWiresInTheirOwnEdges) {
  pecan::PathTiming rise = time_the_path(329.4e-12, true), fall = time_the_path(329.4e-12, false);
  std::string sdf = pecan::path_sdf("path", rise, fall);
  EXPECT_NE(sdf.find("(SDFVERSION \"3.0\")"), std::string::npos);
  EXPECT_NE(sdf.find("(TIMESCALE 1ps)"), std::string::npos);
  // u1 is an inverter: a rising path input gives its falling output, the second value
  char text[128];
  std::snprintf(text, sizeof text, "(IOPATH A Y (%.3f) (%.3f))", fall.stages[0].timing.pin_delay * 1e12,
                rise.stages[0].timing.pin_delay * 1e12);
  EXPECT_NE(sdf.find(text), std::string::npos) << text << "\n" << sdf;
  double wire = rise.stages[2].timing.sinks[0].delay - rise.stages[2].timing.pin_delay;
  std::snprintf(text, sizeof text, "(INTERCONNECT u3/X u4/A1 (%.3f)", wire * 1e12);   // buf_8 keeps the rise
  EXPECT_NE(sdf.find(rise.stages[2].timing.output_rise ? text : "INTERCONNECT u3/X u4/A1"), std::string::npos)
      << text << "\n" << sdf;
  expect_error([&] { pecan::path_sdf("path", fall, rise); }, {"not a rising and a falling input"});
}

TEST(PathBench, ErrorShareAndWorstInEitherOrder) {
  EXPECT_NEAR(pecan::path_error_share(110e-12, 100e-12), 1.0, 1e-9);
  EXPECT_GT(pecan::path_error_share(110.01e-12, 100e-12), 1.0);
  EXPECT_LT(pecan::path_error_share(90.01e-12, 100e-12), 1.0);
  expect_error([] { pecan::path_error_share(1e-12, 0); }, {"cannot be compared"});

  std::vector<pecan::PathRun> runs(2);
  runs[0].sinks = {{"u2/A", 100e-12, 104e-12, 99e-12}, {"u6/A", 500e-12, 520e-12, 470e-12}};
  runs[1].sinks = {{"u2/A", 100e-12, 101e-12, 100e-12}, {"u6/A", 600e-12, 570e-12, 606e-12}};
  EXPECT_NEAR(pecan::worst_path_error(runs, &pecan::PathSinkRow::pecan), 0.5, 1e-9);
  EXPECT_NEAR(pecan::worst_path_error(runs, &pecan::PathSinkRow::opensta), 0.6, 1e-9);
  std::reverse(runs.begin(), runs.end());
  EXPECT_NEAR(pecan::worst_path_error(runs, &pecan::PathSinkRow::pecan), 0.5, 1e-9);
  EXPECT_NEAR(pecan::stage_delay(runs[1].sinks, 1, &pecan::PathSinkRow::pecan), 416e-12, 1e-18);
  expect_error([] { pecan::worst_path_error({}, &pecan::PathSinkRow::pecan); }, {"no runs"});
}

TEST(PathBench, ReaderRefusesMissingRepeatedOrGarbledLines) {
  pecan::RunResult run;
  run.output = "PA 1 delay=1e-10\nPA 2 delay=2e-10\n";
  EXPECT_DOUBLE_EQ(pecan::read_path(run, "path", 2)[1], 2e-10);
  for (const std::string &output : {std::string("PA 1 delay=1e-10\n"), std::string("PA 1 delay=1e-10\nPA 1 delay=1e-10\n"),
                                    std::string("PA 1 delay=1e-10\nPA 2 delay=-1\n"),
                                    std::string("PA 1 delay=1e-10\nPA 2 delay=x\n")}) {
    run.output = output;
    expect_error([&] { pecan::read_path(run, "path input rise", 2); }, {"path input rise"});
  }
}

TEST(PathSdf, OpenStaReadsItBackAndRefusesAGarbledOrWrongOne) {
  TempDir temp;
  pecan::PathBenchOptions options = sdf_options(temp);
  pecan::SdfCheck check = pecan::check_sdf(options);
  EXPECT_NEAR(check.sta_rise, check.pecan_rise, 0.01e-12);
  EXPECT_NEAR(check.sta_fall, check.pecan_fall, 0.01e-12);

  std::string good = pecan::read_text_file(check.sdf);
  std::string garbled = (temp.path / "garbled.sdf").string();
  std::ofstream(garbled) << good.substr(0, good.size() / 2);
  expect_error([&] { pecan::check_sdf(options, garbled); }, {"OpenSTA on the path"});

  // one IOPATH a nanosecond off
  std::string wrong = good;
  std::size_t at = wrong.find("(IOPATH A Y (");
  ASSERT_NE(at, std::string::npos);
  wrong.insert(at + 13, "1");
  std::string edited = (temp.path / "wrong.sdf").string();
  std::ofstream(edited) << wrong;
  expect_error([&] { pecan::check_sdf(options, edited); }, {"wrong.sdf", "PECAN has"});
}

TEST(PathBench, SharesAddUpToTheDifference) {
  std::vector<pecan::PathSinkRow> sinks = {{"u2/A", 100e-12, 101e-12, 0, 0, 0},
                                           {"u3/A", 300e-12, 280e-12, 0, 185e-12, 182e-12}};
  EXPECT_FALSE(pecan::stage_misses(sinks, 0));
  EXPECT_TRUE(pecan::stage_misses(sinks, 1));   // 179 ps against 200 ps
  pecan::ErrorShares shares = pecan::error_shares(sinks, 1);
  EXPECT_NEAR(shares.waveform, -15e-12, 1e-18);
  EXPECT_NEAR(shares.receiver, -3e-12, 1e-18);
  EXPECT_NEAR(shares.model, -3e-12, 1e-18);
  EXPECT_NEAR(shares.waveform + shares.receiver + shares.model, 179e-12 - 200e-12, 1e-18);
  expect_error([&] { pecan::error_shares(sinks, 0); }, {"u2/A", "not replayed"});

  // just inside and just past the stage bound of 5%
  std::vector<pecan::PathSinkRow> near = {{"u2/A", 100e-12, 104.99e-12, 0, 0, 0}};
  EXPECT_FALSE(pecan::stage_misses(near, 0));
  near[0].pecan = 105.01e-12;
  EXPECT_TRUE(pecan::stage_misses(near, 0));
}

// a mux2_1 whose select is left free keeps three live arcs from A0, which the
// path script refuses rather than time beside each other
TEST(PathSdf, FreeSelectLeavesMoreThanOneArc) {
  TempDir temp;
  std::string verilog = pecan::read_text_file(path_dir + "/path.v");
  verilog.replace(verilog.find(".S(1'b0)"), 8, ".S(sel)");
  verilog.replace(verilog.find("module path (in, out);"), 22, "module path (in, sel, out);\n  input sel;");
  std::ofstream(temp.path / "path.v") << verilog;
  std::filesystem::copy_file(path_dir + "/path.spef", temp.path / "path.spef");
  expect_error(
      [&] {
        pecan::opensta_path(library_path, temp.path.string(), {"u2/A", "u3/A", "u4/A1", "u5/A0", "u6/A"},
                            "dmp_ceff_elmore", "", 329.4e-12, true, (temp.path / "sta").string());
      },
      {"OpenSTA on the path", "exited"});
  std::string log = pecan::read_text_file((temp.path / "sta" / "dmp_ceff_elmore.rise.log").string());
  EXPECT_NE(log.find("live arcs from u5/A0"), std::string::npos) << log;
}

TEST(PathSdf, SwappedWireEdgesAreCaught) {
  TempDir temp;
  pecan::PathBenchOptions options = sdf_options(temp);
  pecan::SdfCheck check = pecan::check_sdf(options);
  std::string text = pecan::read_text_file(check.sdf);

  // rise and fall of the first INTERCONNECT exchanged
  std::size_t begin = text.find("(INTERCONNECT u1/Y u2/A (");
  ASSERT_NE(begin, std::string::npos);
  std::size_t first = text.find('(', begin + 1) , middle = text.find(") (", first), end = text.find("))", middle);
  std::string rise = text.substr(first + 1, middle - first - 1), fall = text.substr(middle + 3, end - middle - 3);
  ASSERT_NE(rise, fall);
  std::string swapped = text.substr(0, first + 1) + fall + ") (" + rise + text.substr(end);
  std::string path = (temp.path / "swapped.sdf").string();
  std::ofstream(path) << swapped;
  expect_error([&] { pecan::check_sdf(options, path); }, {"swapped.sdf", "at u2/A"});
}

TEST(PathBench, FirstStageMustAgreeWithItsReplay) {
  pecan::PathSinkRow first{"u2/A", 100.99e-12, 101e-12, 0, 100e-12, 100.3e-12};
  pecan::check_first_stage(first, "path input rise");
  first.ngspice = 101.01e-12;
  expect_error([&] { pecan::check_first_stage(first, "path input rise"); }, {"path input rise", "first stage"});
  first.ngspice = 98.99e-12;
  expect_error([&] { pecan::check_first_stage(first, "path input rise"); }, {"first stage"});
  first.ngspice = 100e-12;
  first.ramp_receiver = 0;
  expect_error([&] { pecan::check_first_stage(first, "path input rise"); }, {"first stage"});
}

}  // namespace

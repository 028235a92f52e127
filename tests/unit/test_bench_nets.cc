#include <gtest/gtest.h>

#include <sys/wait.h>

#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>

#include "bench/nets.h"
#include "characterise/equivalence.h"
#include "spice/template.h"
#include "support.h"

namespace {

using pecan::test_support::expect_error;
using pecan::test_support::TempDir;

const std::string nets_dir = std::string(PECAN_SOURCE_DIR) + "/tests/cases/nets";

TEST(BenchNets, EveryNetReads) {
  for (const std::string &name : pecan::bench_nets()) {
    pecan::TestNet net = pecan::read_test_net(nets_dir, name);
    EXPECT_EQ(net.driver.instance, "drv") << name;
    EXPECT_FALSE(net.receivers.empty()) << name;
  }
}

TEST(BenchNets, DriverReceiversAndTiesOfLineLong) {
  pecan::TestNet net = pecan::read_test_net(nets_dir, "line_long");
  EXPECT_EQ(net.driver.cell, "sg13g2_a21oi_2");
  EXPECT_EQ(net.driver.input, "A1");
  EXPECT_EQ(net.driver.pin, "Y");
  EXPECT_EQ(net.driver.ties.at("A2"), 1);
  EXPECT_EQ(net.driver.ties.at("B1"), 0);
  ASSERT_EQ(net.receivers.size(), 1u);
  EXPECT_EQ(net.receivers[0].cell, "sg13g2_o21ai_1");
  EXPECT_EQ(net.receivers[0].pin, "A1");
  EXPECT_EQ(net.receivers[0].ties.at("A2"), 0);
  EXPECT_EQ(net.receivers[0].ties.at("B1"), 1);
}

void write(const std::string &path, const std::string &text) { std::ofstream(path) << text; }

TEST(BenchNets, GarbledOrIncompleteVerilogFails) {
  TempDir temp;
  std::string dir = temp.path.string();
  write(dir + "/swapped.v",
        "module swapped (in, out1);\n  sg13g2_inv_1 drv (.A(in), .Y(drv_net));\n"
        "  sg13g2_inv_1 rcv2 (.A(drv_net), .Y(out1));\nendmodule\n");
  expect_error([&] { pecan::read_test_net(dir, "swapped"); }, {"swapped.v:3", "rcv1"});
  write(dir + "/driverless.v", "module driverless (in, out1);\n  sg13g2_inv_1 rcv1 (.A(drv_net), .Y(out1));\nendmodule\n");
  expect_error([&] { pecan::read_test_net(dir, "driverless"); }, {"driverless.v", "driver"});
  write(dir + "/cut.v", "module cut (in, out1);\n  sg13g2_inv_1 drv (.A(in), .Y(drv_net)\n");
  expect_error([&] { pecan::read_test_net(dir, "cut"); }, {"cut.v:2"});
  expect_error([&] { pecan::read_test_net(dir, "absent"); }, {"absent.v"});
}

struct CommandRun {
  int status = -1;
  std::string output;
};

CommandRun run_command(const std::string &command) {
  CommandRun result;
  result.status = pecan::test_support::run_command(command, result.output);
  return result;
}

// line_long is 100 equal segments with half a segment's capacitance at each
// end, so its Elmore delay is R (C / 2 + Cpin) exactly.
TEST(BenchNets, ElmoreCommandOnLineLong) {
  const char *binary = std::getenv("PECAN");
  ASSERT_NE(binary, nullptr) << "PECAN is not set";
  const std::string committed = std::string(PECAN_SOURCE_DIR) + "/lib/pecan_sg13g2_typ_1p20V_25C.lib";
  auto [rise, fall] = pecan::written_capacitance(committed, "sg13g2_o21ai_1", "A1");
  double expected = 618.0 * (111.624e-15 / 2 + (rise + fall) / 2) * 1e12;

  CommandRun run = run_command(std::string(binary) + " elmore --nets " + nets_dir + " --net line_long --lib " + committed);
  ASSERT_EQ(run.status, 0) << run.output;
  std::istringstream lines(run.output);
  std::string sink, extra;
  double picoseconds = 0;
  ASSERT_TRUE(lines >> sink >> picoseconds) << run.output;
  EXPECT_EQ(sink, "rcv1:A1");
  EXPECT_NEAR(picoseconds, expected, 1e-5 * expected);
  EXPECT_FALSE(lines >> extra) << run.output;
}

TEST(BenchNets, ElmoreCommandRefusesAResistanceUnitTheTwinDoesNotShare) {
  const char *binary = std::getenv("PECAN");
  ASSERT_NE(binary, nullptr) << "PECAN is not set";
  TempDir temp;
  std::string dir = temp.path.string();
  for (const char *suffix : {".v", ".sp"})
    std::filesystem::copy_file(nets_dir + "/line_long" + suffix, dir + "/line_long" + suffix);
  std::string spef = pecan::read_text_file(nets_dir + "/line_long.spef");
  std::size_t unit = spef.find("*R_UNIT 1 KOHM\n");
  ASSERT_NE(unit, std::string::npos);
  write(dir + "/line_long.spef", spef.replace(unit, 14, "*R_UNIT 1 OHM"));

  const std::string committed = std::string(PECAN_SOURCE_DIR) + "/lib/pecan_sg13g2_typ_1p20V_25C.lib";
  CommandRun run = run_command(std::string(binary) + " elmore --nets " + dir + " --net line_long --lib " + committed);
  EXPECT_EQ(run.status, 1);
  EXPECT_NE(run.output.find("pecan: line_long: drv_net has 0.618 Ohm in " + dir + "/line_long.spef and 618 Ohm in its SPICE twin"),
            std::string::npos)
      << run.output;
}

}  // namespace

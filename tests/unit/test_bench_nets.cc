#include <gtest/gtest.h>

#include <fstream>

#include "bench/nets.h"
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

}  // namespace

#include <gtest/gtest.h>

#include <algorithm>
#include <chrono>
#include <cmath>
#include <fstream>
#include <stdexcept>
#include <thread>

#include "bench/solver.h"
#include "support.h"

namespace {

const std::vector<double> axis = {18.6e-12, 96.6e-12, 174e-12, 329.4e-12, 640.8e-12, 1263e-12, 2507.4e-12};

TEST(SolverBench, SourcesFromTheTemplateAxis) {
  auto sources = pecan::bench_sources(axis, 0.2, 0.8, 1.0);
  ASSERT_EQ(sources.size(), 4u);
  // 96.6 ps between 20% and 80% is a 161 ps ramp from rail to rail
  EXPECT_NEAR(sources[0].source.ramp, 161e-12, 1e-18);
  EXPECT_NEAR(sources[2].source.ramp, 4179e-12, 1e-15);
  EXPECT_EQ(sources[3].source.kind, pecan::Source::Kind::thevenin);
  EXPECT_NEAR(sources[3].source.ramp, 290e-12, 1e-18);
  EXPECT_DOUBLE_EQ(sources[3].source.ohms, 1e3);
  EXPECT_THROW(pecan::bench_sources({1e-12, 2e-12}, 0.2, 0.8, 1.0), std::runtime_error);
  EXPECT_THROW(pecan::bench_sources(axis, 0.8, 0.2, 1.0), std::runtime_error);
}

TEST(SolverBench, DeckDrivesTheTwinDirectlyOrBehindItsResistance) {
  auto sources = pecan::bench_sources(axis, 0.2, 0.8, 1.0);
  std::string ramp = pecan::bench_deck("branch_far", "/nets/branch_far.sp", 2, sources[0].source, {0.2, 0.5, 0.8},
                                       5e-9, 1e-13);
  EXPECT_NE(ramp.find("xnet src r1 r2 branch_far"), std::string::npos) << ramp;
  EXPECT_EQ(ramp.find("rsrc"), std::string::npos);
  EXPECT_NE(ramp.find("meas tran delay trig v(src) val=0.8 rise=1 targ v(r2) val=0.8 rise=1"), std::string::npos)
      << ramp;
  EXPECT_NE(ramp.find("echo \"SB 2 2 $&delay\""), std::string::npos);
  std::string thevenin = pecan::bench_deck("branch_far", "/nets/branch_far.sp", 2, sources[3].source,
                                           {0.2, 0.5, 0.8}, 5e-9, 1e-13);
  EXPECT_NE(thevenin.find("rsrc src drv 1000"), std::string::npos) << thevenin;
  EXPECT_NE(thevenin.find("xnet drv r1 r2 branch_far"), std::string::npos);
}

TEST(SolverBench, ReadsEveryDelayToItsOwnDigits) {
  // a 0.2395 ps wire delay keeps all of its printed digits
  auto delays = pecan::read_bench("SB 1 0 2.39512345e-13\nSB 1 1 2e-11\nSB 2 0 3e-11\nSB 2 1 4e-11\n", "net", 2, 2);
  EXPECT_DOUBLE_EQ(delays[0][0], 2.39512345e-13);
  EXPECT_DOUBLE_EQ(delays[1][0], 3e-11);
  EXPECT_DOUBLE_EQ(delays[0][1], 2e-11);
}

TEST(SolverBench, MissingGarbledOrFailedCrossingFails) {
  for (const std::string &output : {std::string("SB 1 0 1e-11\nSB 1 1 2e-11\nSB 2 0 3e-11\n"),
                                    std::string("SB 1 0 1e-11\nSB 1 1 2e-11\nSB 2 0 3e-11\nSB 2 1 -1\n"),
                                    std::string("SB 1 0 1e-11\nSB 1 1 2e-11\nSB 2 0 3e-11\nSB 2 1 x\n"),
                                    std::string("SB 1 0 1e-11\nSB 1 1 2e-11\nSB 2 0 3e-11\nSB 3 1 4e-11\n")}) {
    try {
      pecan::read_bench(output, "line_mid ramp 96.6 ps", 2, 2);
      FAIL() << "accepted: " << output;
    } catch (const std::runtime_error &error) {
      EXPECT_NE(std::string(error.what()).find("line_mid ramp 96.6 ps"), std::string::npos) << error.what();
    }
  }
}

TEST(SolverBench, TwinTotalsFromItsOwnLines) {
  // line_short: 10 segments of 5.15 Ohm, 9.302 fF of wire in all
  auto totals = pecan::twin_totals(std::string(PECAN_SOURCE_DIR) + "/tests/cases/nets/line_short.sp");
  EXPECT_NEAR(totals.ohms, 51.5, 1e-9);
  EXPECT_NEAR(totals.farads, 9.302e-15, 1e-20);
  EXPECT_THROW(pecan::twin_totals(std::string(PECAN_SOURCE_DIR) + "/tests/cases/nets/absent.sp"), std::runtime_error);

  // no capacitor, or a value that is not a number
  pecan::test_support::TempDir temp;
  std::string bare = (temp.path / "bare.sp").string();
  std::ofstream(bare) << ".subckt bare drv rcv1\nR1 drv rcv1 5.15\n.ends\n";
  EXPECT_THROW(pecan::twin_totals(bare), std::runtime_error);
  std::string garbled = (temp.path / "garbled.sp").string();
  std::ofstream(garbled) << ".subckt garbled drv rcv1\nR1 drv rcv1 5.15\nC1 rcv1 0 abc\n.ends\n";
  EXPECT_THROW(pecan::twin_totals(garbled), std::runtime_error);
}

TEST(SolverBench, SinksMapToTwinPorts) {
  EXPECT_EQ(pecan::twin_port("rcv1:A"), 1u);
  EXPECT_EQ(pecan::twin_port("rcv12:B"), 12u);
  EXPECT_THROW(pecan::twin_port("drv:Y"), std::runtime_error);
  EXPECT_THROW(pecan::twin_port("rcvx:A"), std::runtime_error);
  EXPECT_THROW(pecan::twin_port("rcv:A"), std::runtime_error);
}

pecan::BenchRow timed(double solver, double ngspice) {
  pecan::BenchRow row;
  row.net = "line_mid";
  row.source = "ramp 96.6 ps";
  row.solver_seconds = solver;
  row.ngspice_seconds = ngspice;
  return row;
}

TEST(SolverBench, MedianSpeedupInEitherOrder) {
  // ratios 2, 40 and 10
  std::vector<pecan::BenchRow> rows = {timed(1e-3, 2e-3), timed(1e-3, 40e-3), timed(2e-3, 20e-3)};
  EXPECT_DOUBLE_EQ(pecan::median_speedup(rows), 10);
  std::reverse(rows.begin(), rows.end());
  EXPECT_DOUBLE_EQ(pecan::median_speedup(rows), 10);

  // an even count takes the mean of the middle two
  rows.push_back(timed(1e-3, 11e-3));
  EXPECT_DOUBLE_EQ(pecan::median_speedup(rows), 10.5);
}

TEST(SolverBench, ThreadProcessorTimeCountsWorkAndNotWaiting) {
  // a thread that waits 50 ms uses far less than that of its processor time,
  // and one that works uses more than none: the speed row's solver time is
  // the work of its own thread, whatever else shares the cores
  double before = pecan::thread_cpu_seconds();
  std::this_thread::sleep_for(std::chrono::milliseconds(50));
  double waited = pecan::thread_cpu_seconds() - before;
  EXPECT_GE(waited, 0);
  EXPECT_LT(waited, 10e-3);
  before = pecan::thread_cpu_seconds();
  volatile double sum = 0;
  for (int k = 0; k < 2000000; ++k)
    sum = sum + 1.0 / (k + 1);
  EXPECT_GT(pecan::thread_cpu_seconds() - before, 0);
}

TEST(SolverBench, MedianSpeedupRefusesNoRunsOrATimeOfZero) {
  EXPECT_THROW(pecan::median_speedup({}), std::runtime_error);
  EXPECT_THROW(pecan::median_speedup({timed(0, 1e-3)}), std::runtime_error);
  EXPECT_THROW(pecan::median_speedup({timed(1e-3, 0)}), std::runtime_error);
  EXPECT_THROW(pecan::median_speedup({timed(NAN, 1e-3)}), std::runtime_error);
}

}  // namespace

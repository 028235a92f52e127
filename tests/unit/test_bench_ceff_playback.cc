#include <gtest/gtest.h>

#include <algorithm>

#include "bench/ceff_playback.h"
#include "support.h"

namespace {

using pecan::test_support::expect_error;

pecan::CeffPlaybackRow row_of(const std::string &net, double ceff_delay, double tree_delay, double ceff_slew,
                              double tree_slew) {
  pecan::CeffPlaybackRow row;
  row.net = net;
  row.driver = "sg13g2_inv_1 A->Y";
  row.stage.net = "drv_net";
  row.stage.arc = "sg13g2_inv_1 A->Y fall";
  row.stage.ceff.ceff = 50e-15;
  row.stage.pi.c1 = 10e-15;
  row.stage.pi.r = 100;
  row.stage.pi.c2 = 40e-15;
  row.into_ceff = {ceff_delay, ceff_slew};
  row.into_tree = {tree_delay, tree_slew};
  return row;
}

TEST(CeffPlayback, LargestDifferenceInEitherOrderAndSign) {
  // delays +2% and -3%, slews -10% and +4%
  std::vector<pecan::CeffPlaybackRow> rows = {row_of("a", 102e-12, 100e-12, 90e-12, 100e-12),
                                              row_of("b", 97e-12, 100e-12, 52e-12, 50e-12)};
  EXPECT_NEAR(pecan::largest_ceff_difference(rows, false), 0.03, 1e-12);
  EXPECT_NEAR(pecan::largest_ceff_difference(rows, true), 0.10, 1e-12);
  std::reverse(rows.begin(), rows.end());
  EXPECT_NEAR(pecan::largest_ceff_difference(rows, false), 0.03, 1e-12);
  EXPECT_NEAR(pecan::largest_ceff_difference(rows, true), 0.10, 1e-12);
}

TEST(CeffPlayback, NoRowsOrABadTreeValueFails) {
  expect_error([] { pecan::largest_ceff_difference({}, false); }, {"no rows"});
  expect_error([] { pecan::largest_ceff_difference({row_of("a", 1e-12, 0, 1e-12, 1e-12)}, false); }, {"positive"});
}

TEST(CeffPlayback, ReportsNameTheirCommandAndEveryRow) {
  pecan::CeffPlaybackRun run;
  run.header.slew_lower_rise = 0.2;
  run.header.slew_upper_rise = 0.8;
  run.transition = 329.4e-12;
  run.rows = {row_of("line_mid", 102e-12, 100e-12, 90e-12, 100e-12)};
  run.rows[0].stage.sinks.push_back({"rcv1:A", 120e-12, 95e-12});
  std::string playback = pecan::ceff_playback_report(run, "make ceff-playback");
  EXPECT_NE(playback.find("`make ceff-playback`"), std::string::npos);
  EXPECT_NE(playback.find("| line_mid | sg13g2_inv_1 A->Y | rise | 50.00 | 102.00 | 100.00 | +2.00% | 90.00 | 100.00 | "
                          "-10.00% |"),
            std::string::npos)
      << playback;
  EXPECT_NE(playback.find("sets no bound"), std::string::npos);
  std::string stage = pecan::stage_delay_report(run, "make ceff-playback");
  EXPECT_NE(stage.find("| line_mid | rise | rcv1:A | 120.00 | 95.00 |"), std::string::npos) << stage;
}

}  // namespace

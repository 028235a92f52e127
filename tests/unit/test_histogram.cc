#include <gtest/gtest.h>

#include <sys/wait.h>

#include <algorithm>
#include <cstdio>
#include <cstdlib>
#include <sstream>
#include <string>
#include <vector>

#include "report/histogram.h"
#include "spice/template.h"
#include "support.h"

namespace {

using pecan::test_support::expect_error;
using pecan::test_support::TempDir;

std::string fixture_path() { return std::string(PECAN_SOURCE_DIR) + "/tests/cases/histogram/small.csv"; }

std::string write_csv(const TempDir &folder, const std::string &text) {
  std::string path = (folder.path / "reference.tt.csv").string();
  pecan::write_text_file(path, text);
  return path;
}

std::vector<double> errors_of(const std::vector<pecan::ComparisonRow> &rows) {
  std::vector<double> errors;
  for (const pecan::ComparisonRow &row : rows)
    errors.push_back(pecan::relative_error(row));
  return errors;
}

// the fields of every line in the given column order
std::string reorder(const std::string &text, const std::vector<int> &order, const std::string &line_end) {
  std::istringstream in(text);
  std::string line, result;
  while (std::getline(in, line)) {
    std::vector<std::string> fields;
    std::istringstream split(line);
    std::string field;
    while (std::getline(split, field, ','))
      fields.push_back(field);
    for (std::size_t k = 0; k < order.size(); ++k)
      result += (k ? "," : "") + fields[order[k]];
    result += line_end;
  }
  return result;
}

TEST(Histogram, HandCountedBin) {
  // Errors of the fixture in file order (lines 2 to 11), in percent:
  // +2 (edge), +3, -1, +4, +8, +15, -8.5, -3, -25, +25.
  // "2% to 5%" holds +2, +3 and +4, so 3 rows.
  auto histogram = pecan::make_histogram(errors_of(pecan::read_comparison(fixture_path())));
  EXPECT_EQ(pecan::bin_label(6), "2% to 5%");
  EXPECT_EQ(histogram.counts[6], 3);
  EXPECT_EQ(histogram.count, 10);
  long total = 0;
  for (long count : histogram.counts)
    total += count;
  EXPECT_EQ(total, 10);
}

TEST(Histogram, EdgeGoesToUpperBin) {
  auto rows = pecan::read_comparison(fixture_path());
  ASSERT_EQ(rows[0].line, 2);
  EXPECT_EQ(pecan::histogram_bin(pecan::relative_error(rows[0])), 6u);

  EXPECT_EQ(pecan::histogram_bin(-0.2), 1u);
  EXPECT_EQ(pecan::histogram_bin(-0.2000001), 0u);
  EXPECT_EQ(pecan::histogram_bin(0.0), 5u);
  EXPECT_EQ(pecan::histogram_bin(-0.0001), 4u);
  EXPECT_EQ(pecan::histogram_bin(0.2), 9u);
  EXPECT_EQ(pecan::bin_label(0), "below -20%");
  EXPECT_EQ(pecan::bin_label(9), "20% and above");
}

TEST(Histogram, MedianAndMean) {
  // |errors| sorted: 1, 2, 3, 3, 4, 8, 8.5, 15, 25, 25 (percent)
  // median (4 + 8) / 2 = 6, mean 94.5 / 10 = 9.45
  auto histogram = pecan::make_histogram(errors_of(pecan::read_comparison(fixture_path())));
  EXPECT_NEAR(histogram.median_absolute, 0.06, 1e-12);
  EXPECT_NEAR(histogram.mean_absolute, 0.0945, 1e-12);
}

TEST(Histogram, ColumnOrderDoesNotMatter) {
  TempDir folder;
  std::string text = pecan::read_text_file(fixture_path());
  auto expected = pecan::read_comparison(fixture_path());
  // kit_ps, table, own_ps, index, cell; arc and timing_type dropped
  for (const char *line_end : {"\n", "\r\n"}) {
    auto rows = pecan::read_comparison(write_csv(folder, reorder(text, {6, 3, 5, 4, 0}, line_end)));
    ASSERT_EQ(rows.size(), expected.size());
    for (std::size_t k = 0; k < rows.size(); ++k) {
      EXPECT_EQ(rows[k].cell, expected[k].cell);
      EXPECT_EQ(rows[k].table, expected[k].table);
      EXPECT_EQ(rows[k].own_ps, expected[k].own_ps);
      EXPECT_EQ(rows[k].kit_ps, expected[k].kit_ps);
      EXPECT_EQ(rows[k].line, expected[k].line);
    }
  }
}

TEST(Histogram, BadInputFails) {
  TempDir folder;
  std::string header = "cell,arc,timing_type,table,index,own_ps,kit_ps\n";
  std::string good = "sg13g2_inv_1,A-Y,combinational,cell_rise,0 0,51,50\n";

  std::string absent = (folder.path / "absent.csv").string();
  expect_error([&] { pecan::read_comparison(absent); }, {absent});

  std::string path = write_csv(folder, "");
  expect_error([&] { pecan::read_comparison(path); }, {path, "empty"});

  path = write_csv(folder, "cell,arc,timing_type,table,index,own_ps\nsg13g2_inv_1,A-Y,combinational,cell_rise,0 0,51\n");
  expect_error([&] { pecan::read_comparison(path); }, {path + ":1:", "kit_ps"});

  path = write_csv(folder, header + good + "sg13g2_inv_1,A-Y,combinational,cell_rise,0 1,30.9x,50\n");
  expect_error([&] { pecan::read_comparison(path); }, {path + ":3:", "own_ps", "30.9x"});

  path = write_csv(folder, header + good + "sg13g2_inv_1,A-Y,combinational,cell_rise,0 1,nan,50\n");
  expect_error([&] { pecan::read_comparison(path); }, {path + ":3:", "own_ps", "nan"});

  path = write_csv(folder, header + "sg13g2_inv_1,A-Y,combinational,cell_rise,0 0,51\n" + good);
  expect_error([&] { pecan::read_comparison(path); }, {path + ":2:", "7 fields, found 6"});

  path = write_csv(folder, header + good + good + "sg13g2_inv_1,A-Y,combinational,cell_rise,0 2,51,0\n");
  expect_error([&] { pecan::read_comparison(path); }, {path + ":4:", "kit_ps is zero"});
}

TEST(Histogram, BarsScaleToLargestBin) {
  pecan::Histogram histogram;
  histogram.counts[2] = 1000;
  histogram.counts[5] = 1;
  histogram.count = 1001;
  std::istringstream in(pecan::render_histogram(histogram));
  std::vector<std::string> lines;
  for (std::string line; std::getline(in, line);)
    lines.push_back(line);
  ASSERT_EQ(lines.size(), pecan::histogram_bins + 1);
  auto bar = [](const std::string &line) { return std::count(line.begin(), line.end(), '#'); };
  EXPECT_EQ(bar(lines[2]), 40);
  EXPECT_EQ(bar(lines[5]), 1);
  EXPECT_EQ(bar(lines[0]), 0);
  EXPECT_EQ(lines[0].find("below -20%"), 0u);
  EXPECT_NE(lines.back().find("count 1001"), std::string::npos);
}

TEST(Histogram, ReportHasEveryTableAndCell) {
  std::string report =
      pecan::comparison_report(pecan::read_comparison(fixture_path()), "make check (pecan histogram)", "small.csv");
  EXPECT_EQ(report.find("# Comparison with the kit's tables\n"), 0u);
  EXPECT_NE(report.find("Generated by `make check (pecan histogram)` from small.csv; do not edit."), std::string::npos);
  for (const char *heading : {"### cell_rise", "### cell_fall", "### rise_transition", "### fall_transition",
                              "### sg13g2_inv_1", "### sg13g2_nand2_1"})
    EXPECT_NE(report.find(std::string(heading) + "\n\n```text\n"), std::string::npos) << heading;
  // sg13g2_inv_1 has |errors| 1, 2, 3, 4 and 8 percent
  EXPECT_NE(report.find("count 5, median |error| 3.00%, mean |error| 3.60%"), std::string::npos);
}

TEST(Histogram, CommandWritesReport) {
  const char *pecan_binary = std::getenv("PECAN");
  if (!pecan_binary)
    GTEST_SKIP() << "PECAN is not set";
  TempDir folder;
  std::string report = (folder.path / "reports" / "kit_comparison.md").string();
  auto run = pecan::test_support::run_command;

  std::string output;
  EXPECT_EQ(run(std::string(pecan_binary) + " histogram --csv tt=" + fixture_path() + " --csv ss=" + fixture_path() +
                    " --report " + report,
                output),
            0);
  EXPECT_EQ(output, pecan::read_text_file(report));
  // one section per corner, in the order given, each against the kit's library of that corner
  std::size_t typical = output.find("\n## Corner tt\n\nAgainst `sg13g2_stdcell_typ_1p20V_25C.lib`");
  std::size_t slow = output.find("\n## Corner ss\n\nAgainst `sg13g2_stdcell_slow_1p08V_125C.lib`");
  EXPECT_NE(typical, std::string::npos) << output;
  EXPECT_NE(slow, std::string::npos) << output;
  EXPECT_LT(typical, slow);
  EXPECT_NE(output.find("\n#### cell_rise\n\n```text\n", slow), std::string::npos);

  std::string absent = (folder.path / "absent.csv").string();
  for (const std::string &csv : {"tt=" + absent, fixture_path(), "nocorner=" + fixture_path(), "=" + fixture_path(),
                                 "tt=" + fixture_path() + " --csv tt=" + fixture_path()}) {
    output.clear();
    EXPECT_EQ(run(std::string(pecan_binary) + " histogram --csv " + csv + " --report " + report, output), 1) << csv;
  }
  output.clear();
  run(std::string(pecan_binary) + " histogram --csv tt=" + absent + " --report " + report, output);
  EXPECT_EQ(output.find("pecan: cannot read " + absent), 0u) << output;
  output.clear();
  run(std::string(pecan_binary) + " histogram --csv nocorner=" + fixture_path() + " --report " + report, output);
  EXPECT_NE(output.find("unknown corner 'nocorner'"), std::string::npos) << output;
}

}  // namespace

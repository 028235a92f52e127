// Histograms of the relative error of our Liberty tables against the kit's,
// read from the sign-off tool's reference csv. Each row holds our value and
// the kit's at one of the kit's grid points, and its error is counted in one
// of ten fixed bins per table kind and per cell.
#pragma once

#include <array>
#include <cstddef>
#include <string>
#include <vector>

namespace pecan {

struct ComparisonRow {
  std::string cell;
  std::string table;
  double own_ps = 0;
  double kit_ps = 0;
  int line = 0;
};

// Finds cell, table, own_ps and kit_ps by header name and ignores other
// columns. A missing column, a row with the wrong field count, a number that
// does not parse or is not finite, and a kit_ps of zero throw, naming origin
// and the line.
std::vector<ComparisonRow> parse_comparison(const std::string &text, const std::string &origin);
std::vector<ComparisonRow> read_comparison(const std::string &path);  // throws when unreadable

// (own_ps - kit_ps) / kit_ps
double relative_error(const ComparisonRow &row);

constexpr std::size_t histogram_bins = 10;

struct Histogram {
  std::array<long, histogram_bins> counts{};
  long count = 0;
  double median_absolute = 0;  // of |relative error|
  double mean_absolute = 0;
};

// Bin edges in percent: -20, -10, -5, -2, 0, 2, 5, 10 and 20. A value exactly
// on an edge goes to the bin above it, so 2% is counted in "2 to 5" and -20%
// in "-20 to -10".
std::size_t histogram_bin(double error);
std::string bin_label(std::size_t bin);

Histogram make_histogram(const std::vector<double> &errors);

// One line per bin with its label, count and a bar of # scaled to 40
// characters for the largest bin, then the count, median and mean.
std::string render_histogram(const Histogram &histogram);

// Markdown with one histogram per table kind and one per cell.
std::string comparison_report(const std::vector<ComparisonRow> &rows, const std::string &command,
                              const std::string &origin);

// One section per corner, each against the kit's library of that corner.
struct CornerComparison {
  std::string corner;                   // tt
  std::string kit_library;              // the kit's Liberty of the corner, as the report names it
  std::string origin;                   // the csv read
  std::vector<ComparisonRow> rows;
};
std::string comparison_report(const std::vector<CornerComparison> &corners, const std::string &command);

}  // namespace pecan

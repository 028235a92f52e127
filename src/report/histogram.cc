#include "report/histogram.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <iomanip>
#include <map>
#include <numeric>
#include <sstream>
#include <stdexcept>

#include "text/text.h"

namespace pecan {

namespace {

const std::array<double, histogram_bins - 1> edges_percent = {-20, -10, -5, -2, 0, 2, 5, 10, 20};
constexpr int bar_width = 40;

struct Columns {
  std::size_t cell = 0, table = 0, own = 0, kit = 0, count = 0;
};

[[noreturn]] void fail(const std::string &origin, int line, const std::string &message) {
  throw std::runtime_error(origin + ":" + std::to_string(line) + ": " + message);
}

std::vector<std::string> split_fields(const std::string &line) {
  std::vector<std::string> fields;
  std::size_t start = 0;
  while (true) {
    std::size_t comma = line.find(',', start);
    fields.push_back(trim(line.substr(start, comma - start)));
    if (comma == std::string::npos)
      return fields;
    start = comma + 1;
  }
}

Columns find_columns(const std::string &header, const std::string &origin) {
  std::vector<std::string> names = split_fields(header);
  auto find = [&](const std::string &name) {
    auto place = std::find(names.begin(), names.end(), name);
    if (place == names.end())
      fail(origin, 1, "the header has no column " + name);
    return static_cast<std::size_t>(place - names.begin());
  };
  Columns columns;
  columns.cell = find("cell");
  columns.table = find("table");
  columns.own = find("own_ps");
  columns.kit = find("kit_ps");
  columns.count = names.size();
  return columns;
}

double parse_number(const std::string &field, const std::string &column, const std::string &origin, int line) {
  char *end = nullptr;
  double value = std::strtod(field.c_str(), &end);
  if (field.empty() || end != field.c_str() + field.size() || !std::isfinite(value))
    fail(origin, line, column + " '" + field + "' is not a finite number");
  return value;
}

ComparisonRow parse_row(const std::vector<std::string> &fields, const Columns &columns, const std::string &origin,
                        int line) {
  if (fields.size() != columns.count)
    fail(origin, line,
         "expected " + std::to_string(columns.count) + " fields, found " + std::to_string(fields.size()));
  ComparisonRow row;
  row.cell = fields[columns.cell];
  row.table = fields[columns.table];
  row.own_ps = parse_number(fields[columns.own], "own_ps", origin, line);
  row.kit_ps = parse_number(fields[columns.kit], "kit_ps", origin, line);
  row.line = line;
  if (row.cell.empty() || row.table.empty())
    fail(origin, line, "empty cell or table");
  if (row.kit_ps == 0)
    fail(origin, line, "kit_ps is zero, so the relative error is undefined");
  return row;
}

std::string percent(double value) {
  char text[32];
  std::snprintf(text, sizeof text, "%g%%", value);
  return text;
}

int bar_length(long count, long largest) {
  if (count == 0)
    return 0;
  long length = std::lround(static_cast<double>(bar_width) * static_cast<double>(count) / static_cast<double>(largest));
  return static_cast<int>(std::max(1L, length));
}

void append_section(std::ostringstream &out, const std::string &title,
                    const std::map<std::string, std::vector<double>> &groups, const std::string &level = "##") {
  out << "\n" << level << " " << title << "\n";
  for (const auto &[name, errors] : groups)
    out << "\n" << level << "# " << name << "\n\n```text\n" << render_histogram(make_histogram(errors)) << "```\n";
}

}  // namespace

std::vector<ComparisonRow> parse_comparison(const std::string &text, const std::string &origin) {
  if (text.find_first_not_of(" \t\r\n") == std::string::npos)
    throw std::runtime_error(origin + ": empty file");
  std::istringstream in(text);
  std::string line;
  std::getline(in, line);
  Columns columns = find_columns(line, origin);

  std::vector<ComparisonRow> rows;
  int number = 1;
  while (std::getline(in, line))
    rows.push_back(parse_row(split_fields(line), columns, origin, ++number));
  if (rows.empty())
    throw std::runtime_error(origin + ": no rows after the header");
  return rows;
}

std::vector<ComparisonRow> read_comparison(const std::string &path) {
  return parse_comparison(read_text_file(path), path);
}

double relative_error(const ComparisonRow &row) { return (row.own_ps - row.kit_ps) / row.kit_ps; }

std::size_t histogram_bin(double error) {
  // Compare with edge / 100 rather than error * 100, so that an error from an
  // exact ratio such as 51 / 50 lands on its edge.
  std::size_t bin = 0;
  while (bin < edges_percent.size() && error >= edges_percent[bin] / 100)
    ++bin;
  return bin;
}

std::string bin_label(std::size_t bin) {
  if (bin == 0)
    return "below " + percent(edges_percent.front());
  if (bin == edges_percent.size())
    return percent(edges_percent.back()) + " and above";
  return percent(edges_percent[bin - 1]) + " to " + percent(edges_percent[bin]);
}

Histogram make_histogram(const std::vector<double> &errors) {
  Histogram histogram;
  std::vector<double> magnitudes;
  for (double error : errors) {
    ++histogram.counts[histogram_bin(error)];
    magnitudes.push_back(std::fabs(error));
  }
  histogram.count = static_cast<long>(errors.size());
  if (magnitudes.empty())
    return histogram;

  std::sort(magnitudes.begin(), magnitudes.end());
  std::size_t middle = magnitudes.size() / 2;
  histogram.median_absolute =
      magnitudes.size() % 2 ? magnitudes[middle] : (magnitudes[middle - 1] + magnitudes[middle]) / 2;
  histogram.mean_absolute = std::accumulate(magnitudes.begin(), magnitudes.end(), 0.0) / magnitudes.size();
  return histogram;
}

std::string render_histogram(const Histogram &histogram) {
  long largest = *std::max_element(histogram.counts.begin(), histogram.counts.end());
  int count_width = static_cast<int>(std::to_string(largest).size());
  std::ostringstream out;
  for (std::size_t bin = 0; bin < histogram_bins; ++bin) {
    long count = histogram.counts[bin];
    out << std::left << std::setw(15) << bin_label(bin) << std::right << std::setw(count_width) << count;
    if (count > 0)
      out << "  " << std::string(bar_length(count, largest), '#');
    out << "\n";
  }
  char summary[160];
  std::snprintf(summary, sizeof summary, "count %ld, median |error| %.2f%%, mean |error| %.2f%%\n", histogram.count,
                histogram.median_absolute * 100, histogram.mean_absolute * 100);
  out << summary;
  return out.str();
}

std::string comparison_report(const std::vector<ComparisonRow> &rows, const std::string &command,
                              const std::string &origin) {
  std::map<std::string, std::vector<double>> by_table, by_cell;
  for (const ComparisonRow &row : rows) {
    double error = relative_error(row);
    by_table[row.table].push_back(error);
    by_cell[row.cell].push_back(error);
  }

  std::ostringstream out;
  out << "# Comparison with the kit's tables\n\n";
  out << "Generated by `" << command << "` from " << origin << "; do not edit.\n\n";
  out << "Every row of the csv holds one entry of our Liberty tables and the kit's value at the same grid point. "
         "Its relative error is (own - kit) / kit in percent, so a positive error means our value is the larger "
         "one. A value exactly on a bin edge is counted in the bin above it, and the median and mean "
         "are taken over the absolute error.\n";
  append_section(out, "By table", by_table);
  append_section(out, "By cell", by_cell);
  return out.str();
}

std::string comparison_report(const std::vector<CornerComparison> &corners, const std::string &command) {
  if (corners.empty())
    throw std::runtime_error("comparison report: no corner");
  std::ostringstream out;
  out << "# Comparison with the kit's tables\n\n";
  out << "Generated by `" << command << "`; do not edit.\n\n";
  out << "Every row of signoff's reference csv of a corner holds one entry of our Liberty tables of that corner "
         "and the value of the kit's library of the same corner at the same grid point. Its relative error is "
         "(own - kit) / kit in percent, so a positive error means our value is the larger one. A value exactly on "
         "a bin edge is counted in the bin above it, and the median and mean are taken over the absolute error.\n";
  for (const CornerComparison &corner : corners) {
    std::map<std::string, std::vector<double>> by_table, by_cell, all;
    for (const ComparisonRow &row : corner.rows) {
      double error = relative_error(row);
      by_table[row.table].push_back(error);
      by_cell[row.cell].push_back(error);
      all["every table"].push_back(error);
    }
    out << "\n## Corner " << corner.corner << "\n\n";
    out << "Against `" << corner.kit_library << "`, from " << corner.origin << ".\n";
    append_section(out, "All tables", all, "###");
    append_section(out, "By table", by_table, "###");
    append_section(out, "By cell", by_cell, "###");
  }
  return out.str();
}

}  // namespace pecan

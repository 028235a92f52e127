#include "nldm/table.h"

#include <cmath>
#include <sstream>
#include <stdexcept>

namespace pecan {

namespace {

std::string text(double value) {
  std::ostringstream out;
  out << value;
  return out.str();
}

void check_axis(const std::vector<double> &axis, const char *name) {
  if (axis.size() < 2)
    throw std::invalid_argument(std::string("table ") + name + " has " + std::to_string(axis.size()) +
                                " point(s), at least 2 are needed");
  for (std::size_t i = 0; i < axis.size(); ++i) {
    if (!std::isfinite(axis[i]))
      throw std::invalid_argument(std::string("table ") + name + " point " + std::to_string(i + 1) +
                                  " is not a finite number");
    if (i > 0 && !(axis[i] > axis[i - 1]))
      throw std::invalid_argument(std::string("table ") + name + " is not strictly increasing at point " +
                                  std::to_string(i + 1) + " (" + text(axis[i]) + " after " + text(axis[i - 1]) + ")");
  }
}

// The interval used for x, clamped to the first or last one so that points
// off the grid extrapolate from the nearest interval.
std::size_t interval(const std::vector<double> &axis, double x) {
  std::size_t last = axis.size() - 2;
  for (std::size_t i = 0; i < last; ++i)
    if (x < axis[i + 1]) return i;
  return last;
}

}  // namespace

void check_table(const Table &table) {
  check_axis(table.index_1, "index_1");
  check_axis(table.index_2, "index_2");

  std::size_t expected = table.rows() * table.cols();
  if (table.values.size() != expected)
    throw std::invalid_argument("table has " + std::to_string(table.values.size()) + " values, its axes need " +
                                std::to_string(table.rows()) + " x " + std::to_string(table.cols()) + " = " +
                                std::to_string(expected));
  for (std::size_t k = 0; k < table.values.size(); ++k)
    if (!std::isfinite(table.values[k]))
      throw std::invalid_argument("table value at row " + std::to_string(k / table.cols() + 1) + ", column " +
                                  std::to_string(k % table.cols() + 1) + " is not a finite number");
}

Lookup interpolate(const Table &table, double x1, double x2) {
  check_table(table);
  if (!std::isfinite(x1) || !std::isfinite(x2))
    throw std::invalid_argument("table lookup at a point that is not finite");

  std::size_t i = interval(table.index_1, x1);
  std::size_t j = interval(table.index_2, x2);
  double dx1 = (x1 - table.index_1[i]) / (table.index_1[i + 1] - table.index_1[i]);
  double dx2 = (x2 - table.index_2[j]) / (table.index_2[j + 1] - table.index_2[j]);

  Lookup lookup;
  lookup.value = (1 - dx1) * (1 - dx2) * table.at(i, j) + dx1 * (1 - dx2) * table.at(i + 1, j) +
                 (1 - dx1) * dx2 * table.at(i, j + 1) + dx1 * dx2 * table.at(i + 1, j + 1);
  lookup.extrapolated = x1 < table.index_1.front() || x1 > table.index_1.back() ||
                        x2 < table.index_2.front() || x2 > table.index_2.back();
  return lookup;
}

}  // namespace pecan

// NLDM tables and the bilinear lookup that timers use on them.
#pragma once

#include <cstddef>
#include <string>
#include <vector>

namespace pecan {

// A two-axis table in SI units: index_1 is input transition (s), index_2 is
// load (F), values are row-major with index_1 as the row.
struct Table {
  std::vector<double> index_1;
  std::vector<double> index_2;
  std::vector<double> values;

  double at(std::size_t i, std::size_t j) const { return values[i * index_2.size() + j]; }
  double &at(std::size_t i, std::size_t j) { return values[i * index_2.size() + j]; }
  std::size_t rows() const { return index_1.size(); }
  std::size_t cols() const { return index_2.size(); }
};

struct Lookup {
  double value = 0.0;
  bool extrapolated = false;
};

// Throws std::invalid_argument when the axes are not strictly increasing,
// have fewer than two points, or do not match the value count.
void check_table(const Table &table);

// Bilinear inside the grid, linear extrapolation from the last interval
// outside it (as OpenSTA does). The caller counts extrapolated lookups.
Lookup interpolate(const Table &table, double x1, double x2);

}  // namespace pecan

#include "characterise/grid.h"

#include <cmath>
#include <sstream>
#include <stdexcept>

namespace pecan {

std::vector<double> dense_axis(const std::vector<double> &axis) {
  if (axis.size() < 2)
    throw std::invalid_argument("an axis needs at least two breakpoints");
  std::vector<double> dense;
  for (std::size_t i = 0; i < axis.size(); ++i) {
    if (i > 0) {
      if (!(axis[i] > axis[i - 1]))
        throw std::invalid_argument("axis breakpoints must increase");
      dense.push_back(0.5 * (axis[i - 1] + axis[i]));
    }
    dense.push_back(axis[i]);
  }
  return dense;
}

std::vector<double> dense_load_axis(const std::vector<double> &axis) {
  std::vector<double> dense = dense_axis(axis);
  std::vector<double> loads;
  for (std::size_t i = 0; i < dense.size(); ++i) {
    if (i > 0 && i <= 2)
      for (int quarter = 1; quarter < 4; ++quarter)
        loads.push_back(dense[i - 1] + 0.25 * quarter * (dense[i] - dense[i - 1]));
    loads.push_back(dense[i]);
  }
  return loads;
}

std::vector<double> scaled_load_axis(const KitHeader &header, int drive) {
  if (drive < 1)
    throw std::invalid_argument("drive strength must be at least 1");
  // the kit keeps its smallest load at the template's value for every drive
  std::vector<double> loads;
  for (std::size_t i = 0; i < header.index_2.size(); ++i)
    loads.push_back(i == 0 ? header.index_2[i] : header.index_2[i] * drive);
  return loads;
}

Grid dense_grid(const KitHeader &header, int drive) {
  Grid grid;
  grid.base_slews = header.index_1;
  grid.base_loads = scaled_load_axis(header, drive);
  grid.slews = dense_axis(grid.base_slews);
  grid.loads = dense_load_axis(grid.base_loads);
  return grid;
}

void check_load_axis(const std::string &cell, const std::vector<double> &ours,
                     const std::vector<double> &kit, const std::string &kit_path) {
  if (kit.empty())
    return;
  bool same = kit.size() == ours.size();
  for (std::size_t i = 0; same && i < kit.size(); ++i)
    same = std::fabs(kit[i] - ours[i]) <= 1e-6 * std::fabs(kit[i]);
  if (same)
    return;
  std::ostringstream message;
  message << cell << ": load axis (";
  for (std::size_t i = 0; i < ours.size(); ++i)
    message << (i ? ", " : "") << ours[i] * 1e12;
  message << " pF) differs from the kit's (";
  for (std::size_t i = 0; i < kit.size(); ++i)
    message << (i ? ", " : "") << kit[i] * 1e12;
  message << " pF) in " << kit_path;
  throw std::runtime_error(message.str());
}

}  // namespace pecan

#pragma once

#include <string>
#include <vector>

#include "liberty/header.h"

namespace pecan {

// The template's breakpoints plus the midpoint of every interval (7 -> 13).
std::vector<double> dense_axis(const std::vector<double> &axis);

// The dense load axis with quarter spacing in its first two intervals, where
// delay bends most with load.
std::vector<double> dense_load_axis(const std::vector<double> &axis);

struct Grid {
  std::vector<double> slews;   // table index, s (threshold-to-threshold time)
  std::vector<double> loads;   // F
  // the template's breakpoints, which every written table keeps
  std::vector<double> base_slews, base_loads;
};

// The template's transition axis, and its load axis times the drive strength
// but for the first breakpoint, which stays the template's smallest load.
std::vector<double> scaled_load_axis(const KitHeader &header, int drive);
Grid dense_grid(const KitHeader &header, int drive);

// Stops when the kit ships the cell with a load axis other than ours.
// An empty kit axis (a cell the kit does not ship) passes.
void check_load_axis(const std::string &cell, const std::vector<double> &ours,
                     const std::vector<double> &kit, const std::string &kit_path);

}  // namespace pecan

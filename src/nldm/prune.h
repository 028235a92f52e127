// Pruning of a dense characterisation table. The base breakpoints always
// stay. Starting from them, the dense row or column of the worst-missed point
// is put back until bilinear interpolation of the written table meets every
// simulated point within the limit, and then any added breakpoint that is
// still not needed is taken out again. On an exact tie the row is put back.
// A pruned table is then judged at the centres of its grid cells, and where
// it misses there the centres name the rows and columns the dense grid needs.
#pragma once

#include <functional>
#include <vector>

#include "nldm/table.h"

namespace pecan {

struct PruneLimit {
  double relative = 0.025;     // share of the simulated value
  double absolute = 1e-12;     // s; a point passes within either
};

// A point's miss as a share of its limit: at most 1 passes.
double miss_ratio(double table_value, double simulated, const PruneLimit &limit);

// The written table's value at dense row i and column j. Unless one is given
// it is the dense table's own value there.
using VertexValue = std::function<double(std::size_t i, std::size_t j)>;

// dense holds every simulated point; base_1 and base_2 are increasing
// breakpoints that must stay, each on dense's axes. Throws
// std::invalid_argument for a bad table, a base breakpoint that is not on the
// dense axis or not increasing, fewer than two base breakpoints, a limit that
// is not positive, or a vertex value that is not finite.
Table prune(const Table &dense, const std::vector<double> &base_1, const std::vector<double> &base_2,
            const PruneLimit &limit = {}, const VertexValue &vertex = {});

// The dense table at the base breakpoints alone; throws as prune does.
Table restrict_to(const Table &dense, const std::vector<double> &base_1, const std::vector<double> &base_2);

// The worst miss ratio of table against every point of dense.
double worst_miss(const Table &table, const Table &dense, const PruneLimit &limit = {});

// The middle of one cell of a table's grid, halfway in both axes between
// breakpoints row and row + 1 of index_1 and col and col + 1 of index_2.
struct Centre {
  std::size_t row = 0, col = 0;
  double slew_low = 0, slew_high = 0, load_low = 0, load_high = 0;
  double slew = 0, load = 0;
};
std::vector<Centre> cell_centres(const Table &table);

struct CentreMiss {
  Centre centre;
  double table_value = 0, simulated = 0, ratio = 0;
};

// The simulated value at a point of the table's axes. It throws where no
// value was measured.
using PointValue = std::function<double(double slew, double load)>;

// The centres of table where its bilinear value misses the simulated one by
// more than the limit, worst first. A simulated value that is not finite
// throws std::runtime_error naming the centre.
std::vector<CentreMiss> centre_misses(const Table &table, const PointValue &simulated, const PruneLimit &limit = {});

// Worst first; equal misses in axis order, so that the order the misses were
// found in does not matter.
void sort_worst_first(std::vector<CentreMiss> &misses);

// The input transitions and loads that the misses put on the dense axes.
// Misses are taken worst first, and each adds its centre's transition and
// load to the axis that lacks it. A miss whose cell is already split by a
// value taken for a worse miss adds nothing, because the next round judges
// the halves of that cell again.
struct AxisAdditions {
  std::vector<double> slews, loads;
  bool empty() const { return slews.empty() && loads.empty(); }
};
AxisAdditions centre_breakpoints(std::vector<CentreMiss> misses, const std::vector<double> &dense_slews,
                                 const std::vector<double> &dense_loads);

// A value on the axis within a part in a billion is taken as that axis value.
double snap_to_axis(const std::vector<double> &axis, double value);
bool on_axis(const std::vector<double> &axis, double value);

// The axis with the values added in order; one already on it is left out.
std::vector<double> merged_axis(const std::vector<double> &axis, const std::vector<double> &added);

}  // namespace pecan

#include "nldm/prune.h"

#include <algorithm>
#include <cmath>
#include <sstream>
#include <stdexcept>
#include <string>
#include <tuple>

namespace pecan {

namespace {

bool same_value(double a, double b) { return std::fabs(a - b) <= 1e-9 * std::max(std::fabs(a), std::fabs(b)); }

// Positions of the base breakpoints on the dense axis; an axis value matches
// within a part in a billion.
std::vector<bool> base_flags(const std::vector<double> &axis, const std::vector<double> &base, const char *name) {
  if (base.size() < 2)
    throw std::invalid_argument(std::string("pruning needs at least two base breakpoints on ") + name);
  std::vector<bool> kept(axis.size(), false);
  for (std::size_t k = 0; k < base.size(); ++k) {
    if (k > 0 && !(base[k] > base[k - 1]))
      throw std::invalid_argument(std::string("base breakpoints on ") + name + " do not increase at point " +
                                  std::to_string(k + 1));
    auto found = std::find_if(axis.begin(), axis.end(), [&](double x) { return same_value(x, base[k]); });
    if (found == axis.end())
      throw std::invalid_argument(std::string("base breakpoint ") + std::to_string(base[k]) + " is not on " + name +
                                  " of the dense table");
    kept[static_cast<std::size_t>(found - axis.begin())] = true;
  }
  return kept;
}

struct Pruner {
  const Table &dense;
  const PruneLimit &limit;
  VertexValue vertex;

  Table select(const std::vector<bool> &rows, const std::vector<bool> &cols) const {
    Table table;
    for (std::size_t i = 0; i < dense.rows(); ++i)
      if (rows[i])
        table.index_1.push_back(dense.index_1[i]);
    for (std::size_t j = 0; j < dense.cols(); ++j)
      if (cols[j])
        table.index_2.push_back(dense.index_2[j]);
    for (std::size_t i = 0; i < dense.rows(); ++i)
      for (std::size_t j = 0; j < dense.cols(); ++j)
        if (rows[i] && cols[j]) {
          double value = vertex(i, j);
          if (!std::isfinite(value))
            throw std::invalid_argument("pruned table value at row " + std::to_string(i + 1) + ", column " +
                                        std::to_string(j + 1) + " is not finite");
          table.values.push_back(value);
        }
    return table;
  }

  struct Worst {
    double ratio = 0;
    std::size_t row = 0, col = 0;
  };

  Worst worst(const std::vector<bool> &rows, const std::vector<bool> &cols) const {
    Table table = select(rows, cols);
    Worst found;
    for (std::size_t i = 0; i < dense.rows(); ++i)
      for (std::size_t j = 0; j < dense.cols(); ++j) {
        double ratio =
            miss_ratio(interpolate(table, dense.index_1[i], dense.index_2[j]).value, dense.at(i, j), limit);
        if (ratio > found.ratio)
          found = {ratio, i, j};
      }
    return found;
  }
};

}  // namespace

double miss_ratio(double table_value, double simulated, const PruneLimit &limit) {
  double allowed = std::max(limit.relative * std::fabs(simulated), limit.absolute);
  return std::fabs(table_value - simulated) / allowed;
}

double worst_miss(const Table &table, const Table &dense, const PruneLimit &limit) {
  check_table(table);
  check_table(dense);
  double worst = 0;
  for (std::size_t i = 0; i < dense.rows(); ++i)
    for (std::size_t j = 0; j < dense.cols(); ++j)
      worst = std::max(worst, miss_ratio(interpolate(table, dense.index_1[i], dense.index_2[j]).value,
                                         dense.at(i, j), limit));
  return worst;
}

Table restrict_to(const Table &dense, const std::vector<double> &base_1, const std::vector<double> &base_2) {
  check_table(dense);
  PruneLimit limit;
  Pruner pruner{dense, limit, [&](std::size_t i, std::size_t j) { return dense.at(i, j); }};
  return pruner.select(base_flags(dense.index_1, base_1, "index_1"), base_flags(dense.index_2, base_2, "index_2"));
}

Table prune(const Table &dense, const std::vector<double> &base_1, const std::vector<double> &base_2,
            const PruneLimit &limit, const VertexValue &vertex) {
  check_table(dense);
  if (!(limit.relative > 0) || !(limit.absolute > 0))
    throw std::invalid_argument("pruning limits must be positive");
  const std::vector<bool> base_rows = base_flags(dense.index_1, base_1, "index_1");
  const std::vector<bool> base_cols = base_flags(dense.index_2, base_2, "index_2");
  Pruner pruner{dense, limit, vertex ? vertex : [&](std::size_t i, std::size_t j) { return dense.at(i, j); }};
  std::vector<bool> rows = base_rows, cols = base_cols;

  // put back the worst point's row or column, whichever leaves the smaller worst miss
  for (;;) {
    Pruner::Worst worst = pruner.worst(rows, cols);
    if (worst.ratio <= 1)
      break;
    double with_row = HUGE_VAL, with_col = HUGE_VAL;
    if (!rows[worst.row]) {
      std::vector<bool> more = rows;
      more[worst.row] = true;
      with_row = pruner.worst(more, cols).ratio;
    }
    if (!cols[worst.col]) {
      std::vector<bool> more = cols;
      more[worst.col] = true;
      with_col = pruner.worst(rows, more).ratio;
    }
    if (with_row == HUGE_VAL && with_col == HUGE_VAL)
      throw std::invalid_argument("pruning cannot meet the limit at row " + std::to_string(worst.row + 1) +
                                  ", column " + std::to_string(worst.col + 1) + " with every breakpoint kept");
    if (with_row <= with_col)
      rows[worst.row] = true;
    else
      cols[worst.col] = true;
  }

  // take out again any added breakpoint that is no longer needed, least missed first
  for (;;) {
    double best = HUGE_VAL;
    std::vector<bool> *axis = nullptr;
    std::size_t best_index = 0;
    for (auto [flags, base] : {std::make_pair(&rows, &base_rows), std::make_pair(&cols, &base_cols)})
      for (std::size_t k = 0; k < flags->size(); ++k) {
        if (!(*flags)[k] || (*base)[k])
          continue;
        (*flags)[k] = false;
        double ratio = pruner.worst(rows, cols).ratio;
        (*flags)[k] = true;
        if (ratio <= 1 && ratio < best) {
          best = ratio;
          axis = flags;
          best_index = k;
        }
      }
    if (!axis)
      break;
    (*axis)[best_index] = false;
  }
  return pruner.select(rows, cols);
}

std::vector<Centre> cell_centres(const Table &table) {
  check_table(table);
  std::vector<Centre> centres;
  for (std::size_t i = 0; i + 1 < table.rows(); ++i)
    for (std::size_t j = 0; j + 1 < table.cols(); ++j) {
      Centre centre;
      centre.row = i;
      centre.col = j;
      centre.slew_low = table.index_1[i];
      centre.slew_high = table.index_1[i + 1];
      centre.load_low = table.index_2[j];
      centre.load_high = table.index_2[j + 1];
      centre.slew = 0.5 * (centre.slew_low + centre.slew_high);
      centre.load = 0.5 * (centre.load_low + centre.load_high);
      centres.push_back(centre);
    }
  return centres;
}

std::vector<CentreMiss> centre_misses(const Table &table, const PointValue &simulated, const PruneLimit &limit) {
  std::vector<CentreMiss> misses;
  for (const Centre &centre : cell_centres(table)) {
    double value = simulated(centre.slew, centre.load);
    if (!std::isfinite(value)) {
      std::ostringstream message;
      message << "simulated value at the centre " << centre.slew << " s, " << centre.load << " F is not finite";
      throw std::runtime_error(message.str());
    }
    CentreMiss miss;
    miss.centre = centre;
    miss.table_value = interpolate(table, centre.slew, centre.load).value;
    miss.simulated = value;
    miss.ratio = miss_ratio(miss.table_value, value, limit);
    if (miss.ratio > 1)
      misses.push_back(miss);
  }
  sort_worst_first(misses);
  return misses;
}

void sort_worst_first(std::vector<CentreMiss> &misses) {
  std::sort(misses.begin(), misses.end(), [](const CentreMiss &a, const CentreMiss &b) {
    return std::make_tuple(-a.ratio, a.centre.slew, a.centre.load) <
           std::make_tuple(-b.ratio, b.centre.slew, b.centre.load);
  });
}

double snap_to_axis(const std::vector<double> &axis, double value) {
  for (double x : axis)
    if (same_value(x, value))
      return x;
  return value;
}

bool on_axis(const std::vector<double> &axis, double value) {
  return std::any_of(axis.begin(), axis.end(), [&](double x) { return same_value(x, value); });
}

std::vector<double> merged_axis(const std::vector<double> &axis, const std::vector<double> &added) {
  std::vector<double> merged = axis;
  for (double value : added)
    if (!on_axis(merged, value))
      merged.push_back(value);
  std::sort(merged.begin(), merged.end());
  return merged;
}

AxisAdditions centre_breakpoints(std::vector<CentreMiss> misses, const std::vector<double> &dense_slews,
                                 const std::vector<double> &dense_loads) {
  sort_worst_first(misses);
  AxisAdditions added;
  std::vector<double> taken_slews, taken_loads;
  auto splits = [](const std::vector<double> &taken, double low, double high) {
    return std::any_of(taken.begin(), taken.end(), [&](double x) { return x > low && x < high; });
  };
  for (const CentreMiss &miss : misses) {
    const Centre &centre = miss.centre;
    if (splits(taken_slews, centre.slew_low, centre.slew_high) ||
        splits(taken_loads, centre.load_low, centre.load_high))
      continue;
    taken_slews.push_back(centre.slew);
    taken_loads.push_back(centre.load);
    if (!on_axis(dense_slews, centre.slew))
      added.slews.push_back(centre.slew);
    if (!on_axis(dense_loads, centre.load))
      added.loads.push_back(centre.load);
  }
  std::sort(added.slews.begin(), added.slews.end());
  std::sort(added.loads.begin(), added.loads.end());
  return added;
}

}  // namespace pecan

#pragma once

#include <string>
#include <vector>

#include "characterise/characterise.h"
#include "liberty/library.h"
#include "spice/kit.h"

namespace pecan {

// Cores this process may run on (its CPU affinity), at least 1.
int usable_cores();

// reports/characterisation.md: side states swept, transients, centre points,
// added row and column points and breakpoints of each cell, cost per
// transient in core-seconds, peak session memory, the wall time of the run,
// the grid's rule and every arc that stands for merged states.
// A paragraph on a corner: its model section, supply and temperature, the
// kit library its header was read from (named under $PDK_ROOT), and the
// header values in which it differs from the typical corner's, which the
// corner follows from its own file.
std::string corner_description(const KitCorner &corner, const CornerSpec &spec,
                               const std::vector<std::string> &differences_from_typical,
                               const std::string &pdk_root);

// One section for each corner characterised in the run.
struct CornerCost {
  std::string corner;                   // tt
  std::string description;              // its models, supply, temperature and header, as a paragraph
  std::vector<CellCost> costs;
  std::vector<MergedArc> merged;
  double wall_seconds = 0;              // this corner's characterisation alone
};
std::string cost_report(const std::vector<CornerCost> &corners, const std::string &command, double wall_seconds,
                        const std::string &wall_label, int jobs);

// reports/linear_fit.md: the plane fitted to every delay and slew table,
// the delay tables that fall with rising input transition, and the playback
// points, one section for each corner. Throws std::invalid_argument for a
// table that cannot be fitted.
struct CornerFit {
  std::string corner;                   // tt
  std::string description;
  LibraryData library;
  std::vector<PlaybackRow> playback;
};
std::string linear_fit_report(const std::vector<CornerFit> &corners, const std::string &command);

}  // namespace pecan

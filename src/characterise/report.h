#pragma once

#include <string>
#include <vector>

#include "characterise/characterise.h"
#include "liberty/library.h"

namespace pecan {

// Cores this process may run on (its CPU affinity), at least 1.
int usable_cores();

// reports/characterisation.md: side states swept, transients, centre points,
// added row and column points and breakpoints of each cell, cost per
// transient in core-seconds, peak session memory, the wall time of the run,
// the grid's rule and every arc that stands for merged states.
std::string cost_report(const std::vector<CellCost> &costs, const std::vector<MergedArc> &merged,
                        const std::string &command, double wall_seconds, const std::string &wall_label, int jobs);

// One point simulated in ngspice, against the table lookup and the linear
// model of the same table. SI units.
// reports/linear_fit.md: the plane fitted to every delay and slew table,
// the delay tables that fall with rising input transition, and the playback
// points. Throws std::invalid_argument for a table that cannot be fitted.
std::string linear_fit_report(const LibraryData &library, const std::vector<PlaybackRow> &playback,
                              const std::string &command);

}  // namespace pecan

#include "characterise/report.h"

#include <cstdio>
#include <sstream>
#include <thread>

#include <sched.h>

#include "nldm/linear_fit.h"
#include "nldm/prune.h"

namespace pecan {

namespace {

constexpr double picosecond = 1e-12;
constexpr double femtofarad = 1e-15;

std::string fixed(double value, int decimals) {
  char text[64];
  std::snprintf(text, sizeof text, "%.*f", decimals, value);
  return text;
}

std::string arc_label(const TimingArc &arc, const OutputPin &output) {
  std::string label = arc.related_pin + "->" + output.name;
  if (!arc.when.empty()) label += " when " + arc.when;
  return label;
}

// (model - ngspice) / ngspice in percent
std::string error_percent(double model, double ngspice) {
  if (ngspice == 0) return "n/a";
  return fixed(100 * (model - ngspice) / ngspice, 2);
}

struct ArcTable {
  const char *kind;
  const Table &table;
};

std::vector<ArcTable> arc_tables(const TimingArc &arc) {
  return {{"cell_rise", arc.cell_rise},
          {"rise_transition", arc.rise_transition},
          {"cell_fall", arc.cell_fall},
          {"fall_transition", arc.fall_transition}};
}

bool is_delay(const std::string &kind) { return kind == "cell_rise" || kind == "cell_fall"; }

void write_fits(const LibraryData &library, std::ostream &out) {
  out << "| cell | arc | table | D0 (ps) | D1 (ps/ps) | D2 (ps/fF) | worst departure (ps) | at S (ps) | at C (fF) |\n";
  out << "|---|---|---|---|---|---|---|---|---|\n";
  for (const CellData &cell : library.cells)
    for (const OutputPin &output : cell.outputs)
      for (const TimingArc &arc : output.timing)
        for (const ArcTable &named : arc_tables(arc)) {
          LinearFit fit = fit_plane(named.table);
          out << "| " << cell.name << " | " << arc_label(arc, output) << " | " << named.kind << " | "
              << fixed(fit.d0 / picosecond, 3) << " | " << fixed(fit.d1, 4) << " | "
              << fixed(fit.d2 * femtofarad / picosecond, 4) << " | "
              << fixed(fit.worst.departure() / picosecond, 3) << " | " << fixed(fit.worst.slew / picosecond, 1)
              << " | " << fixed(fit.worst.load / femtofarad, 2) << " |\n";
        }
}

void write_dips(const LibraryData &library, std::ostream &out) {
  std::ostringstream rows;
  for (const CellData &cell : library.cells)
    for (const OutputPin &output : cell.outputs)
      for (const TimingArc &arc : output.timing)
        for (const ArcTable &named : arc_tables(arc)) {
          if (!is_delay(named.kind)) continue;
          for (const TransitionDip &dip : falling_with_transition(named.table)) {
            char drop[32];
            std::snprintf(drop, sizeof drop, "%.4g", dip.drop() / picosecond);
            rows << "| " << cell.name << " | " << arc_label(arc, output) << " | " << named.kind << " | "
                 << fixed(dip.load / femtofarad, 2) << " | " << fixed(dip.slew / picosecond, 1) << " | "
                 << fixed(dip.next_slew / picosecond, 1) << " | " << fixed(dip.value / picosecond, 3) << " | "
                 << fixed(dip.next_value / picosecond, 3) << " | " << drop << " |\n";
          }
        }

  if (rows.str().empty()) {
    out << "No delay table falls with rising input transition.\n";
    return;
  }
  out << "| cell | arc | table | C (fF) | S (ps) | next S (ps) | delay (ps) | next delay (ps) | drop (ps) |\n";
  out << "|---|---|---|---|---|---|---|---|---|\n";
  out << rows.str();
}

void write_playback(const std::vector<PlaybackRow> &playback, std::ostream &out) {
  if (playback.empty()) {
    out << "No playback points were run.\n";
    return;
  }
  out << "| cell | arc | table | slew (ps) | load (fF) | ngspice (ps) | table (ps) | table error (%) | linear (ps) "
         "| linear error (%) |\n";
  out << "|---|---|---|---|---|---|---|---|---|---|\n";
  for (const PlaybackRow &row : playback)
    out << "| " << row.cell << " | " << row.arc << " | " << row.table << " | " << fixed(row.slew / picosecond, 1)
        << " | " << fixed(row.load / femtofarad, 2) << " | " << fixed(row.ngspice / picosecond, 3) << " | "
        << fixed(row.table_value / picosecond, 3) << " | " << error_percent(row.table_value, row.ngspice) << " | "
        << fixed(row.linear_value / picosecond, 3) << " | " << error_percent(row.linear_value, row.ngspice)
        << " |\n";
}

}  // namespace

int usable_cores() {
  cpu_set_t set;
  if (sched_getaffinity(0, sizeof set, &set) == 0 && CPU_COUNT(&set) > 0)
    return CPU_COUNT(&set);
  unsigned cores = std::thread::hardware_concurrency();
  return cores ? static_cast<int>(cores) : 1;
}

namespace {

void write_cost_table(const std::vector<CellCost> &costs, std::ostream &out) {
  char line[320];
  out << "| cell | side states | swept | transients | edge reruns | centre points | row and column points "
         "| breakpoints added | centre rounds | retried points | core-seconds | per transient (s) "
         "| peak session memory (MB) |\n";
  out << "|---|---|---|---|---|---|---|---|---|---|---|---|---|\n";
  long total_transients = 0, total_reruns = 0, total_centres = 0, total_added = 0, total_breakpoints = 0;
  double total_seconds = 0;
  long peak = 0;
  bool any_cached = false;
  for (const CellCost &cost : costs) {
    std::snprintf(line, sizeof line, "| %s | %d | %d | %ld | %ld | %ld | %ld | %ld | %d | %d | ", cost.cell.c_str(),
                  cost.side_states, cost.swept_states, cost.transients, cost.reruns, cost.centre_points,
                  cost.added_points, cost.added_breakpoints, cost.centre_rounds, cost.retried_points);
    out << line;
    if (cost.cached) {
      any_cached = true;
      out << "cached | cached | cached |\n";
    } else {
      std::snprintf(line, sizeof line, "%.1f | %.3f | %.0f |\n", cost.cpu_seconds,
                    cost.transients ? cost.cpu_seconds / static_cast<double>(cost.transients) : 0.0,
                    static_cast<double>(cost.peak_rss_kb) / 1024.0);
      out << line;
      total_transients += cost.transients;
      total_reruns += cost.reruns;
      total_centres += cost.centre_points;
      total_added += cost.added_points;
      total_breakpoints += cost.added_breakpoints;
      total_seconds += cost.cpu_seconds;
    }
    if (cost.peak_rss_kb > peak)
      peak = cost.peak_rss_kb;
  }
  if (total_transients > 0) {
    std::snprintf(line, sizeof line, "| all simulated | | | %ld | %ld | %ld | %ld | %ld | | | %.1f | %.3f | %.0f |\n",
                  total_transients, total_reruns, total_centres, total_added, total_breakpoints, total_seconds,
                  total_seconds / static_cast<double>(total_transients), static_cast<double>(peak) / 1024.0);
    out << line;
  }
  if (any_cached)
    out << "\nA cell marked cached was taken from build/cache and not simulated in this run, so it has no cost here.\n";
}

// a bar inside a table cell must be escaped, code span or not
std::string cell_text(const std::string &text) {
  std::string escaped;
  for (char c : text)
    escaped += c == '|' ? std::string("\\|") : std::string(1, c);
  return escaped;
}

void write_merged_table(const std::vector<MergedArc> &merged, std::ostream &out) {
  if (merged.empty()) {
    out << "No side states were merged.\n";
    return;
  }
  out << "| cell | related pin | states | when | swept state |\n|---|---|---|---|---|\n";
  for (const MergedArc &arc : merged)
    out << "| " << arc.cell << " | " << arc.related_pin << " | " << arc.states << " | "
        << (arc.when.empty() ? std::string("none") : "`" + cell_text(arc.when) + "`") << " | `" << arc.swept
        << "` |\n";
}

void write_method(std::ostream &out) {
  char line[320];
  PruneLimit limit;
  std::snprintf(line, sizeof line, "%.3g%% or %.3g ps", 100 * limit.relative, limit.absolute / picosecond);
  std::string bound = line;
  out << "\n## Grid\n\n";
  out << "The main session sweeps every side state and output edge on the dense grid: the template's breakpoints, "
         "the midpoint of every interval on both axes, and quarter points in the first two load intervals. Each "
         "timing table is pruned to the template's breakpoints and those it needs to meet every dense point within "
      << bound << ".\n\n";
  out << "The pruned table is then judged between its breakpoints. The centre of every cell of its grid, halfway "
         "in input transition and in load between adjacent breakpoints, is simulated in a follow-up session, and "
         "the table's bilinear value there must meet it within the same "
      << bound
      << ". A default arc is judged against the slowest of its side states there. A centre costs one transient "
         "for each side state it is judged against, and one that falls on the dense grid is taken from the main "
         "session.\n\n";
  out << "Where a table misses, the misses of its related pin and output edge are taken worst first. Each one "
         "adds its centre's input transition as a row and its load as a column to the dense grid of that pin and "
         "edge, unless a row or column taken for a worse miss in the same round already splits its cell, which "
         "the next round then judges again in halves. The new rows and columns are simulated in full for every "
         "side state of the pin, never interpolated, and the tables are pruned again with their earlier "
         "breakpoints kept, so the pruning decides whether the row, the column or both are written. At most "
      << max_centre_rounds
      << " rounds may add to the grid. A table that still misses at a centre after the last one stops the "
         "characterisation with the cell, arc, table and centre named.\n\n";
  out << "A point off the swept chain takes its stop time and step from the four simulated points around it. The "
         "stop time leaves twice the latest of their second slew threshold crossings after the ramp, the fine step "
         "is a twentieth of the shorter of the ramp and their output slew interpolated to the point, and the "
         "expected output edge is their second crossing interpolated to the point.\n";
  auto text = [](double value) {
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, "%g", value);
    return std::string(buffer);
  };
  out << "\n## Time step\n\n";
  out << "The fine step is 1/" << text(step_fraction)
      << " of the shorter of the input ramp and the expected output slew. A transient that would take more than "
      << text(marked_steps)
      << " fine steps is stepped finely only where the input or the output moves. The corners of two marker "
         "sources, which drive nothing but their own resistors, force time points over the middle half of the "
         "input ramp, a twentieth of the ramp apart (an eighth where the ramp is shorter than the expected output "
         "slew), and over the expected output edge, "
      << text(marker_steps)
      << " fine steps of the slew apart. ngspice cuts its step at every corner to a tenth of the gap and doubles "
         "it from there, so the edge gets about the fine step. Elsewhere ngspice's own truncation-error control "
         "sets the step, up to 1/"
      << text(coarse_steps) << " of the run, with a charge tolerance of " << text(charge_tolerance)
      << " C, because the default of 1e-14 C leaves femtofarad nodes unchecked. A shorter transient runs at the "
         "fine step throughout.\n\n";
  out << "Every deck presets the cell's internal nodes to half the supply for ngspice's operating point, which "
         "moves only where the search starts, and holds each side input at its level with no corner inside the "
         "run, so that the step grows undisturbed up to the input edge. A capacitance run stops two of its steps "
         "past the input's delay threshold, where its charge integral ends.\n\n";
  out << "The expected edge comes from the neighbouring points. Along a row in load a point takes the last point's "
         "edge plus the same load step of the row before, or in the first row of a sweep the same step of the "
         "sweep before of the same output edge. A row's first load takes the same step in ramp of the sweep "
         "before. The edge runs from a slew and a margin before the first slew threshold to "
      << text(edge_tail)
      << " slews and the margin after the second, because nothing is measured later (a full slew at a probe's "
         "centre, whose edge comes from the grid's far corners). The margin is a share of "
         "the time from the middle of the ramp to the second threshold, or of the slew where that is longer: "
      << text(100 * load_margin) << "% in general, and "
      << text(100 * row_margin)
      << "% at the first row's second load, at a row's first load without a sweep before, and at a probe's "
         "centre.\n\n";
  out << "The edge counts as resolved when both slew crossings lie inside the marked edge and its step was at "
         "most "
      << text(step_slack) << " times the fine step of the measured slew. A point whose edge was not resolved is "
         "run again in the same session with the edge and slew taken from its own crossings, at most "
      << edge_runs
      << " runs in all, the last at the fine step throughout, and a point still unresolved stops the cell. The "
         "edge reruns column counts these extra runs, which the transients include.\n";
}

}  // namespace

std::string cost_report(const std::vector<CornerCost> &corners, const std::string &command, double wall_seconds,
                        const std::string &wall_label, int jobs) {
  std::ostringstream out;
  char line[320];
  out << "# Characterisation cost\n\n";
  out << "Generated by `" << command << "`; do not edit.\n\n";
  out << "Each cell is swept in one ngspice session, with one more session per retry round, one for the centres "
         "of each centre round and one for the rows and columns that a round adds. A cell whose related pin has "
         "several side states of one sense first runs a short probe session, described under Merged side states "
         "below. Core-seconds are the user and system time of all these sessions, so the cost per transient "
         "includes loading the models once per session. The short DC session that finds each cell's function is "
         "not counted. Transients count every probe and sweep point and capacitance run, the centre points and "
         "the added row and column points included.\n\n";
  std::snprintf(line, sizeof line, "%s: %.0f s with %d workers on %d cores.\n", wall_label.c_str(), wall_seconds,
                jobs, usable_cores());
  out << line;
  if (corners.size() > 1) {
    out << "\n| corner | wall time of its characterisation (s) |\n|---|---|\n";
    for (const CornerCost &corner : corners) {
      std::snprintf(line, sizeof line, "| %s | %.0f |\n", corner.corner.c_str(), corner.wall_seconds);
      out << line;
    }
  }
  for (const CornerCost &corner : corners) {
    out << "\n## Corner " << corner.corner << "\n\n";
    if (!corner.description.empty())
      out << corner.description << "\n\n";
    write_cost_table(corner.costs, out);
    std::snprintf(line, sizeof line, "\nWall time of the %s characterisation: %.0f s.\n", corner.corner.c_str(),
                  corner.wall_seconds);
    out << line;
    out << "\nArcs that stand for merged side states at " << corner.corner << ":\n\n";
    write_merged_table(corner.merged, out);
  }
  write_method(out);
  out << "\n## Merged side states\n\n";
  out << "A cell whose related pin has several side states of one sense first runs a short probe session, which "
         "simulates those states at the corners of the template's grid, and then a second one at its centre. "
         "States whose delay and slew a slower state meets at every probe point within the pruning limit, and "
         "which lie above it by half the limit at most, are merged into it, and only that slowest state is swept "
         "on the dense grid. The merged arc's when names every state, and its tables, power included, are those "
         "of the swept state. Each corner's section lists the arcs that stand for several side states, each "
         "carrying the tables of its swept state; where one arc stands for every state of its pin, it is written "
         "without when.\n";
  return out.str();
}

std::string linear_fit_report(const std::vector<CornerFit> &corners, const std::string &command) {
  std::ostringstream out;
  out << "# Linear model and monotonicity\n\n";
  out << "Generated by `" << command << "`; do not edit.\n\n";
  out << "Each delay and slew table is fitted by least squares with the plane D = D0 + D1*S + D2*C over all of "
         "its points, where S is the input transition and C the load. The worst departure is the largest "
         "difference between the table and the plane, and S and C give the point where it occurs. The Liberty "
         "file carries the same fit as a comment after each table.\n\n";
  out << "At a fixed load a delay is expected to grow with the input transition. Every place where a cell_rise "
         "or cell_fall table falls from one input transition to the next larger one is listed under Monotonicity, "
         "however small the drop.\n\n";
  out << "Each playback point is simulated in ngspice and compared with the bilinear table lookup and with the "
         "linear model of the same table. Errors are taken relative to the ngspice value.\n";
  for (const CornerFit &corner : corners) {
    out << "\n## Corner " << corner.corner << "\n\n";
    if (!corner.description.empty())
      out << corner.description << "\n\n";
    out << "### Linear fit\n\n";
    write_fits(corner.library, out);
    out << "\n### Monotonicity\n\n";
    write_dips(corner.library, out);
    out << "\n### Playback\n\n";
    write_playback(corner.playback, out);
  }
  return out.str();
}

std::string corner_description(const KitCorner &corner, const CornerSpec &spec,
                               const std::vector<std::string> &differences_from_typical,
                               const std::string &pdk_root) {
  std::string file = corner.kit_library;
  std::string root = pdk_root;
  while (root.size() > 1 && root.back() == '/')
    root.pop_back();
  if (!root.empty() && file.compare(0, root.size() + 1, root + "/") == 0)
    file = "$PDK_ROOT" + file.substr(root.size());
  char text[128];
  std::snprintf(text, sizeof text, "%g V and %g C", spec.vdd, spec.temperature);
  std::string out = "Models `" + corner.section + "` of cornerMOSlv.lib at " + text +
                    ". Thresholds, slew derate, units, nominal process, voltage and temperature and the breakpoints "
                    "of the delay template are read from the header of `" + file + "`. ";
  if (corner.name == "tt")
    return out + "This is the typical corner, against which the others are compared.";
  if (differences_from_typical.empty())
    return out + "They are the same as the typical corner's, apart from the nominal voltage and temperature.";
  out += "They differ from the typical corner's in ";
  for (std::size_t k = 0; k < differences_from_typical.size(); ++k)
    out += (k ? (k + 1 == differences_from_typical.size() ? " and " : ", ") : "") + differences_from_typical[k];
  return out + ", and this corner follows its own file.";
}

}  // namespace pecan

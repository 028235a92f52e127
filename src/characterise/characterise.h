// The characterisation of a library: cell analysis by DC levels, one sweep
// session per cell on the dense grid, retries of failed points, and the
// tables, pin capacitances and areas that the Liberty writer needs.
#pragma once

#include <functional>
#include <map>
#include <string>
#include <vector>

#include "characterise/decks.h"
#include "liberty/library.h"
#include "spice/runner.h"

namespace pecan {

struct CharOptions {
  std::string pdk_root;
  std::string corner = "tt";
  std::vector<std::string> cells;
  int jobs = 1;
  std::string build_dir = "build";
  std::string template_dir = "templates";
  std::string generated_by;
};

struct CellCost {
  std::string cell;
  long transients = 0;       // sweep points and capacitance runs, retries included
  double cpu_seconds = 0;    // ngspice user and system time of the cell's sessions
  long peak_rss_kb = 0;      // largest session
  bool cached = false;
  int retried_points = 0;
};

// One point of the linear model's playback: a direct ngspice run between
// the grid points against the table lookup and the fitted plane (SI units).
struct PlaybackRow {
  std::string cell, arc, table;   // table is cell_rise, rise_transition ...
  double slew = 0, load = 0;
  double ngspice = 0, table_value = 0, linear_value = 0;
};

struct CharResult {
  LibraryData library;
  std::vector<CellCost> costs;
  std::vector<PlaybackRow> playback;
};

// The arcs played back, and the points: a third of the way into the second,
// fourth and sixth intervals of the template's axes, where the sweep never
// simulates.
struct PlaybackArc {
  std::string cell, related_pin;
};
std::vector<PlaybackArc> playback_arcs();
std::vector<double> playback_axis(const std::vector<double> &base);

CharResult characterise(const CharOptions &options);

// Runs a list of decks and returns each one's output; the characteriser's
// only way to ngspice, so that tests can stand in for it.
using DeckRunner = std::function<std::vector<RunResult>(const std::vector<Job> &)>;

// Sweeps cells: the main session of each, then up to three retries, each at
// twice the stop time before it, of every point whose output had not
// finished its swing. Any other failure throws at once, and so does a point
// still unfinished after the last retry, naming cell, arc, point and fault.
struct SweepOutcome {
  std::map<std::string, PointResult> points;
  std::map<std::string, double> charges;
  std::vector<RunResult> runs;
  int retried_points = 0;
};
// All cells' main sessions go to the runner together, then each retry round
// together, so that the pool stays full.
std::vector<SweepOutcome> sweep_cells(const std::vector<CellSetup> &setups, const std::string &template_text,
                                      const std::vector<std::string> &headers, const DeckRunner &run);

constexpr int max_retries = 3;

// The dense tables of one side-state sweep, internal energy included.
struct SweepTables {
  Table cell_rise, cell_fall, rise_transition, fall_transition;
  Table rise_power, fall_power;
};

// Internal energy of one transition (J): the charge drawn from VDD times VDD,
// less the charge that went into the load where the supply charged it (a
// rising output), less leakage over the window at the mean of the leakage
// before and after the transition.
double internal_energy(bool output_rise, double charge, double load, double out_start, double out_end, double vdd,
                       double leakage_before, double leakage_after, double window);

// The internal_power groups of one related pin, on the template's
// breakpoints: one group for a single state, otherwise one per state with
// its when and, as the default, the state whose rise and fall energies sum
// highest over the grid, whole. Rise and fall are never taken from different
// states, because a timer adds the default's rise and fall of one toggle.
std::vector<InternalPower> pin_power(const std::vector<ArcSweep> &states, const std::vector<SweepTables> &tables,
                                     const std::vector<std::string> &inputs, const Grid &grid);

// leakage_power per input vector, with when over every input, and their mean.
// A negative current from VDD throws naming the cell and vector.
void assign_leakage(CellData &cell, const CellSetup &setup);

// The written arcs of one related pin from its states' dense tables: one arc
// for a single state, otherwise one conditional arc per state and a default
// arc holding the point-wise worst delay and, separately, the worst slew.
// Every table is pruned to the grid's base breakpoints and the added ones it
// needs. Throws for no states, a state of another pin, or a table count that
// differs from the state count.
std::vector<TimingArc> pin_arcs(const std::vector<ArcSweep> &states, const std::vector<SweepTables> &tables,
                                const std::vector<std::string> &inputs, const Grid &grid);

// Input capacitance of every input: each run's charge up to the delay
// threshold over the voltage change to it. rise_ and fall_capacitance are the
// means per input edge, capacitance the mean of all runs, and the ranges span
// every state, transition and load. A missing charge, or a pin without runs
// of both edges, throws naming cell, pin and edge.
std::vector<InputPin> pin_capacitances(const CellSetup &setup, const std::map<std::string, double> &charges);

// Tables and pin capacitances from a cell's results.
CellData assemble_cell(const CellSetup &setup, const SweepOutcome &outcome, const std::string &function,
                       double area);

}  // namespace pecan

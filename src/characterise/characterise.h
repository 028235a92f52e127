// The characterisation of a library: cell analysis by DC levels, a short
// probe session per cell whose side states may merge, one sweep session per
// cell on the dense grid, retries of failed points, rounds that judge the
// written tables between their breakpoints and grow the grid where they
// miss, and the tables, pin capacitances and areas that the Liberty writer
// needs.
#pragma once

#include <functional>
#include <map>
#include <string>
#include <vector>

#include "characterise/decks.h"
#include "liberty/library.h"
#include "nldm/prune.h"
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
  long transients = 0;       // every probe and sweep point and capacitance run, retries included
  long reruns = 0;           // transients that ran a point again for a missed output edge
  int side_states = 0;       // over every related pin
  int swept_states = 0;      // on the dense grid; the rest were merged into them
  double cpu_seconds = 0;    // ngspice user and system time of the cell's sessions
  long peak_rss_kb = 0;      // largest session
  bool cached = false;
  int retried_points = 0;
  long centre_points = 0;    // simulated at the centres of written grid cells
  long added_points = 0;     // simulated for rows and columns added to the dense grid
  long added_breakpoints = 0;   // over every timing table, against the first pruning
  int centre_rounds = 0;     // rounds that added to the dense grid
};

// One point of the linear model's playback: a direct ngspice run between
// the grid points against the table lookup and the fitted plane (SI units).
struct PlaybackRow {
  std::string cell, arc, table;   // table is cell_rise, rise_transition ...
  double slew = 0, load = 0;
  double ngspice = 0, table_value = 0, linear_value = 0;
};

// A written arc that stands for more than one side state.
struct MergedArc {
  std::string cell, related_pin;
  std::string when;          // empty where the pin's one arc stands for all its states
  int states = 0;
  std::string swept;         // the state whose tables it carries, as a when
};

struct CharResult {
  LibraryData library;
  std::vector<CellCost> costs;
  std::vector<MergedArc> merged;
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
  long transients = 0;       // over every session, reruns of a missed edge and retries included
  long reruns = 0;           // of those, reruns of a missed edge
};
// All cells' main sessions go to the runner together, then each retry round
// together, so that the pool stays full. label, if any, follows the cell's
// name in job names.
std::vector<SweepOutcome> sweep_cells(const std::vector<CellSetup> &setups, const std::string &template_text,
                                      const std::vector<std::string> &headers, const DeckRunner &run,
                                      const std::string &label = "");
// The same for given points of each cell, each with its own stop time and
// step, instead of its whole grid.
std::vector<SweepOutcome> sweep_cells(const std::vector<CellSetup> &setups,
                                      const std::vector<std::vector<Point>> &points, const std::string &template_text,
                                      const std::vector<std::string> &headers, const DeckRunner &run,
                                      const std::string &label = "");

constexpr int max_retries = 3;
constexpr int max_centre_rounds = 4;

// One simulated point of a cell: a side state (index into CellSetup::arcs),
// an output edge, an input transition (table index, s) and a load (F).
struct SampleKey {
  std::size_t arc = 0;
  bool output_rise = false;
  double slew = 0, load = 0;
  bool operator<(const SampleKey &other) const;
};

// The dense axes of one related pin and output edge, shared by its states.
struct EdgeAxes {
  std::vector<double> slews, loads;
};

// Every point simulated for one cell. The axes of each related pin and
// output edge start as the cell's dense grid and grow in the centre rounds.
struct CellSamples {
  std::map<SampleKey, PointResult> points;
  std::map<std::pair<std::string, bool>, EdgeAxes> axes;   // by related pin and output rise
  std::map<std::string, double> charges;
  std::vector<RunResult> runs;
  int retried_points = 0;
  long transients = 0;       // of the sweep points, centre points and added points
  long reruns = 0;           // of those, reruns of a missed edge
  long centre_points = 0, added_points = 0, added_breakpoints = 0;
  int centre_rounds = 0;
};

// The main session's points on the cell's dense grid. A point without a
// measured value throws naming cell, arc and point.
CellSamples dense_samples(const CellSetup &setup, const SweepOutcome &outcome);

// Side-state merging. A short probe pass simulates every state that shares
// its related pin and sense with another state at the corners of the grid
// (the first and last breakpoint of each template axis), chained as the
// dense sweep is, and then at its centre (the middle breakpoint of each
// axis) in a second session, with the stop time and step from the corners.
// States whose delay and slew at every probe point and edge are those of a
// slower state within the pruning limit, and lie above it by half the limit
// at most, are merged into it, and only that slowest state is swept on the
// dense grid. Its tables then stand for every state of the group, which a
// timer may take as the slowest state the when allows.
Grid probe_grid(const Grid &grid);
Grid probe_centre(const Grid &grid);
// The centre point of every arc and edge of `centre`: its stop time from the
// latest of the same arc's corners as `measured` holds them, its fine step
// and expected edge interpolated bilinearly from them, and its marked edge a
// full slew past that edge. A corner that was not measured throws.
std::vector<Point> centre_points(const CellSetup &centre, const CellSetup &corners, const SweepOutcome &measured);

// Whether arcs[k] shares its related pin and sense with another state.
bool needs_probe(const std::vector<ArcSweep> &arcs, std::size_t k);

// A state's delays and slews at the probe points of both edges, in one
// order for every state (s).
struct StateProbe {
  std::vector<double> delay, slew;
};

struct StateGroup {
  std::size_t slowest = 0;
  std::vector<std::size_t> members;    // ascending, the slowest among them
};

// Groups states of the same related pin and sense. The slowest state left
// (the greatest sum of probe delays, on a tie the lesser side levels) leads a
// new group, and every state left whose probe values the leader's meet within
// the limit, and exceed by no more than half of it, joins it. Groups come
// in the order of their first member. A probe count other than the state
// count, or probes of unequal size, throw.
std::vector<StateGroup> group_states(const std::vector<ArcSweep> &states, const std::vector<StateProbe> &probes,
                                     const PruneLimit &limit = {});

// The swept states: each group's slowest state, covering its members.
std::vector<ArcSweep> merge_states(const std::vector<ArcSweep> &states, const std::vector<StateGroup> &groups);

// The dense tables of one side-state sweep, internal energy included.
struct SweepTables {
  Table cell_rise, cell_fall, rise_transition, fall_transition;
  Table rise_power, fall_power;
};

// Internal energy of one transition (J): the charge drawn from VDD times VDD,
// less the charge that went into the load where the supply charged it (a
// rising output), less leakage over the window at the mean of the leakage
// before and after the transition.
double internal_energy(bool output_rise, double charge, double load_charge, double vdd, double leakage_before,
                       double leakage_after, double window);

// The internal_power groups of one related pin, on the template's
// breakpoints: one group for a single swept state, otherwise one per swept
// state with the when of the states it covers and, as the default, the state
// whose rise and fall energies sum highest over the grid, whole. Rise and fall are never taken from different
// states, because a timer adds the default's rise and fall of one toggle.
std::vector<InternalPower> pin_power(const std::vector<ArcSweep> &states, const std::vector<SweepTables> &tables,
                                     const std::vector<std::string> &inputs, const Grid &grid);

// leakage_power per input vector, with when over every input, and their mean.
// A negative current from VDD throws naming the cell and vector.
void assign_leakage(CellData &cell, const CellSetup &setup);

// The written arcs of one related pin from its swept states' dense tables:
// one arc for a single swept state, otherwise one conditional arc per swept
// state, whose when and sdf_cond name every state it covers, and a default
// arc holding the point-wise worst delay and, separately, the worst slew.
// Every table is pruned to the grid's base breakpoints, the breakpoints of
// the same table in previous (the arcs of an earlier pruning, in the same
// order) and the added ones it needs. Throws for no states, a state of
// another pin, or a table count that differs from the state count.
std::vector<TimingArc> pin_arcs(const std::vector<ArcSweep> &states, const std::vector<SweepTables> &tables,
                                const std::vector<std::string> &inputs, const Grid &grid,
                                const std::vector<TimingArc> &previous = {});

// The dense tables of every state from the samples, each edge on the axes of
// its pin and edge. A point of those axes without a measured value throws.
std::vector<SweepTables> sample_tables(const CellSetup &setup, const CellSamples &samples);

// The written arcs of one related pin: its states (indices into
// CellSetup::arcs) and its arcs in pin_arcs' order.
struct PinArcs {
  std::string pin;
  std::vector<std::size_t> states;
  std::vector<TimingArc> arcs;
};
// Every related pin in input order; previous, when given, holds the same
// pins from an earlier pruning, whose breakpoints stay.
std::vector<PinArcs> cell_arcs(const CellSetup &setup, const std::vector<SweepTables> &tables,
                               const std::vector<PinArcs> &previous = {});

// The centre rounds of every cell. Each written timing table is judged at
// the centre of every cell of its grid against a simulated point, with the
// pruning's limit, and the default arc of a pin against the slowest of its
// states there. Where a table misses, worst first, the centre's transition
// and load join the dense axes of the pin and edge (centre_breakpoints), the
// new rows and columns are simulated for every state, and the tables are
// pruned again keeping their breakpoints. All cells' sessions of a step go to
// the runner together. A table that still misses after `rounds` rounds
// throws naming the cell, arc, table and centre. Returns each cell's arcs.
std::vector<std::vector<PinArcs>> centre_rounds(const std::vector<CellSetup> &setups,
                                                std::vector<CellSamples> &samples, const std::string &template_text,
                                                const std::vector<std::string> &headers, const DeckRunner &run,
                                                int rounds = max_centre_rounds);

// Input capacitance of every input: each run's charge up to the delay
// threshold over the voltage change to it. rise_ and fall_capacitance are the
// means per input edge, capacitance the mean of all runs, and the ranges span
// every state, transition and load. A missing charge, or a pin without runs
// of both edges, throws naming cell, pin and edge.
std::vector<InputPin> pin_capacitances(const CellSetup &setup, const std::map<std::string, double> &charges);

// The cell from its samples and written arcs: timing, internal power on the
// template's breakpoints, leakage and pin capacitances.
CellData assemble_cell(const CellSetup &setup, const CellSamples &samples, const std::vector<PinArcs> &pins,
                       const std::string &function, double area);

}  // namespace pecan

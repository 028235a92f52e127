// Sweep decks for one cell: every arc, output edge, input transition and
// load as one ngspice session. The control block loops over small tables of
// arcs, axes and points, so its size follows the number of distinct values,
// and works out the stop time and step of each point inside the session from
// its neighbour's result.
#pragma once

#include <map>
#include <optional>
#include <string>
#include <vector>

#include "cell/analysis.h"
#include "characterise/grid.h"
#include "liberty/header.h"
#include "spice/kit.h"

namespace pecan {

// One side state of one related pin, swept for both output edges.
struct ArcSweep {
  std::string related_pin;
  std::map<std::string, int> side;
  std::string sense;         // positive_unate or negative_unate
  // every side state this sweep stands for, its own among them, in the arcs'
  // order; empty for its own alone
  std::vector<std::map<std::string, int>> covers = {};
};

// The side states an arc's when and sdf_cond name: covers, or side alone.
std::vector<std::map<std::string, int>> covered_states(const ArcSweep &arc);

// One sweep per side state of every arc, in the arcs' order. An arc with no
// state, or a state that leaves out a side input, names the related pin or a
// pin the cell does not have, holds a level other than 0 or 1, or has a sense
// other than positive_unate or negative_unate, throws naming cell and pin.
std::vector<ArcSweep> arc_sweeps(const std::string &cell, const std::vector<ArcSpec> &arcs,
                                 const std::vector<std::string> &inputs);

struct CellSetup {
  std::string cell;
  std::string netlist;       // kit cell netlist
  std::vector<std::string> ports;
  // nodes inside the cell, which every deck presets for its operating points
  std::vector<std::string> internal_nodes;
  PinRoles roles;
  std::string output;
  std::vector<ArcSweep> arcs;
  // the states whose input capacitance is measured; empty for arcs
  std::vector<ArcSweep> cap_states;
  Grid grid;
  KitHeader header;
  CornerSpec corner;
  // static power per input vector (bit k of the row is inputs[k]), W: from
  // every source, and from the supply alone
  std::vector<double> leakage, supply_leakage;
  bool measure_capacitance = true;
};

// The marked edge ends this share of a slew, and the margin, past the
// expected second crossing. Nothing is measured later than that crossing,
// and the charge integral needs no fine step there.
constexpr double edge_tail = 0.25;

struct Point {
  std::string id;            // a0r1s3l7
  std::size_t arc = 0;
  bool output_rise = false;
  std::size_t slew_index = 0, load_index = 0;
  // a listed point runs with a fixed stop time and fine step; its output
  // edge is expected `settle` after the start of the input edge (the second
  // slew threshold) with a slew of `output_slew`, or nowhere known for zero,
  // and its marked edge runs `tail` slews past that
  std::optional<double> tstop, tmax;
  double settle = 0, output_slew = 0;
  double tail = edge_tail;
};

struct PointResult {
  bool ok = false;
  // A point that failed had either not finished its output swing by the stop
  // time, which a longer run can cure, or failed in a way no retry cures.
  bool unfinished = false;
  std::string fault;            // what failed, for the error
  double delay = 0, slew = 0;   // s, slew already divided by the derate
  double tstop = 0, tmax = 0;   // what the session used, for a retry
  double charge = 0;            // C drawn from VDD from the input edge's start to window_end
  double load_charge = 0;       // C into the load capacitor over the same window, on the same steps
  double out_start = 0, out_end = 0;   // V, the output at those two times
  double window_end = 0;        // s, the last time point of the run
  double second_crossing = 0;   // s, the output at its second slew threshold
  int runs = 0;                 // transients the point took, reruns of a missed edge included
};

// One input capacitance run: the charge drawn from the pin's source from the
// start of its edge until the input crosses its delay threshold.
struct CapRun {
  std::string id;            // c<n>
  std::string pin;
  std::map<std::string, int> side;
  bool input_rise = true;
  double slew = 0;           // table index, s
  double load = 0;           // on the cell's output, F
};

// Time the input ramp starts, and the full rail-to-rail ramp for a table
// transition: slew * derate / (upper - lower) with the input edge's thresholds.
constexpr double input_delay = 10e-12;

// The step rule of a sweep transient. The fine step is 1/step_fraction of the
// shorter of the ramp and the expected output slew, at least step_floor. A
// run longer than marked_steps fine steps is marked: a marker corner then
// falls every twentieth of the ramp over the middle half of the input ramp
// (every eighth where the ramp is shorter than the expected output slew) and
// every marker_steps fine steps of the slew over the expected output edge,
// and elsewhere the step is at most 1/coarse_steps of the run. The edge
// estimate may be off by load_margin of the time from the middle of the ramp
// to the second slew threshold (or of the slew, if longer), and by row_margin
// at the first row's second load, at a row's first load without a sweep
// before, and at a probe's centre. A run whose edge was not resolved, its
// crossings outside the marked edge or its edge step more than step_slack
// times the fine step of the measured slew, runs again, edge_runs runs in
// all.
constexpr double step_fraction = 20;
constexpr double step_floor = 0.05e-12;
constexpr double coarse_steps = 20;
constexpr double marker_steps = 3;
constexpr double marked_steps = 200;
constexpr double load_margin = 0.03;
constexpr double row_margin = 0.1;
constexpr int edge_runs = 3;
constexpr double step_slack = 1.25;
// ngspice's default of 1e-14 C leaves femtofarad nodes unchecked by its step
// control, on which the coarse steps rely.
constexpr double charge_tolerance = 1e-18;
double full_ramp(const KitHeader &header, double slew, bool input_rise);
bool input_rises(const ArcSweep &arc, bool output_rise);

// a0rs3l7: arc 0, output rise, transition 3, load 7
std::string point_id(std::size_t arc, bool output_rise, std::size_t slew_index, std::size_t load_index);

// Every arc and edge over the whole grid, in the order the grid lines run them.
std::vector<Point> sweep_points(const CellSetup &setup);

// Stop time and fine step of a point run on its own, outside a sweep's
// chain: the ramp plus twice `settle` (the latest time expected from the
// start of the input edge to the output's second slew threshold), and the
// sweep's share of the shorter of the ramp and `output_slew` (threshold to
// threshold, before derating). `edge_settle`, the best estimate of that
// time, and `output_slew` place the marked edge; zero marks none.
struct RunLimits {
  double tstop = 0, tmax = 0;
  double settle = 0, output_slew = 0;
};
RunLimits run_limits(const CellSetup &setup, std::size_t arc, bool output_rise, double slew, double settle,
                     double output_slew, double edge_settle = 0);

// Every side state of cap_states (or arcs) and input edge, at each transition
// of the template's axis, with the output at the smallest and at the middle
// load of the template.
std::vector<CapRun> cap_runs(const CellSetup &setup);
// The input's voltage change from the start of its edge to its delay threshold.
double threshold_swing(const CellSetup &setup, bool input_rise);

// Control lines. grid_lines sweeps every arc of the setup over its whole
// grid in the order of sweep_points, each point's stop time and step taken
// from its neighbours. point_lines runs a list of points at their own fixed
// stop time and step, and throws for a point without them. cap_lines makes
// every run of cap_runs, in order.
std::string grid_lines(const CellSetup &setup);
std::string point_lines(const CellSetup &setup, const std::vector<Point> &points);
std::string cap_lines(const CellSetup &setup);

// Fills the arc sweep template with control lines; header holds the version
// and input hashes.
std::string sweep_deck(const std::string &template_text, const CellSetup &setup, const std::string &control,
                       const std::string &header);

// Reads PT lines (PT arc= rise= slew= load= delay= first= second= tstop=
// tmax= charge= qload= vstart= vend= tend=) for the given points. A point whose line
// is missing, whose field is empty, garbled or still at its preset, or whose
// run ended short of its stop time is not ok. It is unfinished when the only
// fields missing are crossings (empty, or at the preset -1) and the run
// reached its stop time.
std::map<std::string, PointResult> read_points(const std::string &output, const CellSetup &setup,
                                               const std::vector<Point> &points);
// Reads PC lines: charge drawn from the pin's source up to the threshold (C,
// magnitude). A missing, garbled or zero charge throws, naming the cell, pin,
// edge and run.
std::map<std::string, double> read_caps(const std::string &output, const std::string &cell,
                                        const std::vector<CapRun> &runs);

// DC deck over every input vector, and its reader.
std::string levels_deck(const std::string &template_text, const std::string &cell, const std::string &netlist,
                        const std::vector<std::string> &ports, const PinRoles &roles, const CornerSpec &corner,
                        const std::string &header);
// Static power per input vector (W): in total, what the supply and the inputs
// held high deliver, and the supply's part alone. A missing or garbled line
// throws naming cell and row.
struct StaticPower {
  std::vector<double> total, supply;
};
StaticPower read_leakage(const std::string &output, const std::string &cell, const PinRoles &roles);
// volts[output][row]; a missing or garbled level throws naming cell, output and row.
std::map<std::string, std::vector<double>> read_levels(const std::string &output, const std::string &cell,
                                                       const PinRoles &roles);

std::string describe(const CellSetup &setup, const Point &point);
std::string describe(const CellSetup &setup, std::size_t arc, bool output_rise, double slew, double load);

// A number as the decks write it (%.9g), and a name as ngspice folds it.
std::string deck_number(double value);
std::string deck_name(const std::string &name);

}  // namespace pecan

#include "characterise/decks.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <optional>
#include <sstream>
#include <stdexcept>

#include "spice/measure.h"
#include "spice/template.h"

namespace pecan {

namespace {

// ngspice folds node and source names to lower case
std::string lower(std::string text) {
  for (char &c : text)
    c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

std::string num(double value) {
  char buffer[32];
  std::snprintf(buffer, sizeof buffer, "%.9g", value);
  return buffer;
}

std::string source_name(const std::string &pin) { return "vpin_" + lower(pin); }

// The first point of a session has no neighbour to take its stop time from:
// it assumes this output resistance, and runs at least this long after the
// ramp, which a cell of several stages needs at the smallest load. The first
// point of every later sweep starts from the first point of the sweep
// before.
constexpr double first_point_ohms = 10e3;
constexpr double first_point_window = 1e-9;

double output_threshold(const KitHeader &h, bool rise) { return rise ? h.output_threshold_rise : h.output_threshold_fall; }
double input_threshold(const KitHeader &h, bool rise) { return rise ? h.input_threshold_rise : h.input_threshold_fall; }

}  // namespace

double full_ramp(const KitHeader &header, double slew, bool input_rise) {
  double lower_fraction = input_rise ? header.slew_lower_rise : header.slew_lower_fall;
  double upper_fraction = input_rise ? header.slew_upper_rise : header.slew_upper_fall;
  if (!(upper_fraction > lower_fraction))
    throw std::runtime_error("slew thresholds of " + header.path + " do not leave a window");
  return slew * header.slew_derate / (upper_fraction - lower_fraction);
}

std::vector<ArcSweep> arc_sweeps(const std::string &cell, const std::vector<ArcSpec> &arcs,
                                 const std::vector<std::string> &inputs) {
  std::vector<ArcSweep> sweeps;
  for (const ArcSpec &arc : arcs) {
    std::string where = cell + ": arc " + arc.related_pin + "->" + arc.output;
    if (std::find(inputs.begin(), inputs.end(), arc.related_pin) == inputs.end())
      throw std::runtime_error(where + ": " + arc.related_pin + " is not an input of the cell");
    if (arc.states.empty())
      throw std::runtime_error(where + ": the side-state list is empty");
    for (std::size_t k = 0; k < arc.states.size(); ++k) {
      const SideState &state = arc.states[k];
      std::string state_where = where + " side state " + std::to_string(k + 1);
      if (state.sense != "positive_unate" && state.sense != "negative_unate")
        throw std::runtime_error(state_where + ": sense '" + state.sense + "' is not positive_unate or negative_unate");
      for (const auto &[pin, level] : state.levels) {
        if (pin == arc.related_pin || std::find(inputs.begin(), inputs.end(), pin) == inputs.end())
          throw std::runtime_error(state_where + ": " + pin + " is not a side input");
        if (level != 0 && level != 1)
          throw std::runtime_error(state_where + ": level " + std::to_string(level) + " of " + pin +
                                   " is not 0 or 1");
      }
      for (const std::string &pin : inputs)
        if (pin != arc.related_pin && !state.levels.count(pin))
          throw std::runtime_error(state_where + ": no level for side input " + pin);
      for (std::size_t j = 0; j < k; ++j)
        if (arc.states[j].levels == state.levels)
          throw std::runtime_error(state_where + ": the same levels as side state " + std::to_string(j + 1));
      sweeps.push_back({arc.related_pin, state.levels, state.sense});
    }
  }
  return sweeps;
}

bool input_rises(const ArcSweep &arc, bool output_rise) {
  if (arc.sense == "positive_unate")
    return output_rise;
  if (arc.sense == "negative_unate")
    return !output_rise;
  throw std::runtime_error("arc " + arc.related_pin + " has sense '" + arc.sense + "', not a state's sense");
}

std::vector<std::map<std::string, int>> covered_states(const ArcSweep &arc) {
  if (arc.covers.empty())
    return {arc.side};
  return arc.covers;
}

std::string point_id(std::size_t arc, bool output_rise, std::size_t slew_index, std::size_t load_index) {
  return "a" + std::to_string(arc) + (output_rise ? "r" : "f") + "s" + std::to_string(slew_index) + "l" +
         std::to_string(load_index);
}

std::vector<Point> sweep_points(const CellSetup &setup) {
  std::vector<Point> points;
  for (std::size_t a = 0; a < setup.arcs.size(); ++a)
    for (int rise = 1; rise >= 0; --rise)
      for (std::size_t s = 0; s < setup.grid.slews.size(); ++s)
        for (std::size_t l = 0; l < setup.grid.loads.size(); ++l) {
          Point point;
          point.arc = a;
          point.output_rise = rise;
          point.slew_index = s;
          point.load_index = l;
          point.id = point_id(a, rise, s, l);
          points.push_back(point);
        }
  return points;
}

RunLimits run_limits(const CellSetup &setup, std::size_t arc, bool output_rise, double slew, double settle,
                     double output_slew, double edge_settle) {
  if (!(settle > 0) || !(output_slew > 0))
    throw std::runtime_error(setup.cell + ": no settling time or output slew to run a point on its own from");
  double ramp = full_ramp(setup.header, slew, input_rises(setup.arcs.at(arc), output_rise));
  RunLimits limits;
  limits.tstop = input_delay + ramp + 2 * settle;
  limits.tmax = std::max(step_floor, std::min(ramp, output_slew) / step_fraction);
  limits.settle = edge_settle;
  limits.output_slew = output_slew;
  return limits;
}

namespace {

const std::vector<ArcSweep> &cap_arcs(const CellSetup &setup) {
  return setup.cap_states.empty() ? setup.arcs : setup.cap_states;
}

}  // namespace

std::vector<CapRun> cap_runs(const CellSetup &setup) {
  if (!setup.measure_capacitance)
    return {};
  const std::vector<double> &loads = setup.grid.base_loads;
  if (setup.grid.base_slews.empty() || loads.empty())
    throw std::runtime_error(setup.cell + ": no template axes for the capacitance runs");
  std::vector<CapRun> runs;
  for (const ArcSweep &arc : cap_arcs(setup))
    for (int rise = 1; rise >= 0; --rise)
      for (double slew : setup.grid.base_slews)
        for (double load : {loads.front(), loads[loads.size() / 2]}) {
          CapRun run;
          run.pin = arc.related_pin;
          run.side = arc.side;
          run.input_rise = rise;
          run.slew = slew;
          run.load = load;
          run.id = "c" + std::to_string(runs.size());
          runs.push_back(run);
        }
  return runs;
}

double threshold_swing(const CellSetup &setup, bool input_rise) {
  double threshold = input_threshold(setup.header, input_rise);
  return (input_rise ? threshold : 1 - threshold) * setup.corner.vdd;
}

std::string deck_number(double value) { return num(value); }
std::string deck_name(const std::string &name) { return lower(name); }

std::string describe(const CellSetup &setup, std::size_t arc_index, bool output_rise, double slew, double load) {
  const ArcSweep &arc = setup.arcs.at(arc_index);
  std::ostringstream text;
  text << setup.cell << " arc " << arc.related_pin << "->" << setup.output;
  for (const auto &[pin, level] : arc.side)
    text << " " << pin << "=" << level;
  text << " output " << (output_rise ? "rise" : "fall") << ", transition " << slew * 1e9 << " ns, load "
       << load * 1e12 << " pF";
  return text.str();
}

std::string describe(const CellSetup &setup, const Point &point) {
  return describe(setup, point.arc, point.output_rise, setup.grid.slews.at(point.slew_index),
                  setup.grid.loads.at(point.load_index));
}

namespace {

// Vectors longer than this are filled in pieces, because compose takes a
// limited number of values.
constexpr std::size_t compose_limit = 200;

// ngspice takes a vector of one value for a scalar, which cannot be indexed,
// so such a vector gets a second, unused value. Loops run to their counts.
std::string vector_lines(const std::string &name, std::vector<double> values) {
  if (values.empty())
    throw std::runtime_error("deck vector " + name + " has no values");
  if (values.size() == 1)
    values.push_back(0);
  auto compose = [](const std::string &target, const std::vector<double> &all, std::size_t from, std::size_t to) {
    std::string line = "compose " + target + " values";
    for (std::size_t k = from; k < to; ++k)
      line += " " + num(all[k]);
    return line + "\n";
  };
  if (values.size() <= compose_limit)
    return compose(name, values, 0, values.size());
  std::string lines = "let " + name + " = vector(" + std::to_string(values.size()) + ")\n";
  for (std::size_t from = 0; from < values.size(); from += compose_limit) {
    std::size_t to = std::min(values.size(), from + compose_limit);
    std::vector<double> piece(values.begin() + static_cast<std::ptrdiff_t>(from),
                              values.begin() + static_cast<std::ptrdiff_t>(to));
    if (piece.size() == 1)
      piece.push_back(0);
    lines += compose("piece", piece, 0, piece.size());
    lines += "let k = 0\nwhile k < " + std::to_string(to - from) + "\n  let " + name + "[" + std::to_string(from) +
             " + k] = piece[k]\n  let k = k + 1\nend\n";
  }
  return lines;
}

template <typename Items> std::string count(const Items &items) { return std::to_string(items.size()); }

std::string indent(const std::string &text, int depth) {
  std::string pad(static_cast<std::size_t>(2 * depth), ' ');
  std::string out;
  std::size_t begin = 0;
  while (begin < text.size()) {
    std::size_t end = text.find('\n', begin);
    if (end == std::string::npos)
      end = text.size();
    out += pad + text.substr(begin, end - begin) + "\n";
    begin = end + 1;
  }
  return out;
}

// The arc table: related input (its place in roles.inputs), sense, and
// every input's level while it is a side input.
std::string arc_table(const CellSetup &setup, const std::vector<ArcSweep> &arcs) {
  const std::vector<std::string> &inputs = setup.roles.inputs;
  std::vector<double> related, positive;
  std::map<std::string, std::vector<double>> levels;
  for (const ArcSweep &arc : arcs) {
    auto found = std::find(inputs.begin(), inputs.end(), arc.related_pin);
    if (found == inputs.end())
      throw std::runtime_error(setup.cell + ": arc of " + arc.related_pin + ", which is not an input");
    related.push_back(static_cast<double>(found - inputs.begin()));
    positive.push_back(input_rises(arc, true) ? 1 : 0);
    for (const std::string &pin : inputs)
      levels[pin].push_back(pin == arc.related_pin ? 0 : arc.side.at(pin));
  }
  std::string out = "* arcs: related input, sense and side levels\n";
  out += vector_lines("arc_pin", related);
  out += vector_lines("arc_positive", positive);
  for (const std::string &pin : inputs)
    out += vector_lines("side_" + lower(pin), levels[pin]);
  return out;
}

// A side input's level starts its only corner this late, past every run, so
// that no corner inside the run restarts ngspice's step before the input edge.
constexpr double side_corner = 1;

// Sources for arc `arc`: the related input's edge (in_rise) with the full
// ramp for the transition ramp_index, and the side inputs at their levels.
std::string drive_lines(const CellSetup &setup) {
  const double vdd = setup.corner.vdd;
  std::ostringstream out;
  out << "if in_rise = 1\n  let ramp = ramp_index * " << num(full_ramp(setup.header, 1, true)) << "\nelse\n"
      << "  let ramp = ramp_index * " << num(full_ramp(setup.header, 1, false)) << "\nend\n";
  const std::vector<std::string> &inputs = setup.roles.inputs;
  for (std::size_t k = 0; k < inputs.size(); ++k) {
    std::string source = source_name(inputs[k]);
    out << "if arc_pin[arc] = " << k << "\n"
        << "  set related = " << lower(inputs[k]) << "\n  set source = " << source << "\n"
        << "  if in_rise = 1\n"
        << "    alter @" << source << "[pulse] = [ 0 " << num(vdd) << " " << num(input_delay)
        << " $&ramp $&ramp 1 2 ]\n"
        << "  else\n"
        << "    alter @" << source << "[pulse] = [ " << num(vdd) << " 0 " << num(input_delay)
        << " $&ramp $&ramp 1 2 ]\n"
        << "  end\n"
        << "else\n"
        << "  if side_" << lower(inputs[k]) << "[arc] = 1\n"
        << "    alter @" << source << "[pulse] = [ " << num(vdd) << " " << num(vdd) << " " << num(side_corner)
        << " 1e-12 1e-12 1 2 ]\n"
        << "  else\n"
        << "    alter @" << source << "[pulse] = [ 0 0 " << num(side_corner) << " 1e-12 1e-12 1 2 ]\n"
        << "  end\n"
        << "end\n";
  }
  return out.str();
}

// Edge of the related input from the output edge and the arc's sense.
const char *input_edge_lines = "let in_rise = out_rise\nif arc_positive[arc] = 0\n  let in_rise = 1 - out_rise\nend\n";

// Stop time and edge estimate of a grid point from its neighbours, as the
// chain of a row runs: the first point of a sweep from the first point of
// the sweep before, or from an assumed weak driver in the first sweep, the
// first load of a later row from the first loads of the rows before,
// extrapolated in ramp, and a further load from the same load step of the
// row before. In the first row the second load comes from the first with
// the weak driver, and every further load by extrapolating the last two
// linearly in load. The estimate
// is the time from the start of the input edge to the output's second slew
// threshold (tend_est) and the output slew (slew_est); zero where there is
// none. margin is its expected error as a share of tend_est.
std::string chained_stop_lines() {
  std::ostringstream out;
  out << "let start = " << num(input_delay) << " + ramp\n"
      << "let tend_est = 0\nlet slew_est = 0\nlet from_row = 0\n"
      << "if li = 0\n  let prev_tend = row_tend\n  let prev_slew = row_slew\nend\n"
      << "if si + li = 0\n  let seen_tend = now_tend\n  let seen_slew = now_slew\nend\n"
      << "if li = 0\n"
      << "  if si = 0\n"
      << "    if seen_tend[here] > 0\n"
      << "      let tend_est = seen_tend[here]\n      let slew_est = seen_slew[here]\n"
      << "      let tstop = start + 3 * tend_est\n"
      << "      let margin = " << num(row_margin) << "\n"
      << "    else\n"
      << "      let estimate = " << num(first_point_ohms) << " * cap\n"
      << "      let tstop = start + 10 * estimate\n"
      << "      if 10 * estimate < " << num(first_point_window) << "\n"
      << "        let tstop = start + " << num(first_point_window) << "\n      end\n"
      << "      let slew_est = estimate\n"
      << "    end\n"
      << "  else\n"
      << "    let tstop = start + 3 * tend_first\n"
      << "    let slew_est = slew_first\n"
      << "    let tend_est = tend_first + 0.5 * (ramp - ramp_first)\n"
      << "    if si > 1\n"
      << "      let slope = (tend_first - tend_first2) / (ramp_first - ramp_first2)\n"
      << "      if slope < 0\n        let slope = 0\n      end\n"
      << "      let tend_est = tend_first + slope * (ramp - ramp_first)\n"
      << "    end\n"
      // the same step in ramp of the sweep before, of the same output edge
      << "    if tend_first > 0\n      if slew_first > 0\n"
      << "        if seen_tend[here] > 0\n          if seen_tend[here - loads_count] > 0\n"
      << "            let tend_est = tend_first + seen_tend[here] - seen_tend[here - loads_count]\n"
      << "            let slew_est = slew_first + seen_slew[here] - seen_slew[here - loads_count]\n"
      << "            if slew_est < slew_first / 2\n              let slew_est = slew_first / 2\n            end\n"
      << "            let from_row = 3\n"
      << "          end\n        end\n      end\n    end\n"
      << "    let margin = " << num(row_margin) << "\n"
      << "    if from_row = 3\n      let margin = " << num(load_margin) << "\n    end\n"
      << "  end\n"
      << "else\n"
      << "  let load_step = cap - loads[li - 1]\n"
      << "  let from_row = 0\n"
      << "  if si > 0\n    if tend_prev > 0\n      if slew_prev > 0\n"
      << "        if prev_tend[li - 1] > 0\n          if prev_tend[li] > 0\n            let from_row = 1\n"
      << "          end\n        end\n      end\n    end\n  end\n"
      // the first row takes the same load step of the sweep before, of the same output edge
      << "  if si = 0\n    if tend_prev > 0\n      if slew_prev > 0\n"
      << "        if seen_tend[here - 1] > 0\n          if seen_tend[here] > 0\n            let from_row = 2\n"
      << "          end\n        end\n      end\n    end\n  end\n"
      << "  if from_row = 2\n"
      << "    let tend_est = tend_prev + seen_tend[here] - seen_tend[here - 1]\n"
      << "    let slew_est = slew_prev + seen_slew[here] - seen_slew[here - 1]\n"
      << "    if slew_est < slew_prev / 2\n      let slew_est = slew_prev / 2\n    end\n"
      << "    let margin = " << num(load_margin) << "\n"
      << "  end\n"
      << "  if from_row = 1\n"
      << "    let tend_est = tend_prev + prev_tend[li] - prev_tend[li - 1]\n"
      << "    let slew_est = slew_prev + prev_slew[li] - prev_slew[li - 1]\n"
      << "    if slew_est < slew_prev / 2\n      let slew_est = slew_prev / 2\n    end\n"
      << "    let margin = " << num(load_margin) << "\n"
      << "  end\n"
      << "  if from_row = 0\n"
      << "  if li = 1\n"
      << "    let tend_est = tend_prev + " << num(first_point_ohms) << " * load_step\n"
      << "    let slew_est = slew_prev\n"
      << "    let margin = " << num(row_margin) << "\n"
      << "  else\n"
      << "    let last_step = loads[li - 1] - loads[li - 2]\n"
      << "    let slope = (tend_prev - tend_prev2) / last_step\n"
      << "    if slope < 0\n      let slope = 0\n    end\n"
      << "    let tend_est = tend_prev + slope * load_step\n"
      << "    let slope = (slew_prev - slew_prev2) / last_step\n"
      << "    if slope < 0\n      let slope = 0\n    end\n"
      << "    let slew_est = slew_prev + slope * load_step\n"
      << "    let margin = " << num(load_margin) << "\n"
      << "  end\n"
      << "  end\n"
      << "  let tstop = start + 2 * tend_est\n"
      << "end\n";
  return out.str();
}

// The step of one run. A run longer than marked_steps fine steps is held to
// the fine step only where the input or the output moves, and is left to
// ngspice's own control, up to a share of the run, elsewhere. Time points
// are forced there by the corners of two marker sources, which carry no
// current: over the middle half of the input ramp, where a cell switches, a
// twentieth of the ramp apart (an eighth where the ramp is shorter than the
// expected output slew), and over the expected output edge, from a slew and
// a margin before its first slew threshold to `tail` slews and the margin
// after its second, marker_steps fine steps of the slew apart. ngspice cuts
// its step at every corner to a tenth of the gap and doubles it from there,
// so the edge gets about the fine step. A point without an edge estimate, a
// short run and the last run of a point run at the fine step throughout.
// edge_step is the step the output edge gets. fine_step_lines sets the fine
// step from the ramp and the slew estimate; a listed point brings its own
// for its first run.
std::string fine_step_lines() {
  std::ostringstream out;
  out << "let fine = ramp\n"
      << "if slew_est > 0\n  if slew_est < fine\n    let fine = slew_est\n  end\nend\n"
      << "let fine = fine / " << num(step_fraction) << "\n"
      << "if fine < " << num(step_floor) << "\n  let fine = " << num(step_floor) << "\nend\n";
  return out.str();
}

// Ramp marks over the middle half of the ramp, a twentieth of it apart, or
// an eighth apart where the ramp is shorter than the expected output slew
// and a twentieth of it is the fine step itself.
constexpr double ramp_marks_from = 0.25;
constexpr int ramp_marks = 11;
constexpr int short_ramp_marks = 5;
constexpr double short_ramp_spacing = 2.5;   // twentieths of the ramp

std::string step_lines() {
  std::ostringstream out;
  out << "let coarse = tstop / " << num(coarse_steps) << "\n"
      << "let tmax = fine\nlet edge_step = fine\nlet edge_begin = 0\nlet edge_end = tstop * 2\n"
      << "alter @vmark_ramp[pwl] = [ 0 0 1 0 ]\nalter @vmark_edge[pwl] = [ 0 0 1 0 ]\n"
      << "let marked = 0\n"
      << "if attempt < " << edge_runs - 1 << "\n  if tstop > " << num(marked_steps) << " * fine\n"
      << "    if tend_est > 0\n      if slew_est > 0\n"
      << "        let marked = 1\n      end\n    end\n  end\nend\n";

  std::ostringstream marked;
  marked << "let tmax = coarse\nlet edge_step = coarse\n";
  // the middle half of the ramp, where a cell switches
  // The corners are built without a loop, each time standing twice as its
  // own level, because the marker's level does not matter and a loop costs
  // the session more than the transient's own steps.
  marked << "let marks = " << num(input_delay) << " + ramp * (" << num(ramp_marks_from) << " + floor(vector("
         << 2 * ramp_marks << ") / 2) / " << num(step_fraction) << ")\n"
         << "if ramp < slew_est\n"
         << "  let marks = " << num(input_delay) << " + ramp * (" << num(ramp_marks_from) << " + "
         << num(short_ramp_spacing) << " * floor(vector(" << 2 * short_ramp_marks << ") / 2) / "
         << num(step_fraction) << ")\nend\n"
         << "alter @vmark_ramp[pwl] = marks\n";
  marked << "if slew_est / " << num(step_fraction) << " < coarse\n"
         << "  let edge_step = slew_est / " << num(step_fraction) << "\n"
         << "  if edge_step < " << num(step_floor) << "\n    let edge_step = " << num(step_floor) << "\n  end\n"
         << "  let lag = tend_est - ramp / 2\n"
         << "  if lag < slew_est\n    let lag = slew_est\n  end\n"
         << "  let late = margin * lag\n"
         << "  let edge_begin = " << num(input_delay) << " + tend_est - 2 * slew_est - late\n"
         << "  if edge_begin < " << num(input_delay) << "\n"
         << "    let edge_begin = " << num(input_delay) << "\n  end\n"
         << "  let edge_end = " << num(input_delay) << " + tend_est + tail * slew_est + late\n"
         << "  let mark_step = " << num(marker_steps) << " * edge_step\n"
         << "  let mark_count = floor((edge_end - edge_begin) / mark_step) + 1\n"
         << "  let marks = edge_begin + floor(vector(2 * mark_count) / 2) * mark_step\n"
         << "  let edge_end = edge_begin + (mark_count - 1) * mark_step\n"
         << "  alter @vmark_edge[pwl] = marks\n"
         << "end\n";
  out << "if marked = 1\n" << indent(marked.str(), 1) << "end\n";
  return out.str();
}

// The transient of one point, its measures and its PT line. The output edge
// is resolved when its slew crossings lie inside the marked edge and its step
// was no coarser than the fine step of the measured slew, with some slack.
// A run that misses is run again with the edge and the slew taken from its
// own crossings, up to edge_runs runs in all, the last at the fine step
// throughout. The PT line says how many runs the point took and whether the
// last one resolved the edge.
std::string measure_lines(const CellSetup &setup) {
  const KitHeader &h = setup.header;
  const double vdd = setup.corner.vdd;
  std::string node = lower(setup.output);
  std::ostringstream out;
  out << "if in_rise = 1\n  set in_dir = rise\n  set vin = " << num(input_threshold(h, true) * vdd) << "\nelse\n"
      << "  set in_dir = fall\n  set vin = " << num(input_threshold(h, false) * vdd) << "\nend\n";
  // a falling output crosses the upper slew threshold first
  out << "if out_rise = 1\n  set out_dir = rise\n  set vout = " << num(output_threshold(h, true) * vdd) << "\n"
      << "  set first_v = " << num(h.slew_lower_rise * vdd) << "\n  set second_v = " << num(h.slew_upper_rise * vdd)
      << "\nelse\n  set out_dir = fall\n  set vout = " << num(output_threshold(h, false) * vdd) << "\n"
      << "  set first_v = " << num(h.slew_upper_fall * vdd) << "\n  set second_v = " << num(h.slew_lower_fall * vdd)
      << "\nend\n";

  std::ostringstream run;
  run << step_lines();
  run << "tran $&tmax $&tstop 0 $&tmax\n";
  // a crossing that is not found leaves this -1, and a delay that is not
  // found prints nothing, both of which the reader refuses
  run << "let ts1 = -1\nlet ts2 = -1\n";
  run << "meas tran dly trig v($related) val=$vin $in_dir=1 targ v(" << node << ") val=$vout $out_dir=1\n";
  run << "meas tran ts1 when v(" << node << ")=$first_v $out_dir=1\n";
  run << "meas tran ts2 when v(" << node << ")=$second_v $out_dir=1\n";
  run << "let attempt = attempt + 1\nlet resolved = 1\n";
  run << "if ts1 > 0\n  if ts2 > ts1\n"
      << "    if ts1 < edge_begin\n      let resolved = 0\n    end\n"
      << "    if ts2 > edge_end\n      let resolved = 0\n    end\n"
      << "    if edge_step > " << num(step_floor) << "\n"
      << "      if edge_step > (ts2 - ts1) * " << num(step_slack / step_fraction) << "\n"
      << "        let resolved = 0\n      end\n    end\n"
      << "  end\nend\n";
  run << "if resolved = 1\n  break\nend\n";
  run << "if attempt < " << edge_runs << "\n"
      << "  let tend_est = ts2 - " << num(input_delay) << "\n  let slew_est = (ts2 - ts1) / " << num(step_slack) << "\n"
      << "  let margin = " << num(load_margin) << "\n"
      << indent(fine_step_lines(), 1)
      << "  destroy all\n  setplot const\nend\n";
  out << "let attempt = 0\nwhile attempt < " << edge_runs << "\n" << indent(run.str(), 1) << "end\n";

  // supply charge and output level over the window, for the internal energy
  // The window ends at the last time point, taken by index. A find at a time
  // passed through $& can fall outside the run, because $& prints six digits
  // and a time just short of the stop time prints as the stop time itself.
  // ngspice clips an integral that ends past the last point, so the rounded
  // end is safe for the charge.
  // The load's charge is integrated on the same steps as the supply's, so
  // that their difference, the internal charge, keeps none of the error a
  // coarse step puts on a large load's charge.
  out << "let qdd = 1\nlet qload = 1\nlet vbeg = -100\n";
  out << "let last = length(time) - 1\nlet tend = time[last]\nlet vend = v(" << node << ")[last]\n";
  out << "meas tran qdd integ i(vdd) from=" << num(input_delay) << " to=$&tend\n";
  out << "meas tran qload integ @cload[i] from=" << num(input_delay) << " to=$&tend\n";
  out << "meas tran vbeg find v(" << node << ") at=" << num(input_delay) << "\n";
  out << "echo \"PT arc=$&arc rise=$&out_rise slew=$&si load=$&li delay=$&dly first=$&ts1 second=$&ts2"
         " tstop=$&tstop tmax=$&fine charge=$&qdd qload=$&qload vstart=$&vbeg vend=$&vend tend=$&tend runs=$&attempt"
         " resolved=$&resolved\"\n";
  return out.str();
}

// A failed point still moves the chain on: the output had not finished by
// its stop time, so the next point starts from that.
std::string chain_lines() {
  std::ostringstream out;
  out << "let tend_prev2 = tend_prev\nlet slew_prev2 = slew_prev\n"
      << "if ts1 > 0\n  if ts2 > ts1\n"
      << "    let tend_prev = ts2 - " << num(input_delay) << "\n    let slew_prev = ts2 - ts1\n"
      << "  else\n    let tend_prev = tstop - " << num(input_delay) << "\n    let slew_prev = 0\n  end\n"
      << "else\n  let tend_prev = tstop - " << num(input_delay) << "\n  let slew_prev = 0\nend\n"
      << "let row_tend[li] = 0\nlet row_slew[li] = 0\n"
      << "if ts1 > 0\n  if ts2 > ts1\n    let row_tend[li] = tend_prev\n    let row_slew[li] = slew_prev\n  end\nend\n"
      << "let now_tend[here] = row_tend[li]\nlet now_slew[here] = row_slew[li]\n"
      << "if li = 0\n  let tend_first2 = tend_first\n  let ramp_first2 = ramp_first\n"
      << "  let tend_first = tend_prev\n  let slew_first = slew_prev\n  let ramp_first = ramp\nend\n";
  return out.str();
}

const char *next_plot_lines = "destroy all\nsetplot const\n";

}  // namespace

std::string grid_lines(const CellSetup &setup) {
  if (setup.arcs.empty() || setup.grid.slews.empty() || setup.grid.loads.empty())
    return "";
  std::string body = input_edge_lines;
  body += "let ramp_index = slews[si]\nlet cap = loads[li]\nalter cload = cap\n";
  body += "let here = (out_rise * " + count(setup.grid.slews) + " + si) * loads_count + li\n";
  body += "let tail = " + num(edge_tail) + "\n";
  body += drive_lines(setup) + chained_stop_lines() + fine_step_lines() + measure_lines(setup) + chain_lines() +
          next_plot_lines;
  body += "let li = li + 1\n";

  std::string out = arc_table(setup, setup.arcs);
  out += "* every arc and output edge over the whole grid\n";
  out += vector_lines("slews", setup.grid.slews);
  out += vector_lines("loads", setup.grid.loads);
  // the row before, for the load steps of the next; padded as vector_lines pads
  std::string row_size = std::to_string(std::max<std::size_t>(setup.grid.loads.size(), 2));
  for (const char *name : {"row_tend", "row_slew", "prev_tend", "prev_slew"})
    out += std::string("let ") + name + " = vector(" + row_size + ") * 0\n";
  // every point of the latest sweep of each output edge, for the first row and column of the next
  std::string grid_size = std::to_string(2 * setup.grid.slews.size() * setup.grid.loads.size());
  for (const char *name : {"now_tend", "now_slew", "seen_tend", "seen_slew"})
    out += std::string("let ") + name + " = vector(" + grid_size + ") * 0\n";
  out += "let loads_count = " + count(setup.grid.loads) + "\n";
  out += "let arc = 0\nwhile arc < " + count(setup.arcs) + "\n";
  out += "  let out_rise = 1\n  while out_rise >= 0\n";
  out += "    let si = 0\n    while si < " + count(setup.grid.slews) + "\n";
  out += "      let li = 0\n      while li < " + count(setup.grid.loads) + "\n";
  out += indent(body, 4);
  out += "      end\n      let si = si + 1\n    end\n";
  out += "    let out_rise = out_rise - 1\n  end\n";
  out += "  let arc = arc + 1\nend\n";
  return out;
}

std::string point_lines(const CellSetup &setup, const std::vector<Point> &points) {
  if (points.empty())
    return "";
  std::vector<double> arcs, rises, slews, loads, stops, steps, settles, edge_slews, tails;
  for (const Point &point : points) {
    if (!point.tstop || !point.tmax)
      throw std::runtime_error(describe(setup, point) + ": a listed point needs its own stop time and step");
    arcs.push_back(static_cast<double>(point.arc));
    rises.push_back(point.output_rise ? 1 : 0);
    slews.push_back(static_cast<double>(point.slew_index));
    loads.push_back(static_cast<double>(point.load_index));
    stops.push_back(*point.tstop);
    steps.push_back(*point.tmax);
    settles.push_back(point.settle);
    edge_slews.push_back(point.output_slew);
    tails.push_back(point.tail);
  }
  std::string body = "let arc = point_arc[p]\nlet out_rise = point_rise[p]\nlet si = point_slew[p]\n"
                     "let li = point_load[p]\n";
  body += input_edge_lines;
  body += "let ramp_index = slews[si]\nlet cap = loads[li]\nalter cload = cap\n";
  body += drive_lines(setup);
  body += "let tstop = point_tstop[p]\nlet fine = point_tmax[p]\nlet tend_est = point_settle[p]\n"
          "let slew_est = point_edge_slew[p]\nlet tail = point_tail[p]\nlet margin = " + num(row_margin) + "\n";
  body += measure_lines(setup) + next_plot_lines + "let p = p + 1\n";

  std::string out = arc_table(setup, setup.arcs);
  out += "* listed points at their own stop time and step\n";
  out += vector_lines("slews", setup.grid.slews);
  out += vector_lines("loads", setup.grid.loads);
  out += vector_lines("point_arc", arcs);
  out += vector_lines("point_rise", rises);
  out += vector_lines("point_slew", slews);
  out += vector_lines("point_load", loads);
  out += vector_lines("point_tstop", stops);
  out += vector_lines("point_tmax", steps);
  out += vector_lines("point_settle", settles);
  out += vector_lines("point_edge_slew", edge_slews);
  out += vector_lines("point_tail", tails);
  out += "let p = 0\nwhile p < " + count(points) + "\n" + indent(body, 1) + "end\n";
  return out;
}

std::string cap_lines(const CellSetup &setup) {
  std::vector<CapRun> runs = cap_runs(setup);
  if (runs.empty())
    return "";
  const double vdd = setup.corner.vdd;
  const std::vector<double> &loads = setup.grid.base_loads;
  std::ostringstream swing;
  for (bool rise : {true, false}) {
    // the source is ideal, so the input crosses its threshold at a known time
    double share = threshold_swing(setup, rise) / vdd;
    if (!(share > 0 && share < 1))
      throw std::runtime_error(setup.cell + ": input threshold leaves no window for the capacitance runs");
    swing << (rise ? "if in_rise = 1\n" : "else\n") << "  let cross = " << num(input_delay) << " + ramp * "
          << num(share) << "\n";
  }
  swing << "end\n";

  std::string body = "let ramp_index = cap_slews[si]\nlet cap = cap_loads[li]\nalter cload = cap\n";
  body += "alter @vmark_ramp[pwl] = [ 0 0 1 0 ]\nalter @vmark_edge[pwl] = [ 0 0 1 0 ]\n";
  body += drive_lines(setup) + swing.str();
  // the charge is wanted only up to the crossing, so the run stops two steps after it
  body += "let cap_step = ramp / " + num(2 * step_fraction) + "\nlet cap_stop = cross + 2 * cap_step\n";
  body += "tran $&cap_step $&cap_stop 0 $&cap_step\n";
  // a failed measure leaves the preset zero, which the reader refuses
  body += "let q = 0\nmeas tran q integ i($source) from=" + num(input_delay) + " to=$&cross\n";
  body += "echo \"PC c$&run charge=$&q\"\n";
  body += next_plot_lines;
  body += "let run = run + 1\nlet li = li + 1\n";

  std::string out = arc_table(setup, cap_arcs(setup));
  out += "* capacitance runs: every arc and input edge at each transition, smallest and middle load\n";
  out += vector_lines("cap_slews", setup.grid.base_slews);
  out += vector_lines("cap_loads", {loads.front(), loads[loads.size() / 2]});
  out += "let run = 0\nlet arc = 0\nwhile arc < " + count(cap_arcs(setup)) + "\n";
  out += "  let in_rise = 1\n  while in_rise >= 0\n";
  out += "    let si = 0\n    while si < " + count(setup.grid.base_slews) + "\n";
  out += "      let li = 0\n      while li < 2\n";
  out += indent(body, 4);
  out += "      end\n      let si = si + 1\n    end\n";
  out += "    let in_rise = in_rise - 1\n  end\n";
  out += "  let arc = arc + 1\nend\n";
  return out;
}

namespace {

std::string ports_line(const std::vector<std::string> &ports) {
  std::string line;
  for (const std::string &port : ports)
    line += (line.empty() ? "" : " ") + port;
  return line;
}

// Each internal node starts ngspice's search for an operating point at half
// the supply, which cut the Newton iterations of one on sg13g2_mux4_1 from 43
// to 24. Only the start moves; the point found is the same within ngspice's
// tolerances.
std::string nodeset_lines(const CellSetup &setup) {
  if (setup.internal_nodes.empty())
    return "* no internal nodes";
  std::string line = ".nodeset";
  for (const std::string &node : setup.internal_nodes)
    line += " v(xdut." + lower(node) + ")=" + num(setup.corner.vdd / 2);
  return line;
}

std::string source_lines(const PinRoles &roles) {
  std::string lines;
  for (const std::string &pin : roles.inputs)
    lines += source_name(pin) + " " + pin + " 0 pulse(0 0 " + num(side_corner) + " 1e-12 1e-12 1 2)\n";
  return lines;
}

}  // namespace

std::string sweep_deck(const std::string &template_text, const CellSetup &setup, const std::string &control,
                       const std::string &header) {
  std::map<std::string, std::string> values = {
      {"cell", setup.cell},
      {"corner", setup.corner.name},
      {"header", header},
      {"section", setup.corner.section},
      {"netlist", setup.netlist},
      {"temperature", num(setup.corner.temperature)},
      {"vdd", num(setup.corner.vdd)},
      {"sources", source_lines(setup.roles)},
      {"output", setup.output},
      {"ports", ports_line(setup.ports)},
      {"points", control},
      {"charge_tolerance", num(charge_tolerance)},
      {"nodesets", nodeset_lines(setup)},
  };
  return fill_template(template_text, values, "templates/arc_sweep.cir");
}

namespace {

// $& prints six significant digits, so a printed time can lie this far, as a
// share of itself, from the value the session held
constexpr double printed_precision = 1e-5;

std::string joined(const std::vector<std::string> &items) {
  std::string text;
  for (const std::string &item : items)
    text += (text.empty() ? "" : ", ") + item;
  return text;
}

}  // namespace

std::map<std::string, PointResult> read_points(const std::string &output, const CellSetup &setup,
                                               const std::vector<Point> &points) {
  std::map<std::string, const Point *> wanted;
  for (const Point &point : points)
    wanted[point.id] = &point;
  std::map<std::string, PointResult> results;
  for (const Point &point : points)
    results[point.id].fault = "the session printed no PT line";
  for (const Tagged &line : tagged_lines(output, "PT")) {
    PointResult result;
    std::vector<std::string> faults, missed;

    // ngspice prints nothing for a failed measure, so each field carries its name
    auto text_of = [&](const std::string &name) -> std::optional<std::string> {
      for (std::size_t k = 0; k < line.fields.size(); ++k)
        if (line.fields[k].compare(0, name.size() + 1, name + "=") == 0)
          return line.fields[k].substr(name.size() + 1);
      return std::nullopt;
    };
    auto number = [&](const std::string &name, double &value) {
      std::optional<std::string> text = text_of(name);
      if (!text)
        faults.push_back("no " + name + " field");
      else if (text->empty())
        faults.push_back(name + " not measured");
      else if (!parse_field(*text, value))
        faults.push_back(name + " garbled ('" + *text + "')");
      else
        return true;
      return false;
    };
    // a crossing the output had not reached prints empty or keeps its preset -1
    auto crossing = [&](const std::string &name, double &value) {
      std::optional<std::string> text = text_of(name);
      double printed = 0;
      if (text && (text->empty() || (parse_field(*text, printed) && printed == -1))) {
        missed.push_back(name);
        return false;
      }
      return number(name, value);
    };

    // the point, by its indices
    auto index = [&](const std::string &name, std::size_t &value) {
      std::optional<std::string> text = text_of(name);
      double printed = -1;
      if (!text || !parse_field(*text, printed) || !(printed >= 0) || printed != std::floor(printed) || printed > 1e6)
        return false;
      value = static_cast<std::size_t>(printed);
      return true;
    };
    std::size_t arc = 0, rise = 0, slew_index = 0, load_index = 0;
    if (!index("arc", arc) || !index("rise", rise) || rise > 1 || !index("slew", slew_index) ||
        !index("load", load_index))
      continue;
    auto found = wanted.find(point_id(arc, rise == 1, slew_index, load_index));
    if (found == wanted.end())
      continue;
    const Point &point = *found->second;

    // stop time and the end of the run
    bool stop_known = number("tstop", result.tstop) && number("tmax", result.tmax);
    if (stop_known && !(result.tstop > 0 && result.tmax > 0)) {
      faults.push_back("stop time " + num(result.tstop) + " s or step " + num(result.tmax) + " s not positive");
      stop_known = false;
    }
    if (number("tend", result.window_end)) {
      if (!(result.window_end > input_delay))
        faults.push_back("run ended at " + num(result.window_end) + " s, before the input edge");
      else if (stop_known &&
               result.window_end < result.tstop - result.tmax - printed_precision * result.tstop)
        faults.push_back("run ended at " + num(result.window_end) + " s, short of its stop time " +
                         num(result.tstop) + " s");
    }

    // crossings
    double ts1 = 0, ts2 = 0;
    bool delay = crossing("delay", result.delay);
    bool first = crossing("first", ts1);
    bool second = crossing("second", ts2);
    if (delay && first && second && !(ts1 > 0 && ts2 > ts1))
      faults.push_back("slew crossings out of order (first=" + num(ts1) + " second=" + num(ts2) + ")");

    // runs of the point, and whether the last resolved the output edge
    double runs = 0, resolved = 0;
    if (number("runs", runs)) {
      if (!(runs >= 1 && runs <= edge_runs && runs == std::floor(runs)))
        faults.push_back("run count " + num(runs) + " is not 1 to " + std::to_string(edge_runs));
      else
        result.runs = static_cast<int>(runs);
    }
    if (number("resolved", resolved) && resolved != 1)
      faults.push_back(resolved == 0 ? "output edge not resolved at the fine step after " + num(runs) + " runs"
                                     : "resolved flag " + num(resolved) + " is not 0 or 1");

    // supply charge and output levels; the presets (1 C, -100 V) stand where a measure failed
    double vdd = setup.corner.vdd;
    if (number("charge", result.charge) && !(std::fabs(result.charge) < 1e-6))
      faults.push_back("charge not measured (" + num(result.charge) + " C)");
    if (number("qload", result.load_charge) && !(std::fabs(result.load_charge) < 1e-6))
      faults.push_back("load charge not measured (" + num(result.load_charge) + " C)");
    if (number("vstart", result.out_start) && !(std::fabs(result.out_start - 0.5 * vdd) <= vdd))
      faults.push_back("vstart not measured (" + num(result.out_start) + " V)");
    if (number("vend", result.out_end) && !(std::fabs(result.out_end - 0.5 * vdd) <= vdd))
      faults.push_back("vend off the rails (" + num(result.out_end) + " V)");
    result.charge = -result.charge;

    result.ok = faults.empty() && missed.empty();
    result.unfinished = faults.empty() && !missed.empty();
    if (!missed.empty())
      faults.push_back("no " + joined(missed) + " crossing by the stop time" +
                       (stop_known ? " of " + num(result.tstop) + " s" : ""));
    result.fault = joined(faults);
    if (result.ok) {
      result.slew = (ts2 - ts1) / setup.header.slew_derate;
      result.second_crossing = ts2;
    }
    results[point.id] = result;
  }
  return results;
}

std::map<std::string, double> read_caps(const std::string &output, const std::string &cell,
                                        const std::vector<CapRun> &runs) {
  std::map<std::string, double> printed;
  for (const Tagged &line : tagged_lines(output, "PC")) {
    double charge = 0;
    if (line.fields.size() == 2 && line.fields[1].compare(0, 7, "charge=") == 0 &&
        parse_field(line.fields[1].substr(7), charge))
      printed[line.fields[0]] = charge;
  }

  // ngspice counts a source's current from its + node through it, so a
  // rising input draws a negative charge and a falling one a positive charge
  std::map<std::string, double> charges;
  for (const CapRun &run : runs) {
    std::string where = cell + ": capacitance run " + run.id + " of pin " + run.pin + ", input " +
                        (run.input_rise ? "rise" : "fall");
    auto found = printed.find(run.id);
    if (found == printed.end() || found->second == 0)
      throw std::runtime_error(where + ", printed no charge");
    if ((found->second < 0) != run.input_rise)
      throw std::runtime_error(where + ", printed a charge of the wrong sign (" + num(found->second) + " C)");
    charges[run.id] = std::fabs(found->second);
  }
  return charges;
}

std::string levels_deck(const std::string &template_text, const std::string &cell, const std::string &netlist,
                        const std::vector<std::string> &ports, const PinRoles &roles, const CornerSpec &corner,
                        const std::string &header) {
  std::string sources, vectors;
  for (const std::string &pin : roles.inputs)
    sources += source_name(pin) + " " + pin + " 0 dc 0\n";
  std::size_t rows = std::size_t{1} << roles.inputs.size();
  for (std::size_t row = 0; row < rows; ++row) {
    for (std::size_t k = 0; k < roles.inputs.size(); ++k)
      vectors += "alter " + source_name(roles.inputs[k]) + " dc = " + num(((row >> k) & 1) ? corner.vdd : 0.0) + "\n";
    vectors += "op\n";
    // static power from every source: the supply and the inputs held high,
    // whose gate current is dissipated in the cell too
    std::string power = "-(" + num(corner.vdd) + " * i(vdd)";
    for (std::size_t k = 0; k < roles.inputs.size(); ++k)
      if ((row >> k) & 1)
        power += " + " + num(corner.vdd) + " * i(" + source_name(roles.inputs[k]) + ")";
    vectors += "let lk = " + power + ")\nlet lkdd = -" + num(corner.vdd) + " * i(vdd)\n";
    vectors += "echo \"LK " + std::to_string(row) + " power=$&lk supply=$&lkdd\"\n";
    for (const std::string &output : roles.outputs)
      vectors += "let lv = v(" + lower(output) + ")\necho \"LV " + std::to_string(row) + " " + output + " volts=$&lv\"\n";
    vectors += "destroy all\nsetplot const\n";
  }
  std::map<std::string, std::string> values = {
      {"cell", cell},           {"corner", corner.name},
      {"header", header},       {"section", corner.section},
      {"netlist", netlist},     {"temperature", num(corner.temperature)},
      {"vdd", num(corner.vdd)}, {"sources", sources},
      {"ports", ports_line(ports)}, {"vectors", vectors},
  };
  return fill_template(template_text, values, "templates/dc_levels.cir");
}

StaticPower read_leakage(const std::string &output, const std::string &cell, const PinRoles &roles) {
  std::size_t rows = std::size_t{1} << roles.inputs.size();
  StaticPower result;
  result.total.assign(rows, 0.0);
  result.supply.assign(rows, 0.0);
  std::vector<bool> seen(rows, false);
  for (const Tagged &line : tagged_lines(output, "LK")) {
    double row = 0, total = 0, supply = 0;
    if (line.fields.size() != 3 || !parse_field(line.fields[0], row) || row < 0 || row >= static_cast<double>(rows) ||
        line.fields[1].compare(0, 6, "power=") != 0 || !parse_field(line.fields[1].substr(6), total) ||
        line.fields[2].compare(0, 7, "supply=") != 0 || !parse_field(line.fields[2].substr(7), supply))
      continue;
    result.total[static_cast<std::size_t>(row)] = total;
    result.supply[static_cast<std::size_t>(row)] = supply;
    seen[static_cast<std::size_t>(row)] = true;
  }
  for (std::size_t r = 0; r < rows; ++r)
    if (!seen[r])
      throw std::runtime_error(cell + ": no leakage power for input vector " + std::to_string(r));
  return result;
}

std::map<std::string, std::vector<double>> read_levels(const std::string &output, const std::string &cell,
                                                       const PinRoles &roles) {
  std::size_t rows = std::size_t{1} << roles.inputs.size();
  std::map<std::string, std::vector<double>> volts;
  std::map<std::string, std::vector<bool>> seen;
  for (const std::string &out : roles.outputs) {
    volts[out].assign(rows, 0.0);
    seen[out].assign(rows, false);
  }
  for (const Tagged &line : tagged_lines(output, "LV")) {
    double row = 0, level = 0;
    if (line.fields.size() != 3 || !parse_field(line.fields[0], row) || !volts.count(line.fields[1]))
      continue;
    std::size_t r = static_cast<std::size_t>(row);
    if (r >= rows || line.fields[2].compare(0, 6, "volts=") != 0 || !parse_field(line.fields[2].substr(6), level))
      continue;
    volts[line.fields[1]][r] = level;
    seen[line.fields[1]][r] = true;
  }
  for (const auto &[out, flags] : seen)
    for (std::size_t r = 0; r < rows; ++r)
      if (!flags[r])
        throw std::runtime_error(cell + ": no DC level of " + out + " for input vector " + std::to_string(r));
  return volts;
}

}  // namespace pecan

#include "characterise/characterise.h"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <iostream>
#include <set>
#include <sstream>
#include <stdexcept>
#include <tuple>

#include "cell/analysis.h"
#include "cell/netlist.h"
#include "liberty/lef.h"
#include "nldm/linear_fit.h"
#include "nldm/prune.h"
#include "nldm/worst.h"
#include "spice/inputs.h"
#include "spice/kit.h"
#include "spice/template.h"

namespace pecan {

namespace fs = std::filesystem;

namespace {

// The header depends on the files the deck reads, so it is worked out from
// the deck filled with an empty header.
std::string header_for(const std::function<std::string(const std::string &)> &fill, const std::string &run_dir,
                       const SpiceEnv &env, const std::string &version) {
  return deck_header(version, deck_inputs(fill(""), run_dir, env));
}

// True for a point that a longer run can cure. Any other failure stops the
// sweep at once, because doubling the stop time would only spend time.
bool worth_retrying(const CellSetup &setup, const Point &point, const PointResult &result) {
  if (result.ok)
    return false;
  if (!result.unfinished)
    throw std::runtime_error(describe(setup, point) + " (point " + point.id + "): " + result.fault +
                             "; a longer run cannot cure this, so the point is not retried");
  return true;
}

// Transients a session ran for its points, each rerun of a missed edge
// included; a point that printed nothing counts once.
long transients_of(const std::map<std::string, PointResult> &points) {
  long count = 0;
  for (const auto &[id, result] : points)
    count += std::max(result.runs, 1);
  return count;
}

long reruns_of(const std::map<std::string, PointResult> &points) {
  long count = 0;
  for (const auto &[id, result] : points)
    count += std::max(result.runs - 1, 0);
  return count;
}

// The control lines of a session: the whole grid, chained, or the listed
// points at their own stop time and step; capacitance runs follow either.
std::vector<SweepOutcome> run_sweeps(const std::vector<CellSetup> &setups,
                                     const std::vector<std::vector<Point>> &points, bool whole_grid,
                                     const std::string &template_text, const std::vector<std::string> &headers,
                                     const DeckRunner &run, const std::string &label) {
  if (points.size() != setups.size())
    throw std::runtime_error("sweep of " + std::to_string(setups.size()) + " cells given points for " +
                             std::to_string(points.size()));
  std::string suffix = label.empty() ? "" : " " + label;
  std::vector<SweepOutcome> outcomes(setups.size());
  std::vector<std::vector<Point>> pending(setups.size());
  std::vector<Job> jobs;

  // main sessions
  for (std::size_t c = 0; c < setups.size(); ++c) {
    std::vector<CapRun> caps = cap_runs(setups[c]);
    Job job;
    job.name = setups[c].cell + suffix;
    std::string control = whole_grid ? grid_lines(setups[c]) : point_lines(setups[c], points[c]);
    job.deck_text = sweep_deck(template_text, setups[c], control + cap_lines(setups[c]), headers.at(c));
    job.points = static_cast<long>(points[c].size() + caps.size());
    jobs.push_back(job);
  }
  std::vector<RunResult> results = run(jobs);
  for (std::size_t c = 0; c < setups.size(); ++c) {
    outcomes[c].runs.push_back(results.at(c));
    outcomes[c].points = read_points(results.at(c).output, setups[c], points[c]);
    outcomes[c].transients += transients_of(outcomes[c].points);
    outcomes[c].reruns += reruns_of(outcomes[c].points);
    outcomes[c].charges = read_caps(results.at(c).output, setups[c].cell, cap_runs(setups[c]));
    for (const Point &point : points[c])
      if (worth_retrying(setups[c], point, outcomes[c].points[point.id]))
        pending[c].push_back(point);
  }

  // retries of unfinished points at twice the stop time
  for (int round = 1; round <= max_retries; ++round) {
    jobs.clear();
    std::vector<std::size_t> owner;
    for (std::size_t c = 0; c < setups.size(); ++c) {
      if (pending[c].empty())
        continue;
      // the main session's stop time as it printed it, then the retry's own
      for (Point &point : pending[c]) {
        const PointResult &last = outcomes[c].points[point.id];
        point.tstop = 2 * point.tstop.value_or(last.tstop);
        point.tmax = point.tmax.value_or(last.tmax);
      }
      if (round == 1)
        outcomes[c].retried_points = static_cast<int>(pending[c].size());
      Job job;
      job.name = setups[c].cell + suffix + " retry " + std::to_string(round);
      job.deck_text = sweep_deck(template_text, setups[c], point_lines(setups[c], pending[c]), headers.at(c));
      job.points = static_cast<long>(pending[c].size());
      jobs.push_back(job);
      owner.push_back(c);
    }
    if (jobs.empty())
      break;
    results = run(jobs);
    for (std::size_t k = 0; k < owner.size(); ++k) {
      std::size_t c = owner[k];
      outcomes[c].runs.push_back(results.at(k));
      std::map<std::string, PointResult> again = read_points(results.at(k).output, setups[c], pending[c]);
      outcomes[c].transients += transients_of(again);
      outcomes[c].reruns += reruns_of(again);
      std::vector<Point> still;
      for (const Point &point : pending[c]) {
        outcomes[c].points[point.id] = again[point.id];
        if (worth_retrying(setups[c], point, again[point.id]))
          still.push_back(point);
      }
      pending[c] = still;
    }
  }

  for (std::size_t c = 0; c < setups.size(); ++c)
    if (!pending[c].empty()) {
      const Point &point = pending[c].front();
      throw std::runtime_error(describe(setups[c], point) + " (point " + point.id + "): " +
                               outcomes[c].points[point.id].fault + ", still after " + std::to_string(max_retries) +
                               " retries at twice the stop time" +
                               (pending[c].size() > 1 ? " (and " + std::to_string(pending[c].size() - 1) +
                                                            " more points)"
                                                      : ""));
    }
  return outcomes;
}

}  // namespace

std::vector<SweepOutcome> sweep_cells(const std::vector<CellSetup> &setups, const std::string &template_text,
                                      const std::vector<std::string> &headers, const DeckRunner &run,
                                      const std::string &label) {
  std::vector<std::vector<Point>> points;
  for (const CellSetup &setup : setups)
    points.push_back(sweep_points(setup));
  return run_sweeps(setups, points, true, template_text, headers, run, label);
}

std::vector<SweepOutcome> sweep_cells(const std::vector<CellSetup> &setups,
                                      const std::vector<std::vector<Point>> &points, const std::string &template_text,
                                      const std::vector<std::string> &headers, const DeckRunner &run,
                                      const std::string &label) {
  return run_sweeps(setups, points, false, template_text, headers, run, label);
}

Grid probe_grid(const Grid &grid) {
  if (grid.base_slews.size() < 3 || grid.base_loads.size() < 3)
    throw std::runtime_error("the probe grid needs three breakpoints on each axis");
  Grid probe;
  probe.base_slews = probe.slews = {grid.base_slews.front(), grid.base_slews.back()};
  probe.base_loads = probe.loads = {grid.base_loads.front(), grid.base_loads.back()};
  return probe;
}

Grid probe_centre(const Grid &grid) {
  if (grid.base_slews.size() < 3 || grid.base_loads.size() < 3)
    throw std::runtime_error("the probe grid needs three breakpoints on each axis");
  Grid centre;
  centre.base_slews = centre.slews = {grid.base_slews[grid.base_slews.size() / 2]};
  centre.base_loads = centre.loads = {grid.base_loads[grid.base_loads.size() / 2]};
  return centre;
}

// The centre's edge is interpolated from the template's far corners, and
// lands up to 0.4 slews after the estimate, past a quarter slew of tail.
constexpr double probe_centre_tail = 1;

std::vector<Point> centre_points(const CellSetup &centre, const CellSetup &corners, const SweepOutcome &measured) {
  std::vector<Point> points;
  for (std::size_t a = 0; a < centre.arcs.size(); ++a)
    for (int rise = 1; rise >= 0; --rise) {
      // bilinear in the corners, as the centre lies on both axes
      const std::vector<double> &slews = corners.grid.slews, &loads = corners.grid.loads;
      double along_slew = (centre.grid.slews[0] - slews.front()) / (slews.back() - slews.front());
      double along_load = (centre.grid.loads[0] - loads.front()) / (loads.back() - loads.front());
      double settle = 0, edge_settle = 0, output_slew = 0;
      for (const Point &corner : sweep_points(corners)) {
        if (corner.arc != a || corner.output_rise != (rise == 1))
          continue;
        const PointResult &result = measured.points.at(corner.id);
        if (!result.ok)
          throw std::runtime_error(describe(corners, corner) + ": probe corner not measured: " + result.fault);
        double weight = (corner.slew_index ? along_slew : 1 - along_slew) *
                        (corner.load_index ? along_load : 1 - along_load);
        double tend = result.second_crossing - input_delay;
        settle = std::max(settle, tend);
        edge_settle += weight * tend;
        output_slew += weight * result.slew * corners.header.slew_derate;
      }
      Point point;
      point.arc = a;
      point.output_rise = rise == 1;
      point.id = point_id(a, point.output_rise, 0, 0);
      RunLimits limits =
          run_limits(centre, a, point.output_rise, centre.grid.slews[0], settle, output_slew, edge_settle);
      point.tstop = limits.tstop;
      point.tmax = limits.tmax;
      point.settle = limits.settle;
      point.output_slew = limits.output_slew;
      point.tail = probe_centre_tail;
      points.push_back(point);
    }
  return points;
}
bool needs_probe(const std::vector<ArcSweep> &arcs, std::size_t k) {
  for (std::size_t j = 0; j < arcs.size(); ++j)
    if (j != k && arcs[j].related_pin == arcs[k].related_pin && arcs[j].sense == arcs[k].sense)
      return true;
  return false;
}

std::vector<StateGroup> group_states(const std::vector<ArcSweep> &states, const std::vector<StateProbe> &probes,
                                     const PruneLimit &limit) {
  if (probes.size() != states.size())
    throw std::runtime_error(std::to_string(probes.size()) + " probes for " + std::to_string(states.size()) +
                             " side states");
  for (const StateProbe &probe : probes)
    if (probe.delay.empty() || probe.delay.size() != probes[0].delay.size() ||
        probe.slew.size() != probes[0].slew.size())
      throw std::runtime_error("side-state probes of unequal size");

  auto total = [&](std::size_t k) {
    double sum = 0;
    for (double delay : probes[k].delay)
      sum += delay;
    return sum;
  };
  std::vector<std::size_t> order(states.size());
  for (std::size_t k = 0; k < order.size(); ++k)
    order[k] = k;
  // equal sums fall back to the side levels, so that the order of the states never decides
  std::sort(order.begin(), order.end(), [&](std::size_t a, std::size_t b) {
    if (total(a) != total(b))
      return total(a) > total(b);
    return states[a].side < states[b].side;
  });

  // The leader must meet the other state within the limit, and may lie below
  // it by half the limit at most, so that a covered state and the pruning
  // together stay within twice the limit.
  PruneLimit slack{limit.relative / 2, limit.absolute / 2};
  auto within = [&](const std::vector<double> &leader, const std::vector<double> &other) {
    for (std::size_t i = 0; i < leader.size(); ++i) {
      if (!(miss_ratio(leader[i], other[i], limit) <= 1))
        return false;
      if (other[i] > leader[i] && !(miss_ratio(leader[i], other[i], slack) <= 1))
        return false;
    }
    return true;
  };
  std::vector<bool> taken(states.size(), false);
  std::vector<StateGroup> groups;
  for (std::size_t leader : order) {
    if (taken[leader])
      continue;
    StateGroup group;
    group.slowest = leader;
    for (std::size_t other : order) {
      if (taken[other])
        continue;
      bool same_arc = states[other].related_pin == states[leader].related_pin &&
                      states[other].sense == states[leader].sense;
      if (other == leader || (same_arc && within(probes[leader].delay, probes[other].delay) &&
                              within(probes[leader].slew, probes[other].slew))) {
        taken[other] = true;
        group.members.push_back(other);
      }
    }
    std::sort(group.members.begin(), group.members.end());
    groups.push_back(group);
  }
  std::sort(groups.begin(), groups.end(),
            [](const StateGroup &a, const StateGroup &b) { return a.members.front() < b.members.front(); });
  return groups;
}

std::vector<ArcSweep> merge_states(const std::vector<ArcSweep> &states, const std::vector<StateGroup> &groups) {
  std::vector<ArcSweep> swept;
  for (const StateGroup &group : groups) {
    ArcSweep arc = states.at(group.slowest);
    arc.covers.clear();
    if (group.members.size() > 1)
      for (std::size_t member : group.members)
        arc.covers.push_back(states.at(member).side);
    swept.push_back(arc);
  }
  return swept;
}

std::vector<TimingArc> pin_arcs(const std::vector<ArcSweep> &states, const std::vector<SweepTables> &tables,
                                const std::vector<std::string> &inputs, const Grid &grid,
                                const std::vector<TimingArc> &previous) {
  if (states.empty())
    throw std::runtime_error("pin arcs from no side state");
  if (tables.size() != states.size())
    throw std::runtime_error("pin " + states[0].related_pin + ": " + std::to_string(tables.size()) +
                             " sets of tables for " + std::to_string(states.size()) + " side states");
  for (const ArcSweep &state : states)
    if (state.related_pin != states[0].related_pin)
      throw std::runtime_error("pin arcs of " + states[0].related_pin + " given a state of " + state.related_pin);

  std::size_t arc_count = states.size() == 1 ? 1 : states.size() + 1;
  if (!previous.empty() && previous.size() != arc_count)
    throw std::runtime_error("pin " + states[0].related_pin + ": " + std::to_string(previous.size()) +
                             " earlier arcs for " + std::to_string(arc_count));

  // the template's breakpoints and those the same table had before
  auto kept = [&](std::size_t k, Table TimingArc::*table, std::set<double> rows, std::set<double> cols) {
    rows.insert(grid.base_slews.begin(), grid.base_slews.end());
    cols.insert(grid.base_loads.begin(), grid.base_loads.end());
    if (!previous.empty()) {
      const Table &before = previous[k].*table;
      rows.insert(before.index_1.begin(), before.index_1.end());
      cols.insert(before.index_2.begin(), before.index_2.end());
    }
    return std::make_pair(std::vector<double>(rows.begin(), rows.end()), std::vector<double>(cols.begin(), cols.end()));
  };

  auto written = [&](std::size_t k, const SweepTables &dense, const std::string &sense) {
    TimingArc arc;
    arc.related_pin = states[k].related_pin;
    arc.timing_sense = sense;
    for (auto [from, to] : {std::make_pair(&SweepTables::cell_rise, &TimingArc::cell_rise),
                            std::make_pair(&SweepTables::cell_fall, &TimingArc::cell_fall),
                            std::make_pair(&SweepTables::rise_transition, &TimingArc::rise_transition),
                            std::make_pair(&SweepTables::fall_transition, &TimingArc::fall_transition)}) {
      auto [rows, cols] = kept(k, to, {}, {});
      arc.*to = prune(dense.*from, rows, cols);
    }
    return arc;
  };
  if (states.size() == 1)
    return {written(0, tables[0], states[0].sense)};

  // one conditional arc per state
  std::vector<TimingArc> arcs;
  std::string sense = states[0].sense;
  for (std::size_t k = 0; k < states.size(); ++k) {
    TimingArc arc = written(k, tables[k], states[k].sense);
    arc.when = when_any(covered_states(states[k]), inputs);
    arc.sdf_cond = sdf_cond_any(covered_states(states[k]), inputs);
    arcs.push_back(arc);
    if (states[k].sense != sense)
      sense = "non_unate";
  }

  // The default arc: worst delay and, separately, worst slew. It keeps every
  // breakpoint of the conditional arcs and its values there are the greatest
  // of theirs, so that between breakpoints too it never lies below one of them.
  auto worst = [&](Table SweepTables::*kind, Table TimingArc::*table) {
    std::vector<Table> dense;
    std::set<double> state_rows, state_cols;
    for (std::size_t k = 0; k < states.size(); ++k) {
      dense.push_back(tables[k].*kind);
      state_rows.insert((arcs[k].*table).index_1.begin(), (arcs[k].*table).index_1.end());
      state_cols.insert((arcs[k].*table).index_2.begin(), (arcs[k].*table).index_2.end());
    }
    auto [rows, cols] = kept(states.size(), table, state_rows, state_cols);
    Table merged = worst_of(dense);
    auto vertex = [&](std::size_t i, std::size_t j) {
      double value = -HUGE_VAL;
      for (std::size_t k = 0; k < states.size(); ++k)
        value = std::max(value, interpolate(arcs[k].*table, merged.index_1[i], merged.index_2[j]).value);
      return value;
    };
    return prune(merged, rows, cols, {}, vertex);
  };
  TimingArc unconditional;
  unconditional.related_pin = states[0].related_pin;
  unconditional.timing_sense = sense;
  unconditional.cell_rise = worst(&SweepTables::cell_rise, &TimingArc::cell_rise);
  unconditional.cell_fall = worst(&SweepTables::cell_fall, &TimingArc::cell_fall);
  unconditional.rise_transition = worst(&SweepTables::rise_transition, &TimingArc::rise_transition);
  unconditional.fall_transition = worst(&SweepTables::fall_transition, &TimingArc::fall_transition);
  arcs.push_back(unconditional);
  return arcs;
}

std::vector<InputPin> pin_capacitances(const CellSetup &setup, const std::map<std::string, double> &charges) {
  auto mean = [](const std::vector<double> &values) {
    double sum = 0;
    for (double value : values)
      sum += value;
    return sum / static_cast<double>(values.size());
  };

  std::vector<CapRun> runs = cap_runs(setup);
  std::vector<InputPin> pins;
  for (const std::string &name : setup.roles.inputs) {
    InputPin pin;
    pin.name = name;
    pin.max_transition = setup.grid.slews.back();
    std::vector<double> rises, falls;
    for (const CapRun &run : runs) {
      if (run.pin != name)
        continue;
      auto found = charges.find(run.id);
      if (found == charges.end())
        throw std::runtime_error(setup.cell + ": no charge for capacitance run " + run.id + " of pin " + name +
                                 ", input " + (run.input_rise ? "rise" : "fall"));
      (run.input_rise ? rises : falls).push_back(found->second / threshold_swing(setup, run.input_rise));
    }
    if (rises.empty() || falls.empty())
      throw std::runtime_error(setup.cell + ": pin " + name + " has no capacitance run for " +
                               (rises.empty() ? "a rising" : "a falling") + " input");
    pin.rise_capacitance = mean(rises);
    pin.fall_capacitance = mean(falls);
    std::vector<double> all = rises;
    all.insert(all.end(), falls.begin(), falls.end());
    pin.capacitance = mean(all);
    pin.rise_min = *std::min_element(rises.begin(), rises.end());
    pin.rise_max = *std::max_element(rises.begin(), rises.end());
    pin.fall_min = *std::min_element(falls.begin(), falls.end());
    pin.fall_max = *std::max_element(falls.begin(), falls.end());
    pins.push_back(pin);
  }
  return pins;
}

double internal_energy(bool output_rise, double charge, double load_charge, double vdd, double leakage_before,
                       double leakage_after, double window) {
  return vdd * (charge - (output_rise ? load_charge : 0.0)) - 0.5 * (leakage_before + leakage_after) * window;
}

std::vector<InternalPower> pin_power(const std::vector<ArcSweep> &states, const std::vector<SweepTables> &tables,
                                     const std::vector<std::string> &inputs, const Grid &grid) {
  if (states.empty() || tables.size() != states.size())
    throw std::runtime_error("pin power needs one set of tables per side state");
  auto group = [&](const SweepTables &dense) {
    InternalPower power;
    power.related_pin = states[0].related_pin;
    power.rise_power = restrict_to(dense.rise_power, grid.base_slews, grid.base_loads);
    power.fall_power = restrict_to(dense.fall_power, grid.base_slews, grid.base_loads);
    return power;
  };
  if (states.size() == 1)
    return {group(tables[0])};

  // one group per state, and as the default the state with the most energy over the grid
  std::vector<InternalPower> groups;
  std::size_t greatest = 0;
  double most = -HUGE_VAL;
  for (std::size_t k = 0; k < states.size(); ++k) {
    InternalPower power = group(tables[k]);
    power.when = when_any(covered_states(states[k]), inputs);
    groups.push_back(power);
    double sum = 0;
    for (const Table *table : {&power.rise_power, &power.fall_power})
      for (double value : table->values)
        sum += value;
    if (sum > most) {
      most = sum;
      greatest = k;
    }
  }
  InternalPower fallback = group(tables[greatest]);
  groups.push_back(fallback);
  return groups;
}

void assign_leakage(CellData &cell, const CellSetup &setup) {
  std::size_t rows = std::size_t{1} << setup.roles.inputs.size();
  if (setup.leakage.size() != rows)
    throw std::runtime_error(setup.cell + ": " + std::to_string(setup.leakage.size()) + " leakage values for " +
                             std::to_string(rows) + " input vectors");
  double sum = 0;
  for (std::size_t row = 0; row < rows; ++row) {
    std::map<std::string, int> levels;
    for (std::size_t k = 0; k < setup.roles.inputs.size(); ++k)
      levels[setup.roles.inputs[k]] = static_cast<int>((row >> k) & 1);
    std::string when = when_string(levels, setup.roles.inputs);
    if (!(setup.leakage[row] >= 0))
      throw std::runtime_error(setup.cell + ": leakage for " + when + " is " + deck_number(setup.leakage[row]) +
                               " W, delivered into the sources");
    cell.leakage.push_back({when, setup.leakage[row]});
    sum += setup.leakage[row];
  }
  cell.cell_leakage_power = sum / static_cast<double>(rows);
}

bool SampleKey::operator<(const SampleKey &other) const {
  return std::tie(arc, output_rise, slew, load) < std::tie(other.arc, other.output_rise, other.slew, other.load);
}

namespace {

const PointResult &sample_at(const CellSetup &setup, const CellSamples &samples, std::size_t arc, bool output_rise,
                             double slew, double load) {
  auto found = samples.points.find({arc, output_rise, slew, load});
  if (found == samples.points.end() || !found->second.ok)
    throw std::runtime_error(describe(setup, arc, output_rise, slew, load) + ": no measured value");
  return found->second;
}

// Internal energy of one point, less the supply's static power of the input
// vectors before and after the edge.
double point_energy(const CellSetup &setup, std::size_t arc_index, bool output_rise, const PointResult &result) {
  const ArcSweep &arc = setup.arcs[arc_index];
  bool in_rise = input_rises(arc, output_rise);
  std::size_t before = 0, after = 0;
  for (std::size_t k = 0; k < setup.roles.inputs.size(); ++k) {
    const std::string &pin = setup.roles.inputs[k];
    int level_before = pin == arc.related_pin ? !in_rise : arc.side.at(pin);
    int level_after = pin == arc.related_pin ? in_rise : arc.side.at(pin);
    before |= static_cast<std::size_t>(level_before) << k;
    after |= static_cast<std::size_t>(level_after) << k;
  }
  return internal_energy(output_rise, result.charge, result.load_charge, setup.corner.vdd,
                         setup.supply_leakage.at(before), setup.supply_leakage.at(after),
                         result.window_end - input_delay);
}

}  // namespace

CellSamples dense_samples(const CellSetup &setup, const SweepOutcome &outcome) {
  CellSamples samples;
  for (const Point &point : sweep_points(setup)) {
    auto found = outcome.points.find(point.id);
    if (found == outcome.points.end() || !found->second.ok)
      throw std::runtime_error(describe(setup, point) + ": no measured value");
    SampleKey key{point.arc, point.output_rise, setup.grid.slews.at(point.slew_index),
                  setup.grid.loads.at(point.load_index)};
    samples.points[key] = found->second;
  }
  for (const ArcSweep &arc : setup.arcs)
    for (bool rise : {true, false})
      samples.axes[{arc.related_pin, rise}] = {setup.grid.slews, setup.grid.loads};
  samples.charges = outcome.charges;
  samples.runs = outcome.runs;
  samples.retried_points = outcome.retried_points;
  samples.transients = outcome.transients;
  samples.reruns = outcome.reruns;
  return samples;
}

std::vector<SweepTables> sample_tables(const CellSetup &setup, const CellSamples &samples) {
  std::vector<SweepTables> dense(setup.arcs.size());
  for (std::size_t a = 0; a < setup.arcs.size(); ++a)
    for (bool rise : {true, false}) {
      const EdgeAxes &axes = samples.axes.at({setup.arcs[a].related_pin, rise});
      SweepTables &tables = dense[a];
      Table &delay = rise ? tables.cell_rise : tables.cell_fall;
      Table &slew = rise ? tables.rise_transition : tables.fall_transition;
      Table &energy = rise ? tables.rise_power : tables.fall_power;
      for (Table *table : {&delay, &slew, &energy}) {
        table->index_1 = axes.slews;
        table->index_2 = axes.loads;
      }
      for (double transition : axes.slews)
        for (double load : axes.loads) {
          const PointResult &result = sample_at(setup, samples, a, rise, transition, load);
          delay.values.push_back(result.delay);
          slew.values.push_back(result.slew);
          energy.values.push_back(point_energy(setup, a, rise, result));
        }
    }
  return dense;
}

std::vector<PinArcs> cell_arcs(const CellSetup &setup, const std::vector<SweepTables> &tables,
                               const std::vector<PinArcs> &previous) {
  std::vector<PinArcs> pins;
  for (const std::string &pin : setup.roles.inputs) {
    PinArcs written;
    written.pin = pin;
    std::vector<ArcSweep> states;
    std::vector<SweepTables> dense;
    for (std::size_t a = 0; a < setup.arcs.size(); ++a)
      if (setup.arcs[a].related_pin == pin) {
        written.states.push_back(a);
        states.push_back(setup.arcs[a]);
        dense.push_back(tables.at(a));
      }
    if (states.empty())
      continue;
    std::vector<TimingArc> before;
    if (!previous.empty()) {
      if (previous.at(pins.size()).pin != pin)
        throw std::runtime_error(setup.cell + ": earlier arcs of " + previous.at(pins.size()).pin + " given for " +
                                 pin);
      before = previous.at(pins.size()).arcs;
    }
    written.arcs = pin_arcs(states, dense, setup.roles.inputs, setup.grid, before);
    pins.push_back(written);
  }
  return pins;
}

namespace {

// A point to simulate with its stop time and step fixed. They come from the
// four simulated points around it: the latest of their second-threshold
// crossings, and their output slews interpolated to the point, which sets
// the step alone and never a table value.
struct Wanted {
  SampleKey key;
  RunLimits limits;
};

Wanted wanted_point(const CellSetup &setup, const CellSamples &samples, const EdgeAxes &axes, const SampleKey &key) {
  auto lower = [](const std::vector<double> &axis, double x) {
    std::size_t i = 0;
    while (i + 2 < axis.size() && x >= axis[i + 1])
      ++i;
    return i;
  };
  std::size_t i = lower(axes.slews, key.slew), j = lower(axes.loads, key.load);
  double along_slew = (key.slew - axes.slews[i]) / (axes.slews[i + 1] - axes.slews[i]);
  double along_load = (key.load - axes.loads[j]) / (axes.loads[j + 1] - axes.loads[j]);
  double settle = 0, output_slew = 0, edge_settle = 0;
  for (std::size_t di : {0, 1})
    for (std::size_t dj : {0, 1}) {
      const PointResult &corner =
          sample_at(setup, samples, key.arc, key.output_rise, axes.slews[i + di], axes.loads[j + dj]);
      double weight = (di ? along_slew : 1 - along_slew) * (dj ? along_load : 1 - along_load);
      settle = std::max(settle, corner.second_crossing - input_delay);
      edge_settle += weight * (corner.second_crossing - input_delay);
      output_slew += weight * corner.slew * setup.header.slew_derate;
    }
  return {key, run_limits(setup, key.arc, key.output_rise, key.slew, settle, output_slew, edge_settle)};
}

// One session per cell for its wanted points, all cells' sessions run
// together; the results join the samples and count under `count`.
void simulate(const std::vector<CellSetup> &setups, std::vector<CellSamples> &samples,
              const std::vector<std::map<SampleKey, Wanted>> &wanted, const std::string &template_text,
              const std::vector<std::string> &headers, const DeckRunner &run, long CellSamples::*count) {
  std::vector<CellSetup> sessions;
  std::vector<std::vector<Point>> points;
  std::vector<std::vector<SampleKey>> keys;
  std::vector<std::string> session_headers;
  std::vector<std::size_t> owner;
  for (std::size_t c = 0; c < setups.size(); ++c) {
    if (wanted[c].empty())
      continue;
    CellSetup session = setups[c];
    session.measure_capacitance = false;
    std::set<double> slews, loads;
    for (const auto &[key, point] : wanted[c]) {
      slews.insert(key.slew);
      loads.insert(key.load);
    }
    session.grid.slews.assign(slews.begin(), slews.end());
    session.grid.loads.assign(loads.begin(), loads.end());

    std::vector<Point> list;
    std::vector<SampleKey> list_keys;
    for (const auto &[key, want] : wanted[c]) {
      Point point;
      point.arc = key.arc;
      point.output_rise = key.output_rise;
      point.slew_index = static_cast<std::size_t>(std::distance(slews.begin(), slews.find(key.slew)));
      point.load_index = static_cast<std::size_t>(std::distance(loads.begin(), loads.find(key.load)));
      point.id = "a" + std::to_string(key.arc) + (key.output_rise ? "r" : "f") + "s" +
                 std::to_string(point.slew_index) + "l" + std::to_string(point.load_index);
      point.tstop = want.limits.tstop;
      point.tmax = want.limits.tmax;
      point.settle = want.limits.settle;
      point.output_slew = want.limits.output_slew;
      list.push_back(point);
      list_keys.push_back(key);
    }
    sessions.push_back(session);
    points.push_back(list);
    keys.push_back(list_keys);
    session_headers.push_back(headers.at(c));
    owner.push_back(c);
  }
  if (sessions.empty())
    return;

  std::vector<SweepOutcome> outcomes = sweep_cells(sessions, points, template_text, session_headers, run);
  for (std::size_t k = 0; k < sessions.size(); ++k) {
    CellSamples &cell = samples[owner[k]];
    for (std::size_t p = 0; p < points[k].size(); ++p)
      cell.points[keys[k][p]] = outcomes[k].points.at(points[k][p].id);
    cell.*count += static_cast<long>(points[k].size());
    cell.retried_points += outcomes[k].retried_points;
    cell.transients += outcomes[k].transients;
    cell.reruns += outcomes[k].reruns;
    cell.runs.insert(cell.runs.end(), outcomes[k].runs.begin(), outcomes[k].runs.end());
  }
}

// A written timing table of one pin and edge, and the states whose slowest
// simulated value it must meet: its own state, or all of them for a default arc.
struct JudgedTable {
  const TimingArc *arc;
  const Table *table;
  const char *kind;
  bool delay;
  std::vector<std::size_t> states;
};

std::vector<JudgedTable> judged_tables(const PinArcs &pin, bool rise) {
  std::vector<JudgedTable> judged;
  for (std::size_t k = 0; k < pin.arcs.size(); ++k) {
    const TimingArc &arc = pin.arcs[k];
    std::vector<std::size_t> states = k < pin.states.size() ? std::vector<std::size_t>{pin.states[k]} : pin.states;
    judged.push_back({&arc, rise ? &arc.cell_rise : &arc.cell_fall, rise ? "cell_rise" : "cell_fall", true, states});
    judged.push_back({&arc, rise ? &arc.rise_transition : &arc.fall_transition,
                      rise ? "rise_transition" : "fall_transition", false, states});
  }
  return judged;
}

struct EdgeMiss {
  const JudgedTable *judged;
  CentreMiss miss;
};

long breakpoint_count(const std::vector<PinArcs> &pins) {
  long count = 0;
  for (const PinArcs &pin : pins)
    for (const TimingArc &arc : pin.arcs)
      for (const Table *table : {&arc.cell_rise, &arc.cell_fall, &arc.rise_transition, &arc.fall_transition})
        count += static_cast<long>(table->rows() + table->cols());
  return count;
}

std::string miss_text(const CellSetup &setup, const EdgeMiss &found, int rounds) {
  const TimingArc &arc = *found.judged->arc;
  const CentreMiss &miss = found.miss;
  std::ostringstream text;
  text << setup.cell << " arc " << arc.related_pin << "->" << setup.output;
  if (!arc.when.empty())
    text << " when " << arc.when;
  text << " " << found.judged->kind << " still misses between its breakpoints after " << rounds
       << " centre rounds: at transition " << miss.centre.slew * 1e9 << " ns, load " << miss.centre.load * 1e12
       << " pF the table gives " << miss.table_value * 1e12 << " ps and ngspice " << miss.simulated * 1e12
       << " ps (" << miss.ratio << " times the limit)";
  return text.str();
}

// The centres of every written grid cell of a cell, for each state they are
// judged against, that are not simulated yet.
std::map<SampleKey, Wanted> wanted_centres(const CellSetup &setup, const CellSamples &samples,
                                           const std::vector<PinArcs> &pins) {
  std::map<SampleKey, Wanted> wanted;
  for (const PinArcs &pin : pins)
    for (bool rise : {true, false}) {
      const EdgeAxes &axes = samples.axes.at({pin.pin, rise});
      for (const JudgedTable &judged : judged_tables(pin, rise))
        for (const Centre &centre : cell_centres(*judged.table))
          for (std::size_t state : judged.states) {
            SampleKey key{state, rise, snap_to_axis(axes.slews, centre.slew), snap_to_axis(axes.loads, centre.load)};
            if (!samples.points.count(key) && !wanted.count(key))
              wanted[key] = wanted_point(setup, samples, axes, key);
          }
    }
  return wanted;
}

// The misses of the tables of one pin and edge, worst first.
std::vector<EdgeMiss> edge_misses(const CellSetup &setup, const CellSamples &samples, const EdgeAxes &axes,
                                  const std::vector<JudgedTable> &judged, bool rise) {
  std::vector<EdgeMiss> misses;
  for (const JudgedTable &table : judged) {
    auto simulated = [&](double slew, double load) {
      double slowest = -HUGE_VAL;
      for (std::size_t state : table.states) {
        const PointResult &result = sample_at(setup, samples, state, rise, snap_to_axis(axes.slews, slew),
                                              snap_to_axis(axes.loads, load));
        slowest = std::max(slowest, table.delay ? result.delay : result.slew);
      }
      return slowest;
    };
    for (const CentreMiss &miss : centre_misses(*table.table, simulated))
      misses.push_back({&table, miss});
  }
  std::stable_sort(misses.begin(), misses.end(),
                   [](const EdgeMiss &a, const EdgeMiss &b) { return a.miss.ratio > b.miss.ratio; });
  return misses;
}

}  // namespace

std::vector<std::vector<PinArcs>> centre_rounds(const std::vector<CellSetup> &setups,
                                                std::vector<CellSamples> &samples, const std::string &template_text,
                                                const std::vector<std::string> &headers, const DeckRunner &run,
                                                int rounds) {
  if (samples.size() != setups.size())
    throw std::runtime_error("centre rounds given samples of " + std::to_string(samples.size()) + " cells for " +
                             std::to_string(setups.size()));
  std::vector<std::vector<PinArcs>> written(setups.size());
  std::vector<long> first_count(setups.size());
  for (std::size_t c = 0; c < setups.size(); ++c) {
    written[c] = cell_arcs(setups[c], sample_tables(setups[c], samples[c]));
    first_count[c] = breakpoint_count(written[c]);
  }
  std::vector<bool> open(setups.size(), true);

  for (int round = 0;; ++round) {
    std::vector<std::map<SampleKey, Wanted>> centres(setups.size());
    for (std::size_t c = 0; c < setups.size(); ++c)
      if (open[c])
        centres[c] = wanted_centres(setups[c], samples[c], written[c]);
    simulate(setups, samples, centres, template_text, headers, run, &CellSamples::centre_points);

    // judge, and grow the dense axes where a table misses
    std::vector<std::map<SampleKey, Wanted>> fills(setups.size());
    std::vector<std::map<std::pair<std::string, bool>, EdgeAxes>> grown(setups.size());
    for (std::size_t c = 0; c < setups.size(); ++c) {
      if (!open[c])
        continue;
      open[c] = false;
      for (const PinArcs &pin : written[c])
        for (bool rise : {true, false}) {
          const EdgeAxes &axes = samples[c].axes.at({pin.pin, rise});
          std::vector<JudgedTable> judged = judged_tables(pin, rise);
          std::vector<EdgeMiss> misses = edge_misses(setups[c], samples[c], axes, judged, rise);
          if (misses.empty())
            continue;
          open[c] = true;
          if (round == rounds)
            throw std::runtime_error(miss_text(setups[c], misses.front(), rounds));

          std::vector<CentreMiss> all;
          for (const EdgeMiss &found : misses)
            all.push_back(found.miss);
          AxisAdditions added = centre_breakpoints(all, axes.slews, axes.loads);
          if (added.empty())
            throw std::runtime_error(miss_text(setups[c], misses.front(), round) +
                                     ", with its centre already on the dense grid");
          const CentreMiss &worst = misses.front().miss;
          std::cerr << setups[c].cell << " centre round " << round + 1 << ", " << pin.pin << "->"
                    << setups[c].output << (rise ? " rise: " : " fall: ") << misses.size()
                    << " centre(s) missed, the worst " << misses.front().judged->kind << " by " << worst.ratio
                    << " times the limit at " << worst.centre.slew * 1e9 << " ns, " << worst.centre.load * 1e12
                    << " pF; " << added.slews.size() << " transition(s) and " << added.loads.size()
                    << " load(s) added\n";

          // the new rows and columns, for every state of the pin
          EdgeAxes more{merged_axis(axes.slews, added.slews), merged_axis(axes.loads, added.loads)};
          for (std::size_t state : pin.states)
            for (double slew : more.slews)
              for (double load : more.loads) {
                SampleKey key{state, rise, slew, load};
                if (!samples[c].points.count(key))
                  fills[c][key] = wanted_point(setups[c], samples[c], axes, key);
              }
          grown[c][{pin.pin, rise}] = more;
        }
    }
    if (std::none_of(open.begin(), open.end(), [](bool still) { return still; }))
      break;

    // prune again, keeping every breakpoint written so far
    simulate(setups, samples, fills, template_text, headers, run, &CellSamples::added_points);
    for (std::size_t c = 0; c < setups.size(); ++c) {
      if (!open[c])
        continue;
      for (const auto &[unit, axes] : grown[c])
        samples[c].axes[unit] = axes;
      written[c] = cell_arcs(setups[c], sample_tables(setups[c], samples[c]), written[c]);
      samples[c].centre_rounds = round + 1;
    }
  }

  for (std::size_t c = 0; c < setups.size(); ++c)
    samples[c].added_breakpoints = breakpoint_count(written[c]) - first_count[c];
  return written;
}

CellData assemble_cell(const CellSetup &setup, const CellSamples &samples, const std::vector<PinArcs> &pins,
                       const std::string &function, double area) {
  CellData cell;
  cell.name = setup.cell;
  cell.area = area;
  std::vector<SweepTables> dense = sample_tables(setup, samples);

  // arcs and internal power of each related pin, in input order
  OutputPin out;
  out.name = setup.output;
  out.function = function;
  out.max_capacitance = setup.grid.loads.back();
  for (const PinArcs &pin : pins) {
    std::vector<ArcSweep> states;
    std::vector<SweepTables> tables;
    for (std::size_t a : pin.states) {
      states.push_back(setup.arcs.at(a));
      tables.push_back(dense.at(a));
    }
    for (const TimingArc &arc : pin.arcs)
      out.timing.push_back(arc);
    for (InternalPower &power : pin_power(states, tables, setup.roles.inputs, setup.grid))
      out.internal_power.push_back(power);
  }
  cell.outputs.push_back(out);
  assign_leakage(cell, setup);

  cell.inputs = pin_capacitances(setup, samples.charges);
  return cell;
}

std::vector<PlaybackArc> playback_arcs() { return {{"sg13g2_inv_1", "A"}, {"sg13g2_nand3_1", "A"}}; }

std::vector<double> playback_axis(const std::vector<double> &base) {
  std::vector<double> points;
  for (std::size_t i : {1, 3, 5})
    if (i + 1 < base.size())
      points.push_back(base[i] + (base[i + 1] - base[i]) / 3);
  return points;
}

namespace {

const TimingArc &unconditional_arc(const CellData &cell, const std::string &related_pin) {
  for (const OutputPin &output : cell.outputs)
    for (const TimingArc &arc : output.timing)
      if (arc.related_pin == related_pin && arc.when.empty())
        return arc;
  throw std::runtime_error(cell.name + ": no arc from " + related_pin + " without when to play back");
}

// Direct ngspice runs at the playback points of every playback arc among the
// cells, against the written tables and their fitted planes.
std::vector<PlaybackRow> play_back(const std::vector<CellSetup> &setups, const LibraryData &library,
                                   const std::string &sweep_template,
                                   const std::function<std::string(const CellSetup &)> &header_of,
                                   const DeckRunner &runner) {
  std::vector<CellSetup> runs;
  std::vector<const CellData *> cells;
  for (const PlaybackArc &wanted : playback_arcs())
    for (std::size_t c = 0; c < setups.size(); ++c) {
      if (setups[c].cell != wanted.cell)
        continue;
      CellSetup setup = setups[c];
      setup.arcs.clear();
      for (const ArcSweep &arc : setups[c].arcs)
        if (arc.related_pin == wanted.related_pin)
          setup.arcs.push_back(arc);
      if (setup.arcs.size() != 1)
        throw std::runtime_error(wanted.cell + ": playback needs one side state of " + wanted.related_pin);
      setup.grid.slews = playback_axis(setup.grid.base_slews);
      setup.grid.loads = playback_axis(setup.grid.base_loads);
      setup.measure_capacitance = false;
      runs.push_back(setup);
      cells.push_back(&library.cells.at(c));
    }
  if (runs.empty())
    return {};

  std::vector<std::string> headers;
  for (const CellSetup &setup : runs)
    headers.push_back(header_of(setup));
  std::vector<SweepOutcome> outcomes = sweep_cells(runs, sweep_template, headers, runner);

  std::vector<PlaybackRow> rows;
  for (std::size_t r = 0; r < runs.size(); ++r) {
    const TimingArc &arc = unconditional_arc(*cells[r], runs[r].arcs[0].related_pin);
    for (const Point &point : sweep_points(runs[r])) {
      const PointResult &result = outcomes[r].points.at(point.id);
      double slew = runs[r].grid.slews[point.slew_index], load = runs[r].grid.loads[point.load_index];
      const std::pair<const char *, double> measured[] = {
          {point.output_rise ? "cell_rise" : "cell_fall", result.delay},
          {point.output_rise ? "rise_transition" : "fall_transition", result.slew}};
      for (const auto &[kind, value] : measured) {
        std::string name = kind;
        const Table &table = name == "cell_rise"         ? arc.cell_rise
                             : name == "cell_fall"       ? arc.cell_fall
                             : name == "rise_transition" ? arc.rise_transition
                                                         : arc.fall_transition;
        PlaybackRow row;
        row.cell = runs[r].cell;
        row.arc = arc.related_pin + "->" + runs[r].output;
        row.table = name;
        row.slew = slew;
        row.load = load;
        row.ngspice = value;
        row.table_value = interpolate(table, slew, load).value;
        row.linear_value = fit_plane(table).at(slew, load);
        rows.push_back(row);
      }
    }
  }
  return rows;
}

}  // namespace

CharResult characterise(const CharOptions &options) {
  if (options.cells.empty())
    throw std::runtime_error("no cells to characterise");
  KitCorner corner = kit_corner(options.pdk_root, options.corner);
  SpiceEnv env = kit_spice_env(options.pdk_root);
  KitHeader header = read_corner_header(corner);
  std::string version = ngspice_version(env);
  std::string netlist = kit_cell_netlist(options.pdk_root);
  std::string lef = options.pdk_root + "/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef";
  std::string levels_template = read_text_file(options.template_dir + "/dc_levels.cir");
  std::string sweep_template = read_text_file(options.template_dir + "/arc_sweep.cir");
  // every worker folder resolves the deck's names alike, so w0 stands for all
  std::string deck_dir = fs::absolute(options.build_dir + "/runs/w0").string();

  CornerSpec spec = corner_spec(corner, header);

  Cache cache(options.build_dir + "/cache");
  DeckRunner runner = [&](const std::vector<Job> &jobs) {
    return run_jobs(jobs, options.jobs, options.build_dir + "/runs", cache, env);
  };

  // cell analysis
  std::vector<Subckt> subckts;
  std::vector<PinRoles> roles;
  std::vector<Job> level_jobs;
  for (const std::string &cell : options.cells) {
    subckts.push_back(read_subckt(netlist, cell));
    roles.push_back(pin_roles(subckts.back()));
    if (roles.back().outputs.size() != 1)
      throw std::runtime_error(cell + ": " + std::to_string(roles.back().outputs.size()) +
                               " outputs; only single-output cells are characterised");
    auto fill = [&](const std::string &deck_header_text) {
      return levels_deck(levels_template, cell, netlist, subckts.back().ports, roles.back(), spec, deck_header_text);
    };
    Job job;
    job.name = cell + " levels";
    job.deck_text = fill(header_for(fill, deck_dir, env, version));
    job.points = 1L << roles.back().inputs.size();
    level_jobs.push_back(job);
  }
  std::vector<RunResult> level_runs = runner(level_jobs);

  std::vector<CellSetup> setups;
  std::vector<std::string> functions, headers;
  for (std::size_t c = 0; c < options.cells.size(); ++c) {
    const std::string &cell = options.cells[c];
    if (level_runs[c].exit_code != 0)
      throw std::runtime_error(cell + ": DC session failed (exit " + std::to_string(level_runs[c].exit_code) + ")");
    auto volts = read_levels(level_runs[c].output, cell, roles[c]);
    StaticPower leakage = read_leakage(level_runs[c].output, cell, roles[c]);
    const std::string &output = roles[c].outputs.front();
    TruthTable table = truth_table_from_levels(cell, roles[c].inputs, output, volts.at(output), spec.vdd);
    functions.push_back(liberty_function(table));

    CellSetup setup;
    setup.cell = cell;
    setup.netlist = netlist;
    setup.ports = subckts[c].ports;
    setup.internal_nodes = internal_nodes(subckts[c]);
    setup.roles = roles[c];
    setup.output = output;
    setup.header = header;
    setup.corner = spec;
    setup.leakage = leakage.total;
    setup.supply_leakage = leakage.supply;
    setup.arcs = arc_sweeps(cell, find_arcs(table), roles[c].inputs);
    int drive = drive_strength(cell);
    setup.grid = dense_grid(header, drive);
    check_load_axis(cell, scaled_load_axis(header, drive), kit_load_axis(corner.kit_library, cell),
                    corner.kit_library);
    auto fill = [&](const std::string &deck_header_text) {
      return sweep_deck(sweep_template, setup, grid_lines(setup) + cap_lines(setup), deck_header_text);
    };
    headers.push_back(header_for(fill, deck_dir, env, version));
    setups.push_back(setup);
  }

  // probe pass over the states that may merge
  std::vector<CellSetup> probes;
  std::vector<std::string> probe_headers;
  std::vector<std::size_t> probe_owner;
  std::vector<std::vector<std::size_t>> probed(setups.size());
  for (std::size_t c = 0; c < setups.size(); ++c) {
    CellSetup probe = setups[c];
    probe.arcs.clear();
    for (std::size_t k = 0; k < setups[c].arcs.size(); ++k)
      if (needs_probe(setups[c].arcs, k)) {
        probed[c].push_back(k);
        probe.arcs.push_back(setups[c].arcs[k]);
      }
    if (probe.arcs.empty())
      continue;
    probe.grid = probe_grid(setups[c].grid);
    probe.measure_capacitance = false;
    probes.push_back(probe);
    probe_headers.push_back(headers[c]);
    probe_owner.push_back(c);
  }
  std::vector<SweepOutcome> probe_outcomes = sweep_cells(probes, sweep_template, probe_headers, runner, "probe");
  std::vector<CellSetup> centres = probes;
  std::vector<std::vector<Point>> centre_lists;
  for (std::size_t p = 0; p < probes.size(); ++p) {
    centres[p].grid = probe_centre(setups[probe_owner[p]].grid);
    centre_lists.push_back(centre_points(centres[p], probes[p], probe_outcomes[p]));
  }
  std::vector<SweepOutcome> centre_outcomes =
      sweep_cells(centres, centre_lists, sweep_template, probe_headers, runner, "probe centre");

  // merged states
  std::vector<CellSetup> all_states = setups;
  for (std::size_t c = 0; c < setups.size(); ++c) {
    std::vector<StateGroup> groups;
    for (std::size_t k = 0; k < setups[c].arcs.size(); ++k)
      if (std::find(probed[c].begin(), probed[c].end(), k) == probed[c].end())
        groups.push_back({k, {k}});
    for (std::size_t p = 0; p < probes.size(); ++p) {
      if (probe_owner[p] != c)
        continue;
      std::vector<StateProbe> values(probes[p].arcs.size());
      for (const Point &point : sweep_points(probes[p])) {
        const PointResult &measured = probe_outcomes[p].points.at(point.id);
        values[point.arc].delay.push_back(measured.delay);
        values[point.arc].slew.push_back(measured.slew);
      }
      for (const Point &point : centre_lists[p]) {
        const PointResult &measured = centre_outcomes[p].points.at(point.id);
        values[point.arc].delay.push_back(measured.delay);
        values[point.arc].slew.push_back(measured.slew);
      }
      for (StateGroup group : group_states(probes[p].arcs, values)) {
        group.slowest = probed[c][group.slowest];
        for (std::size_t &member : group.members)
          member = probed[c][member];
        groups.push_back(group);
      }
    }
    std::sort(groups.begin(), groups.end(),
              [](const StateGroup &a, const StateGroup &b) { return a.members.front() < b.members.front(); });
    setups[c].arcs = merge_states(all_states[c].arcs, groups);
    setups[c].cap_states = all_states[c].arcs;
  }

  std::vector<SweepOutcome> outcomes = sweep_cells(setups, sweep_template, headers, runner);
  std::vector<CellSamples> samples;
  for (std::size_t c = 0; c < setups.size(); ++c)
    samples.push_back(dense_samples(setups[c], outcomes[c]));
  std::vector<std::vector<PinArcs>> arcs = centre_rounds(setups, samples, sweep_template, headers, runner);

  CharResult result;
  result.library.name = "pecan_sg13g2_" + header.library_name.substr(header.library_name.find("_stdcell_") + 9);
  result.library.generated_by = options.generated_by;
  result.library.header = header;
  result.library.process = header.nom_process;
  result.library.voltage = header.nom_voltage;
  result.library.temperature = header.nom_temperature;
  for (std::size_t c = 0; c < setups.size(); ++c) {
    result.library.cells.push_back(
        assemble_cell(setups[c], samples[c], arcs[c], functions[c], lef_cell_area(lef, setups[c].cell)));
    CellCost cost;
    cost.cell = setups[c].cell;
    cost.side_states = static_cast<int>(all_states[c].arcs.size());
    cost.swept_states = static_cast<int>(setups[c].arcs.size());
    cost.retried_points = samples[c].retried_points;
    cost.centre_points = samples[c].centre_points;
    cost.added_points = samples[c].added_points;
    cost.added_breakpoints = samples[c].added_breakpoints;
    cost.centre_rounds = samples[c].centre_rounds;
    std::vector<RunResult> runs = samples[c].runs;
    long probe_transients = 0;
    for (std::size_t p = 0; p < probes.size(); ++p)
      if (probe_owner[p] == c) {
        for (const SweepOutcome *outcome : {&probe_outcomes[p], &centre_outcomes[p]}) {
          runs.insert(runs.end(), outcome->runs.begin(), outcome->runs.end());
          cost.retried_points += outcome->retried_points;
          probe_transients += outcome->transients;
          cost.reruns += outcome->reruns;
        }
      }
    for (const RunResult &run : runs) {
      cost.cpu_seconds += run.cpu_seconds;
      cost.peak_rss_kb = std::max(cost.peak_rss_kb, run.peak_rss_kb);
      cost.cached = cost.cached || run.cached;
    }
    cost.reruns += samples[c].reruns;
    cost.transients = samples[c].transients + probe_transients + static_cast<long>(cap_runs(setups[c]).size());
    result.costs.push_back(cost);

    for (const ArcSweep &arc : setups[c].arcs) {
      if (arc.covers.size() < 2)
        continue;
      const std::vector<std::string> &inputs = setups[c].roles.inputs;
      long sweeps = std::count_if(setups[c].arcs.begin(), setups[c].arcs.end(),
                                  [&](const ArcSweep &other) { return other.related_pin == arc.related_pin; });
      result.merged.push_back({setups[c].cell, arc.related_pin, sweeps > 1 ? when_any(arc.covers, inputs) : "",
                               static_cast<int>(arc.covers.size()), when_string(arc.side, inputs)});
    }
  }

  // linear model playback
  auto header_of = [&](const CellSetup &setup) {
    auto fill = [&](const std::string &deck_header_text) {
      return sweep_deck(sweep_template, setup, grid_lines(setup) + cap_lines(setup), deck_header_text);
    };
    return header_for(fill, deck_dir, env, version);
  };
  result.playback = play_back(setups, result.library, sweep_template, header_of, runner);
  return result;
}

}  // namespace pecan

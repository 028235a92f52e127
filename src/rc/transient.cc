// Builds the MNA system G·v + C·dv/dt = b of one net and integrates it with the
// trapezoidal rule, the step set by the local truncation error and taken from
// powers of two of a base step, so that each size is factored once. Two
// backward-Euler steps at the base follow each corner of the source to damp the
// ringing the trapezoidal rule leaves there. The network starts at rest and is
// linear, so we solve for the share of the swing and one run serves rising and
// falling edges alike.
#include "rc/transient.h"

#include "rc/moments.h"

#include <Eigen/Sparse>
#include <Eigen/SparseCholesky>

#include <algorithm>
#include <cmath>
#include <functional>
#include <limits>
#include <map>
#include <memory>
#include <queue>
#include <sstream>
#include <stdexcept>
#include <utility>

namespace pecan {

namespace {

using Matrix = Eigen::SparseMatrix<double>;
using Vector = Eigen::VectorXd;
using Factor = Eigen::SimplicialLDLT<Matrix>;

constexpr double infinite = std::numeric_limits<double>::infinity();
constexpr double base_share = 1e-6;     // of the run length
constexpr double elmore_share = 1e-4;   // of the largest Elmore delay to a sink
constexpr int deepest_level = 40;
constexpr long euler_steps = 2;        // after each breakpoint

std::string number(double value) {
  std::ostringstream text;
  text << value;
  return text.str();
}

std::string net_label(const std::string &name) { return "net " + (name.empty() ? std::string("(unnamed)") : name); }

[[noreturn]] void refuse(const RcNetwork &net, const std::string &what) {
  throw std::invalid_argument(net_label(net.name) + ": " + what);
}

// network checks
void check_indices(const RcNetwork &net) {
  std::size_t count = net.nodes.size();
  auto check = [&](std::size_t node, const std::string &owner) {
    if (node >= count)
      refuse(net, owner + " is on node " + std::to_string(node) + " of " + std::to_string(count));
  };
  check(net.driver, "the driver");
  for (std::size_t sink : net.sinks)
    check(sink, "a sink");
  for (const Resistor &resistor : net.resistors) {
    check(resistor.a, "a resistor");
    check(resistor.b, "a resistor");
  }
  for (const GroundCapacitor &capacitor : net.capacitors)
    check(capacitor.node, "a capacitor");
}

}  // namespace

double total_capacitance(const RcNetwork &net) {
  double farads = 0;
  for (const GroundCapacitor &capacitor : net.capacitors)
    farads += capacitor.farads;
  return farads;
}

namespace {

void check_values(const RcNetwork &net) {
  for (const Resistor &resistor : net.resistors)
    if (!std::isfinite(resistor.ohms) || !(resistor.ohms > 0))
      refuse(net, "resistor from " + net.nodes[resistor.a] + " to " + net.nodes[resistor.b] + " has " +
                      number(resistor.ohms) + " ohms");
  for (const GroundCapacitor &capacitor : net.capacitors)
    if (!std::isfinite(capacitor.farads) || capacitor.farads < 0)
      refuse(net, "capacitor at " + net.nodes[capacitor.node] + " has " + number(capacitor.farads) + " F");
  if (!(total_capacitance(net) > 0))
    refuse(net, "no capacitance");
}

}  // namespace

std::vector<double> path_resistance(const RcNetwork &net) {
  std::vector<std::vector<std::pair<std::size_t, double>>> neighbours(net.nodes.size());
  for (const Resistor &resistor : net.resistors) {
    neighbours[resistor.a].emplace_back(resistor.b, resistor.ohms);
    neighbours[resistor.b].emplace_back(resistor.a, resistor.ohms);
  }

  using Entry = std::pair<double, std::size_t>;
  std::priority_queue<Entry, std::vector<Entry>, std::greater<Entry>> queue;
  std::vector<double> ohms(net.nodes.size(), infinite);
  ohms[net.driver] = 0;
  queue.emplace(0, net.driver);
  while (!queue.empty()) {
    auto [reached, node] = queue.top();
    queue.pop();
    if (reached > ohms[node])
      continue;
    for (auto [next, step] : neighbours[node])
      if (reached + step < ohms[next]) {
        ohms[next] = reached + step;
        queue.emplace(ohms[next], next);
      }
  }
  return ohms;
}

namespace {

std::vector<double> checked_paths(const RcNetwork &net) {
  check_indices(net);
  check_values(net);
  std::vector<double> ohms = path_resistance(net);
  for (std::size_t k = 0; k < ohms.size(); ++k)
    if (!std::isfinite(ohms[k]))
      refuse(net, "no resistor reaches node " + net.nodes[k] + " from the driver " + net.nodes[net.driver]);
  return ohms;
}

// source checks
double edge_ramp(const Source &source) { return source.kind == Source::Kind::step ? 0 : source.ramp; }

double edge_ohms(const Source &source) { return source.kind == Source::Kind::thevenin ? source.ohms : 0; }

void check_source(const RcNetwork &net, const Source &source) {
  for (double value : {source.v0, source.v1, source.start, source.ramp, source.ohms})
    if (!std::isfinite(value))
      refuse(net, "the source has a non-finite value");
  if (source.v1 == source.v0)
    refuse(net, "the source has no swing");
  if (source.ramp < 0)
    refuse(net, "the source ramp of " + number(source.ramp) + " s is negative");
  if (source.kind == Source::Kind::thevenin && !(source.ohms > 0))
    refuse(net, "the Thevenin source has " + number(source.ohms) + " ohms");
}

void check_options(const RcNetwork &net, const TransientOptions &options) {
  if (options.thresholds.empty())
    refuse(net, "no thresholds");
  for (double fraction : options.thresholds)
    if (!(fraction > 0 && fraction < 1))
      refuse(net, "threshold " + number(fraction) + " is not inside the swing");
  if (options.max_steps < 1)
    refuse(net, "max_steps is " + std::to_string(options.max_steps));
  if (!(options.settle > 0 && options.settle < 1))
    refuse(net, "settle share " + number(options.settle) + " is not inside the swing");
  if (!(options.truncation_tolerance > 0 && options.truncation_tolerance < 1))
    refuse(net, "truncation tolerance " + number(options.truncation_tolerance) + " is not inside the swing");
}

// MNA system of the unknown nodes
struct System {
  std::vector<long> unknown;   // per node, -1 for a forced driver
  Matrix conductance;
  Vector capacitance;          // to ground, so diagonal
  Vector drive;                // right-hand side per unit of source
};

void stamp(System &system, std::vector<Eigen::Triplet<double>> &entries, std::size_t a, std::size_t b,
           double siemens) {
  long i = system.unknown[a], j = system.unknown[b];
  if (i >= 0)
    entries.emplace_back(i, i, siemens);
  if (j >= 0)
    entries.emplace_back(j, j, siemens);
  if (i >= 0 && j >= 0) {
    entries.emplace_back(i, j, -siemens);
    entries.emplace_back(j, i, -siemens);
  }

  // forced driver to the right-hand side
  if (i < 0 && j >= 0)
    system.drive[j] += siemens;
  if (j < 0 && i >= 0)
    system.drive[i] += siemens;
}

System build_system(const RcNetwork &net, const Source &source) {
  System system;
  bool forced = source.kind != Source::Kind::thevenin;
  long count = 0;
  system.unknown.assign(net.nodes.size(), -1);
  for (std::size_t k = 0; k < net.nodes.size(); ++k)
    if (!forced || k != net.driver)
      system.unknown[k] = count++;
  system.capacitance = Vector::Zero(count);
  system.drive = Vector::Zero(count);

  std::vector<Eigen::Triplet<double>> entries;
  for (const Resistor &resistor : net.resistors)
    stamp(system, entries, resistor.a, resistor.b, 1 / resistor.ohms);
  if (!forced) {
    long driver = system.unknown[net.driver];
    entries.emplace_back(driver, driver, 1 / source.ohms);
    system.drive[driver] += 1 / source.ohms;
  }
  system.conductance.resize(count, count);
  system.conductance.setFromTriplets(entries.begin(), entries.end());

  for (const GroundCapacitor &capacitor : net.capacitors)
    if (system.unknown[capacitor.node] >= 0)
      system.capacitance[system.unknown[capacitor.node]] += capacitor.farads;
  return system;
}

// Crossing of fraction between (t1, v1) and (t2, v2) on the parabola through
// those and (t0, v0), or on the chord when the parabola leaves the interval.
double crossing_between(double t0, double v0, double t1, double v1, double t2, double v2, double fraction,
                        bool parabola) {
  double step = t2 - t1;
  double linear = t1 + step * (fraction - v1) / (v2 - v1);
  if (!parabola)
    return linear;

  // v1 + d12·x + d012·x·(x - h) = fraction, with x = t - t1
  double d01 = (v1 - v0) / (t1 - t0), d12 = (v2 - v1) / step;
  double d012 = (d12 - d01) / (t2 - t0);
  double a = d012, b = d12 - d012 * step, c = v1 - fraction;
  if (!(std::fabs(a) * step > 1e-9 * std::fabs(b)))
    return linear;
  double discriminant = b * b - 4 * a * c;
  if (discriminant < 0)
    return linear;
  double q = -(b + std::copysign(std::sqrt(discriminant), b)) / 2;
  for (double x : {c / q, q / a})
    if (std::isfinite(x) && x >= 0 && x <= step)
      return t1 + x;
  return linear;
}

// First crossing of every threshold at every node, on the parabola through the
// last three points of the same smooth stretch.
struct Tracker {
  std::vector<double> thresholds;
  std::vector<std::vector<double>> times;   // NaN until crossed
  long missing = 0;
  Vector earlier, last;
  double earlier_time = 0, last_time = 0;
  bool smooth = false;   // earlier and last lie on one side of every corner

  Tracker(const std::vector<double> &fractions, std::size_t nodes)
      : thresholds(fractions),
        times(nodes, std::vector<double>(fractions.size(), std::nan(""))),
        missing(static_cast<long>(nodes * fractions.size())),
        earlier(Vector::Zero(nodes)), last(Vector::Zero(nodes)) {}

  // a corner of the source at the last point
  void corner() { smooth = false; }

  void record(double time, const Vector &shares) {
    for (long k = 0; k < shares.size(); ++k)
      for (std::size_t j = 0; j < thresholds.size(); ++j) {
        double fraction = thresholds[j];
        if (!std::isnan(times[k][j]) || !(last[k] < fraction && shares[k] >= fraction))
          continue;
        times[k][j] = crossing_between(earlier_time, earlier[k], last_time, last[k], time, shares[k], fraction,
                                       smooth);
        --missing;
      }
    earlier = last;
    earlier_time = last_time;
    last = shares;
    last_time = time;
    smooth = true;
  }
};

// Third divided difference of four points, for doubles and for arrays of nodes.
template <typename Values>
Values third_difference(const std::array<double, 4> &t, const Values &v0, const Values &v1, const Values &v2,
                        const Values &v3) {
  Values d01 = (v1 - v0) / (t[1] - t[0]);
  Values d12 = (v2 - v1) / (t[2] - t[1]);
  Values d23 = (v3 - v2) / (t[3] - t[2]);
  Values d012 = (d12 - d01) / (t[2] - t[0]);
  Values d123 = (d23 - d12) / (t[3] - t[1]);
  return (d123 - d012) / (t[3] - t[0]);
}

int level_within(long long ticks) {
  int level = 0;
  while (level < deepest_level && (2LL << level) <= ticks)
    ++level;
  return level;
}

struct Step {
  long long begin = 0, ticks = 0;   // in base steps
  bool euler = false;
};

struct Run {
  long steps = 0, retaken = 0, factorisations = 0;
  double stop = 0;                                // from the start of the edge
  std::vector<std::vector<double>> crossings;     // from the start of the edge
  std::vector<Step> taken;
};

// Integration of one net in whole base steps, times measured from the start of
// the edge. The ramp ends on a whole number of base steps.
using Factors = std::map<double, std::unique_ptr<Factor>>;   // by coefficient of C

class Integration {
 public:
  Integration(const RcNetwork &net, const System &system, const TransientOptions &options, long long ramp_ticks,
              double base, int top, Factors &factors)
      : net_(net), system_(system), options_(options), ramp_ticks_(ramp_ticks), base_(base), top_(top),
        factors_(factors), tracker_(options.thresholds, net.nodes.size()) {}

  Run run() {
    Run out;
    Vector state = Vector::Zero(system_.drive.size());
    long long tick = 0;
    tracker_.record(0, shares(state, 0));

    std::vector<long long> breakpoints = {0};
    if (ramp_ticks_ > 0)
      breakpoints.push_back(ramp_ticks_);
    StepControl control(top_);
    long tried = 0;
    for (std::size_t segment = 0; segment < breakpoints.size(); ++segment) {
      long long end = segment + 1 < breakpoints.size() ? breakpoints[segment + 1] : -1;
      control.reset();
      tracker_.corner();
      std::vector<std::pair<double, Vector>> history = {{double(tick) * base_, state}};
      long euler_left = euler_steps;

      while (end < 0 || tick < end) {
        if (tried >= options_.max_steps)
          throw std::runtime_error(net_label(net_.name) + ": the transient has not settled after " +
                                   std::to_string(tried) + " steps, the last of " +
                                   number(base_ * double(1LL << control.level())) + " s");
        bool euler = euler_left > 0;
        if (end >= 0)
          control.limit(level_within(end - tick));
        long long ticks = euler ? 1 : 1LL << control.level();
        Vector next = advance(state, double(tick), double(ticks), euler);
        ++tried;

        double time = double(tick + ticks) * base_;
        if (!euler && history.size() == 3) {
          std::array<double, 4> times = {history[0].first, history[1].first, history[2].first, time};
          double error = 0;
          for (long k = 0; k < next.size(); ++k)
            error = std::max(error, trapezoidal_error(times, {history[0].second[k], history[1].second[k],
                                                              history[2].second[k], next[k]}));
          if (!control.judge(error, options_.truncation_tolerance)) {
            ++out.retaken;
            continue;
          }
        }

        if (euler)
          --euler_left;
        out.taken.push_back({tick, ticks, euler});
        ++out.steps;
        state = next;
        tick += ticks;
        history.emplace_back(time, state);
        if (history.size() > 3)
          history.erase(history.begin());
        Vector all = shares(state, double(tick));
        tracker_.record(time, all);
        if (end < 0 && settled(all))
          break;
      }
    }

    out.stop = double(tick) * base_;
    out.crossings = tracker_.times;
    out.factorisations = computed_;
    return out;
  }

  // every step of an earlier run as two halves by the same rule
  Run replay(const std::vector<Step> &taken) {
    Run out;
    Vector state = Vector::Zero(system_.drive.size());
    tracker_.record(0, shares(state, 0));
    double tick = 0;
    for (const Step &step : taken) {
      if (step.begin == 0 || step.begin == ramp_ticks_)
        tracker_.corner();
      for (int half = 0; half < 2; ++half) {
        double begin = double(step.begin) + half * double(step.ticks) / 2;
        state = advance(state, begin, double(step.ticks) / 2, step.euler);
        tick = begin + double(step.ticks) / 2;
        tracker_.record(tick * base_, shares(state, tick));
        ++out.steps;
      }
    }
    out.stop = tick * base_;
    out.crossings = tracker_.times;
    out.factorisations = computed_;
    return out;
  }

 private:
  const RcNetwork &net_;
  const System &system_;
  const TransientOptions &options_;
  long long ramp_ticks_;
  double base_;
  int top_;
  Factors &factors_;
  long computed_ = 0;
  Tracker tracker_;

  double source(double tick) const { return ramp_ticks_ > 0 ? std::min(tick / double(ramp_ticks_), 1.0) : 1.0; }

  Vector shares(const Vector &state, double tick) const {
    Vector all(net_.nodes.size());
    for (std::size_t k = 0; k < net_.nodes.size(); ++k)
      all[k] = system_.unknown[k] >= 0 ? state[system_.unknown[k]] : source(tick);
    return all;
  }

  bool settled(const Vector &all) const {
    return tracker_.missing == 0 && ((all.array() - 1).abs() <= options_.settle).all();
  }

  Vector advance(const Vector &state, double begin, double ticks, bool euler) {
    double step = ticks * base_;
    Vector charge = system_.capacitance.cwiseProduct(state);
    if (euler) {
      double coefficient = 1 / step;
      return factor(coefficient).solve(coefficient * charge + system_.drive * source(begin + ticks));
    }
    double coefficient = 2 / step;
    return factor(coefficient)
        .solve(coefficient * charge - system_.conductance * state +
               system_.drive * (source(begin) + source(begin + ticks)));
  }

  // LDLT of G + coefficient·C, once per coefficient for both runs. With the
  // driver forced the matrix is symmetric positive definite, and behind a
  // Thevenin resistance too.
  const Factor &factor(double coefficient) {
    auto found = factors_.find(coefficient);
    if (found != factors_.end())
      return *found->second;

    Matrix matrix = system_.conductance;
    for (long k = 0; k < matrix.rows(); ++k)
      matrix.coeffRef(k, k) += coefficient * system_.capacitance[k];
    matrix.makeCompressed();
    auto ldlt = std::make_unique<Factor>();
    ldlt->compute(matrix);
    ++computed_;
    if (ldlt->info() != Eigen::Success)
      throw std::runtime_error(net_label(net_.name) + ": the sparse LDLT factorisation failed");
    return *factors_.emplace(coefficient, std::move(ldlt)).first->second;
  }
};

double largest_delay(const std::vector<double> &times, double source) {
  double largest = -infinite;
  for (double time : times)
    largest = std::max(largest, time - source);
  return largest;
}

// Largest delay at every threshold over the sinks, or every node when there are none.
std::vector<double> largest_delays(const RcNetwork &net, const Source &source, const std::vector<double> &thresholds,
                                   const std::vector<std::vector<double>> &crossings) {
  std::vector<double> largest;
  for (std::size_t j = 0; j < thresholds.size(); ++j) {
    std::vector<double> times;
    for (std::size_t sink : net.sinks)
      times.push_back(crossings[sink][j]);
    if (times.empty())
      for (const std::vector<double> &node : crossings)
        times.push_back(node[j]);
    largest.push_back(largest_delay(times, thresholds[j] * edge_ramp(source)));
  }
  return largest;
}

// Largest share by which the two runs differ; throws above tolerance. Each node
// is judged against the larger of the net's largest delay and its own, so that
// a branch that ends at no sink is held to its own delay and not to a stub's.
double compare_runs(const RcNetwork &net, const Source &source, const TransientOptions &options, const Run &full,
                    const Run &half) {
  std::vector<double> largest = largest_delays(net, source, options.thresholds, half.crossings);
  double worst = 0;
  for (std::size_t k = 0; k < net.nodes.size(); ++k)
    for (std::size_t j = 0; j < options.thresholds.size(); ++j) {
      double own = half.crossings[k][j] - options.thresholds[j] * edge_ramp(source);
      double share = std::fabs(full.crossings[k][j] - half.crossings[k][j]) / std::max(largest[j], own);
      if (!(share <= options.half_step_tolerance))
        throw std::runtime_error(net_label(net.name) + ": the " + number(100 * options.thresholds[j]) +
                                 "% crossing of node " + net.nodes[k] + " moves by " + number(100 * share) +
                                 "% of the largest delay at half the step");
      worst = std::max(worst, share);
    }
  return worst;
}

// Largest Elmore delay to a sink, or to any node without sinks, with the
// source resistance driving the whole net.
double largest_elmore(const RcNetwork &net, double source_ohms) {
  NetMoments moments = net_moments(net);
  double largest = 0;
  for (std::size_t sink : net.sinks)
    largest = std::max(largest, moments.elmore[sink]);
  if (net.sinks.empty())
    largest = *std::max_element(moments.elmore.begin(), moments.elmore.end());
  return largest + source_ohms * moments.y1;
}

}  // namespace

double time_scale(const RcNetwork &net, double source_ohms) {
  std::vector<double> ohms = checked_paths(net);
  if (!std::isfinite(source_ohms) || source_ohms < 0)
    refuse(net, "source resistance " + number(source_ohms) + " ohms");
  double farthest = *std::max_element(ohms.begin(), ohms.end());
  return (farthest + source_ohms) * total_capacitance(net);
}

double run_length(const RcNetwork &net, const Source &source, double settle) {
  check_source(net, source);
  if (!(settle > 0 && settle < 1))
    refuse(net, "settle share " + number(settle) + " is not inside the swing");
  double scale = time_scale(net, edge_ohms(source));
  if (!(scale > 0))
    refuse(net, "no resistance between the source and the sinks");
  return edge_ramp(source) + std::log(1 / settle) * scale;
}

double source_crossing(const Source &source, double fraction) {
  return source.start + fraction * edge_ramp(source);
}

double trapezoidal_error(const std::array<double, 4> &times, const std::array<double, 4> &values) {
  double step = times[3] - times[2];
  double third = third_difference<double>(times, values[0], values[1], values[2], values[3]);
  return step * step * step / 2 * std::fabs(third);
}

void StepControl::limit(int level) { level_ = std::min(level_, level); }

bool StepControl::judge(double error, double tolerance) {
  if (error > tolerance && level_ > 0) {
    --level_;
    quiet_ = 0;
    return false;
  }
  quiet_ = error < tolerance / 4 ? quiet_ + 1 : 0;
  if (quiet_ == 3) {
    level_ = std::min(level_ + 1, top_);
    quiet_ = 0;
  }
  return true;
}

TransientResult simulate(const RcNetwork &net, const Source &source, const TransientOptions &options) {
  check_options(net, options);
  double length = run_length(net, source, options.settle);

  // Base step: a millionth of the run, and at most 10^-4 of the largest Elmore
  // delay to a sink, because the run length can be a thousand times a sink's
  // delay when a heavy load sits beside it. It is shortened so that the ramp
  // ends on a whole number of base steps, and the top level reaches the run.
  double base = std::min(length * base_share, elmore_share * largest_elmore(net, edge_ohms(source)));
  long long ramp_ticks = 0;
  if (edge_ramp(source) > 0) {
    ramp_ticks = std::max(1LL, static_cast<long long>(std::ceil(edge_ramp(source) / base * (1 - 1e-12))));
    base = edge_ramp(source) / double(ramp_ticks);
  }
  int top = 1;
  while (top < deepest_level && base * std::ldexp(1.0, top) < length)
    ++top;

  System system = build_system(net, source);
  Factors factors;
  Run full = Integration(net, system, options, ramp_ticks, base, top, factors).run();
  TransientResult result;
  if (options.check_half_step) {
    Run half = Integration(net, system, options, ramp_ticks, base, top, factors).replay(full.taken);
    result.half_step_error = compare_runs(net, source, options, full, half);
    result.replay_factorisations = half.factorisations;
  }

  // absolute times
  result.base_step = base;
  result.top_level = top;
  result.steps = full.steps;
  result.retaken = full.retaken;
  result.factorisations = full.factorisations;
  result.stop = source.start + full.stop;
  result.crossings = full.crossings;
  for (std::vector<double> &node : result.crossings)
    for (double &time : node)
      time += source.start;
  return result;
}

double crossing_error_share(const std::string &net, const std::vector<double> &solver,
                            const std::vector<double> &ngspice, double source) {
  auto fail = [&](const std::string &what) { throw std::runtime_error(net_label(net) + ": " + what); };
  if (solver.empty() || solver.size() != ngspice.size())
    fail("needs a solver and an ngspice crossing for every sink, got " + std::to_string(solver.size()) + " and " +
         std::to_string(ngspice.size()));
  if (!std::isfinite(source))
    fail("the source crossing is not finite");
  for (std::size_t k = 0; k < solver.size(); ++k)
    if (!std::isfinite(solver[k]) || !std::isfinite(ngspice[k]))
      fail("sink " + std::to_string(k) + " has a non-finite crossing");

  double largest = largest_delay(ngspice, source);
  if (!(largest > 0))
    fail("the largest delay is " + number(largest) + " s");
  double worst = 0;
  for (std::size_t k = 0; k < solver.size(); ++k)
    worst = std::max(worst, std::fabs(solver[k] - ngspice[k]) / largest);
  return worst;
}

}  // namespace pecan

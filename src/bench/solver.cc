#include "bench/solver.h"

#include <algorithm>
#include <atomic>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <sstream>
#include <stdexcept>
#include <thread>
#include <time.h>

#include "bench/nets.h"
#include "cell/netlist.h"
#include "characterise/decks.h"
#include "rc/spef.h"
#include "spice/cache.h"
#include "spice/kit.h"
#include "spice/measure.h"
#include "spice/runner.h"
#include "spice/template.h"

namespace pecan {

namespace fs = std::filesystem;

namespace {

constexpr double source_start = 10e-12;
constexpr double thevenin_ohms = 1e3;

std::string number(double value) { return deck_number(value); }

}  // namespace

std::vector<BenchSource> bench_sources(const std::vector<double> &transitions, double lower, double upper,
                                       double derate) {
  if (transitions.size() != 7)
    throw std::runtime_error("solver bench: the template's transition axis has " +
                             std::to_string(transitions.size()) + " points, 7 expected");
  if (!(upper > lower))
    throw std::runtime_error("solver bench: slew thresholds leave no window");
  auto ramp = [&](double transition) { return transition * derate / (upper - lower); };
  std::vector<BenchSource> sources;
  for (std::size_t k : {1, 4, 6}) {
    Source source;
    source.kind = Source::Kind::ramp;
    source.v0 = 0;
    source.v1 = 1;
    source.start = source_start;
    source.ramp = ramp(transitions[k]);
    char label[64];
    std::snprintf(label, sizeof label, "ramp %.1f ps", transitions[k] * 1e12);
    sources.push_back({label, source});
  }
  Source thevenin;
  thevenin.kind = Source::Kind::thevenin;
  thevenin.v0 = 0;
  thevenin.v1 = 1;
  thevenin.start = source_start;
  thevenin.ramp = ramp(transitions[2]);
  thevenin.ohms = thevenin_ohms;
  char label[64];
  std::snprintf(label, sizeof label, "%.1f ps behind %.0f ohm", transitions[2] * 1e12, thevenin_ohms);
  sources.push_back({label, thevenin});
  return sources;
}

std::string bench_deck(const std::string &net, const std::string &twin_path, std::size_t sinks,
                       const Source &source, const std::vector<double> &thresholds, double stop, double step) {
  std::ostringstream deck;
  deck << "PECAN solver bench " << net << "\n";
  deck << ".include " << twin_path << "\n";
  deck << "vsrc src 0 pwl(0 " << number(source.v0) << " " << number(source.start) << " " << number(source.v0)
       << " " << number(source.start + source.ramp) << " " << number(source.v1) << ")\n";
  std::string driver = "src";
  if (source.kind == Source::Kind::thevenin) {
    deck << "rsrc src drv " << number(source.ohms) << "\n";
    driver = "drv";
  }
  deck << "xnet " << driver;
  for (std::size_t k = 1; k <= sinks; ++k)
    deck << " r" << k;
  deck << " " << net << "\n";
  // tolerances far below the bench's 1%, so that ngspice is the reference
  deck << ".option reltol=1e-7 abstol=1e-16 vntol=1e-10 chgtol=1e-22 trtol=1\n";
  deck << ".control\nset noaskquit\n";
  deck << "tran " << number(step) << " " << number(stop) << " 0 " << number(step) << "\n";
  bool rising = source.v1 > source.v0;
  for (std::size_t k = 1; k <= sinks; ++k)
    for (std::size_t j = 0; j < thresholds.size(); ++j) {
      double level = source.v0 + thresholds[j] * (source.v1 - source.v0);
      // the delay from the source's own crossing, because echo prints six
      // digits and an absolute time would lose a short wire's delay in them
      std::string edge = rising ? " rise=1" : " fall=1";
      deck << "let delay = -1\n";
      deck << "meas tran delay trig v(src) val=" << number(level) << edge << " targ v(r" << k
           << ") val=" << number(level) << edge << "\n";
      deck << "echo \"SB " << k << " " << j << " $&delay\"\n";
    }
  deck << "quit\n.endc\n.end\n";
  return deck.str();
}

std::vector<std::vector<double>> read_bench(const std::string &output, const std::string &where, std::size_t sinks,
                                            std::size_t thresholds) {
  std::vector<std::vector<double>> crossings(sinks, std::vector<double>(thresholds, -1));
  std::vector<std::vector<bool>> seen(sinks, std::vector<bool>(thresholds, false));
  for (const Tagged &line : tagged_lines(output, "SB")) {
    double sink = 0, threshold = 0, time = 0;
    if (line.fields.size() != 3 || !parse_field(line.fields[0], sink) || !parse_field(line.fields[1], threshold) ||
        !parse_field(line.fields[2], time) || sink < 1 || sink > static_cast<double>(sinks) || threshold < 0 ||
        threshold >= static_cast<double>(thresholds))
      throw std::runtime_error(where + ": unparsed ngspice line " + std::to_string(line.line));
    auto k = static_cast<std::size_t>(sink) - 1, j = static_cast<std::size_t>(threshold);
    if (!(time > 0))
      throw std::runtime_error(where + ": sink " + std::to_string(k + 1) + " has no delay at threshold " +
                               std::to_string(j + 1) + " in ngspice");
    crossings[k][j] = time;
    seen[k][j] = true;
  }
  for (std::size_t k = 0; k < sinks; ++k)
    for (std::size_t j = 0; j < thresholds; ++j)
      if (!seen[k][j])
        throw std::runtime_error(where + ": ngspice printed no crossing of sink " + std::to_string(k + 1) +
                                 " at threshold " + std::to_string(j + 1));
  return crossings;
}

TwinTotals twin_totals(const std::string &twin_path) {
  std::istringstream in(read_text_file(twin_path));
  std::string line;
  double ohms = 0, farads = 0;
  while (std::getline(in, line)) {
    std::istringstream words(line);
    std::string name, a, b, value;
    if (!(words >> name >> a >> b >> value) || name.empty())
      continue;
    char kind = static_cast<char>(std::tolower(static_cast<unsigned char>(name[0])));
    if (kind == 'r')
      ohms += spice_number(value);
    else if (kind == 'c')
      farads += spice_number(value);
  }
  if (!(ohms > 0) || !(farads > 0))
    throw std::runtime_error("solver bench: " + twin_path + " has no resistors or no capacitors");
  return {ohms, farads};
}

double thread_cpu_seconds() {
  timespec now{};
  if (clock_gettime(CLOCK_THREAD_CPUTIME_ID, &now) != 0)
    throw std::runtime_error("solver bench: the thread's processor clock cannot be read");
  return double(now.tv_sec) + double(now.tv_nsec) * 1e-9;
}

std::size_t twin_port(const std::string &sink_node) {
  std::size_t colon = sink_node.find(':');
  std::string instance = sink_node.substr(0, colon);
  if (instance.size() < 4 || instance.compare(0, 3, "rcv") != 0 ||
      instance.find_first_not_of("0123456789", 3) != std::string::npos)
    throw std::runtime_error("solver bench: sink " + sink_node + " is not a receiver rcvN of the test nets");
  return static_cast<std::size_t>(std::stoul(instance.substr(3)));
}

std::vector<BenchRow> run_solver_bench(const BenchOptions &options) {
  SpiceEnv env = kit_spice_env(options.pdk_root);
  KitHeader header = read_kit_header(kit_corner(options.pdk_root, "tt").kit_library);
  std::vector<BenchSource> sources =
      bench_sources(header.index_1, header.slew_lower_rise, header.slew_upper_rise, header.slew_derate);
  TransientOptions transient;
  const std::vector<double> &thresholds = transient.thresholds;

  // nets and their sinks in twin port order
  struct Case {
    std::string net;
    RcNetwork network;
    std::vector<std::size_t> sinks;   // network node of twin port k + 1
  };
  std::vector<Case> cases;
  for (const std::string &name : bench_nets()) {
    std::vector<RcNetwork> networks = read_spef(options.nets_dir + "/" + name + ".spef");
    if (networks.size() != 1)
      throw std::runtime_error("solver bench: " + name + ".spef holds " + std::to_string(networks.size()) +
                               " nets, one expected");
    Case item{name, networks[0], std::vector<std::size_t>(networks[0].sinks.size(), 0)};
    for (std::size_t sink : item.network.sinks) {
      std::size_t port = twin_port(item.network.nodes.at(sink));
      if (port < 1 || port > item.sinks.size())
        throw std::runtime_error("solver bench: " + name + " has no twin port " + std::to_string(port));
      item.sinks[port - 1] = sink;
    }
    cases.push_back(item);
  }

  // ngspice, one deck per net and source, without the cache so that its time is measured
  std::vector<Job> jobs;
  for (const Case &item : cases)
    for (const BenchSource &source : sources) {
      std::string twin = fs::absolute(options.nets_dir + "/" + item.net + ".sp").string();
      TwinTotals totals = twin_totals(twin);
      double scale = (totals.ohms + source.source.ohms) * totals.farads;
      double stop = source.source.start + source.source.ramp + 12 * scale;
      // ngspice's own error control refines the step at the ramp's corners
      double step = source.source.ramp / 1000;
      Job job;
      job.name = item.net + " " + source.label;
      job.deck_text = bench_deck(item.net, twin, item.sinks.size(), source.source, thresholds, stop, step);
      job.points = 1;
      jobs.push_back(job);
    }
  // its own folder, so that benches run at once into one folder do not meet
  std::string folder = options.work_dir + "/solver";
  fs::remove_all(folder + "/cache");
  Cache cache(folder + "/cache");
  std::vector<RunResult> runs = run_jobs(jobs, options.jobs, folder + "/runs", cache, env);

  // the solver on the same pairs, spread over the workers
  std::vector<TransientResult> results(jobs.size());
  std::vector<double> seconds(jobs.size(), 0), wall_seconds(jobs.size(), 0);
  std::atomic<std::size_t> next{0};
  std::vector<std::string> errors(jobs.size());
  auto work = [&] {
    for (std::size_t k = next++; k < jobs.size(); k = next++) {
      const Case &item = cases[k / sources.size()];
      const Source &source = sources[k % sources.size()].source;
      try {
        auto begin = std::chrono::steady_clock::now();
        double cpu_begin = thread_cpu_seconds();
        results[k] = simulate(item.network, source, transient);
        seconds[k] = thread_cpu_seconds() - cpu_begin;
        wall_seconds[k] = std::chrono::duration<double>(std::chrono::steady_clock::now() - begin).count();
      } catch (const std::exception &error) {
        errors[k] = error.what();
      }
    }
  };
  std::vector<std::thread> workers;
  for (int w = 0; w < std::max(1, options.jobs); ++w)
    workers.emplace_back(work);
  for (std::thread &worker : workers)
    worker.join();
  for (std::size_t k = 0; k < jobs.size(); ++k)
    if (!errors[k].empty())
      throw std::runtime_error(jobs[k].name + ": " + errors[k]);

  // solver against ngspice
  std::vector<BenchRow> rows;
  std::size_t n = 0;
  for (const Case &item : cases)
    for (const BenchSource &source : sources) {
      const RunResult &run = runs.at(n);
      const TransientResult &result = results.at(n);
      const std::string &where = jobs.at(n).name;
      double solver_seconds = seconds.at(n), solver_wall_seconds = wall_seconds.at(n);
      ++n;
      if (run.exit_code != 0)
        throw std::runtime_error(where + ": ngspice failed (exit " + std::to_string(run.exit_code) + ")");
      std::vector<std::vector<double>> reference = read_bench(run.output, where, item.sinks.size(), thresholds.size());

      BenchRow row{item.net, source.label, {}, solver_seconds, solver_wall_seconds, run.cpu_seconds, result.steps,
                   result.retaken, result.factorisations + result.replay_factorisations};
      for (std::size_t j = 0; j < thresholds.size(); ++j) {
        std::vector<double> solver, ngspice;
        double source_time = source_crossing(source.source, thresholds[j]);
        for (std::size_t k = 0; k < item.sinks.size(); ++k) {
          solver.push_back(result.crossings.at(item.sinks[k]).at(j));
          ngspice.push_back(source_time + reference[k][j]);
        }
        row.error_share.push_back(crossing_error_share(item.net, solver, ngspice, source_time));
      }
      rows.push_back(row);
    }
  return rows;
}

double median_speedup(const std::vector<BenchRow> &rows) {
  if (rows.empty())
    throw std::runtime_error("solver bench: no runs to take a median speed over");
  std::vector<double> ratios;
  for (const BenchRow &row : rows) {
    if (!(row.solver_seconds > 0) || !(row.ngspice_seconds > 0))
      throw std::runtime_error("solver bench: " + row.net + " " + row.source + " has a time that is not positive");
    ratios.push_back(row.ngspice_seconds / row.solver_seconds);
  }
  std::sort(ratios.begin(), ratios.end());
  std::size_t middle = ratios.size() / 2;
  return ratios.size() % 2 ? ratios[middle] : (ratios[middle - 1] + ratios[middle]) / 2;
}

std::string solver_bench_report(const std::vector<BenchRow> &rows, const std::string &command) {
  std::ostringstream out;
  out << "# Transient solver against ngspice\n\n";
  out << "Generated by `" << command << "`; do not edit.\n\n";
  out << "Every test net is driven by three ramps of the template's input transitions and by one of them behind a "
         "Thevenin resistance. PECAN's solver reads the net's SPEF, and ngspice simulates the generator's SPICE "
         "twin of the same net at tight tolerances. The error at each threshold is the largest difference in "
         "crossing time over the sinks, divided by the net's largest delay from the source's crossing to a sink's "
         "at that threshold. The solver's step is set by its local truncation error. Steps are those the first "
         "run kept (retaken ones in parentheses), and factorisations count both runs, the second replaying the "
         "first at half of every step. The solver's time is the processor time of its thread over both of its "
         "runs, and ngspice's the user and system time of its process, start-up included, on the same net and "
         "source in the same run; speed is ngspice's time divided by the solver's. The solver's wall time is "
         "given beside it: it also counts the time the thread waited for a core while other runs shared them, "
         "and gates nothing.\n\n";
  out << "| net | source | error at 20% | error at 50% | error at 80% | steps | factorisations | solver (ms) | "
         "solver wall (ms) | ngspice (ms) | speed |\n";
  out << "|---|---|---|---|---|---|---|---|---|---|---|\n";
  char line[320];
  double worst = 0, slowest = 0;
  bool first = true;
  for (const BenchRow &row : rows) {
    double speed = row.ngspice_seconds / row.solver_seconds;
    std::snprintf(line, sizeof line, "| %s | %s | %.4f%% | %.4f%% | %.4f%% | %ld (%ld) | %ld | %.2f | %.2f | %.1f | %.1f |\n",
                  row.net.c_str(), row.source.c_str(), row.error_share.at(0) * 100, row.error_share.at(1) * 100,
                  row.error_share.at(2) * 100, row.steps, row.retaken, row.factorisations, row.solver_seconds * 1e3,
                  row.solver_wall_seconds * 1e3, row.ngspice_seconds * 1e3, speed);
    out << line;
    for (double error : row.error_share)
      worst = std::max(worst, error);
    slowest = first ? speed : std::min(slowest, speed);
    first = false;
  }
  std::snprintf(line, sizeof line,
                "\nThe worst error is %.4f%% of the net's largest delay, against a bound of 1%%. The solver is a "
                "median of %.1f times as fast as ngspice, against a floor of 10, and %.1f times at the slowest.\n",
                worst * 100, median_speedup(rows), slowest);
  out << line;
  return out.str();
}

}  // namespace pecan

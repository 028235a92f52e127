#include "bench/path_bench.h"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <functional>
#include <sstream>
#include <stdexcept>

#include "bench/opensta.h"
#include "bench/stage_bench.h"
#include "cell/netlist.h"
#include "characterise/decks.h"
#include "rc/spef.h"
#include "spice/cache.h"
#include "spice/inputs.h"
#include "spice/kit.h"
#include "spice/measure.h"
#include "spice/template.h"

namespace pecan {

namespace fs = std::filesystem;

namespace {

constexpr std::size_t path_transitions[] = {0, 3, 6};   // the template's first, middle and last
constexpr std::size_t middle_transition = 3;
constexpr double path_step = 1e-12;
// The stop time assumes no cell of the path weaker than this (sg13g2_nand3_1
// is 5.7 kOhm). A run cut short fails its measure and so the bench.
constexpr double weakest_driver_ohms = 10e3;
constexpr double sdf_rounding_per_value = 0.0005e-12;   // three decimals in ps

std::string edge_name(bool rise) { return rise ? "rise" : "fall"; }

std::string number(double value) { return deck_number(value); }

std::string slash(const std::string &node) {
  std::string pin = node;
  std::replace(pin.begin(), pin.end(), ':', '/');
  return pin;
}

struct PathDesign {
  std::vector<VerilogInstance> verilog;
  std::string verilog_path, spef_path, twin_path;
  std::vector<RcNetwork> nets;
};

PathDesign read_design(const std::string &dir) {
  PathDesign design;
  design.verilog_path = fs::absolute(dir + "/path.v").string();
  design.spef_path = fs::absolute(dir + "/path.spef").string();
  design.twin_path = fs::absolute(dir + "/path.sp").string();
  design.verilog = read_verilog(design.verilog_path);
  design.nets = read_spef(design.spef_path);
  return design;
}

// the cells and net subcircuits of the deck
std::string stage_lines(const PathDesign &design, const std::string &netlist) {
  std::map<std::string, std::string> driven, received;   // net to the node at its driver and at its sink
  std::ostringstream lines;
  for (std::size_t k = 0; k < design.nets.size(); ++k) {
    const RcNetwork &net = design.nets[k];
    std::string drive = "d" + std::to_string(k + 1), sink = "s" + std::to_string(k + 1);
    driven[net.name] = drive;
    received[net.name] = sink;
    lines << "x" << net.name << " " << drive << " " << sink << " path_" << net.name << "\n";
  }
  for (const VerilogInstance &instance : design.verilog) {
    std::vector<std::string> ports = read_subckt(netlist, instance.cell).ports;
    lines << "x" << instance.name;
    for (const std::string &port : ports) {
      auto pin = instance.pins.find(port);
      std::string node;
      if (port == "VDD" || port == "VSS")
        node = port;
      else if (pin == instance.pins.end())
        throw std::runtime_error(design.verilog_path + ": " + instance.name + " leaves port " + port + " open");
      else if (pin->second == "1'b1" || pin->second == "1'b0")
        node = pin->second == "1'b1" ? "VDD" : "VSS";
      else if (pin->second == "in" || pin->second == "out")
        node = pin->second;
      else if (driven.count(pin->second)) {
        bool drives = false;
        for (const RcNetwork &net : design.nets)
          drives = drives || (net.name == pin->second && net.nodes[net.driver] == instance.name + ":" + port);
        node = drives ? driven[pin->second] : received[pin->second];
      } else
        throw std::runtime_error(design.verilog_path + ": " + instance.name + "." + port + " is on " + pin->second +
                                 ", which the SPEF does not hold");
      lines << " " << node;
    }
    lines << " " << instance.cell << "\n";
  }
  std::string text = lines.str();
  return text.substr(0, text.size() - 1);
}

std::string deck_with_header(const std::string &version, const std::string &deck_dir, const SpiceEnv &env,
                             const std::function<std::string(const std::string &)> &fill) {
  return fill(deck_header(version, deck_inputs(fill(""), deck_dir, env)));
}

}  // namespace

void check_first_stage(const PathSinkRow &first, const std::string &where) {
  if (!(first.ramp_receiver > 0) || !(std::fabs(first.ngspice - first.ramp_receiver) <= 0.01 * first.ramp_receiver)) {
    char text[200];
    std::snprintf(text, sizeof text, ": the first stage takes %.3f ps in the path and %.3f ps alone under the same ramp",
                  first.ngspice * 1e12, first.ramp_receiver * 1e12);
    throw std::runtime_error(where + text);
  }
}

bool stage_misses(const std::vector<PathSinkRow> &sinks, std::size_t k) {
  double ngspice = stage_delay(sinks, k, &PathSinkRow::ngspice);
  double pecan = stage_delay(sinks, k, &PathSinkRow::pecan);
  return std::fabs(pecan - ngspice) > std::max(0.05 * ngspice, 2e-12);
}

ErrorShares error_shares(const std::vector<PathSinkRow> &sinks, std::size_t k) {
  const PathSinkRow &row = sinks.at(k);
  if (!(row.ramp_receiver > 0) || !(row.ramp_capacitor > 0))
    throw std::runtime_error("path bench: the stage to " + row.sink + " was not replayed under a ramp");
  ErrorShares shares;
  shares.waveform = row.ramp_receiver - stage_delay(sinks, k, &PathSinkRow::ngspice);
  shares.receiver = row.ramp_capacitor - row.ramp_receiver;
  shares.model = stage_delay(sinks, k, &PathSinkRow::pecan) - row.ramp_capacitor;
  return shares;
}

double path_error_share(double model, double ngspice) {
  if (!std::isfinite(model) || !std::isfinite(ngspice) || !(ngspice > 0))
    throw std::runtime_error("path error: delays of " + number(model) + " and " + number(ngspice) +
                             " s cannot be compared");
  return std::fabs(model - ngspice) / (0.1 * ngspice);
}

double stage_delay(const std::vector<PathSinkRow> &sinks, std::size_t k, double PathSinkRow::*timer) {
  return sinks.at(k).*timer - (k == 0 ? 0.0 : sinks.at(k - 1).*timer);
}

double worst_path_error(const std::vector<PathRun> &runs, double PathSinkRow::*timer) {
  if (runs.empty())
    throw std::runtime_error("path bench: no runs");
  double worst = 0;
  for (const PathRun &run : runs)
    worst = std::max(worst, path_error_share(run.sinks.back().*timer, run.sinks.back().ngspice));
  return worst;
}

std::vector<double> read_path(const RunResult &run, const std::string &where, std::size_t sinks) {
  if (run.exit_code != 0)
    throw std::runtime_error(where + ": ngspice failed (exit " + std::to_string(run.exit_code) + ")");
  std::vector<double> delays(sinks, 0);
  std::vector<bool> seen(sinks, false);
  for (const Tagged &line : tagged_lines(run.output, "PA")) {
    double index = 0, delay = 0;
    std::string at = " (line " + std::to_string(line.line) + ")";
    bool read = line.fields.size() == 2 && parse_field(line.fields[0], index) &&
                line.fields[1].compare(0, 6, "delay=") == 0 && parse_field(line.fields[1].substr(6), delay);
    if (!read || index < 1 || index > double(sinks) || index != std::floor(index))
      throw std::runtime_error(where + ": unreadable PA line" + at);
    auto k = static_cast<std::size_t>(index) - 1;
    if (seen[k])
      throw std::runtime_error(where + ": sink " + std::to_string(k + 1) + " printed twice" + at);
    if (!std::isfinite(delay) || !(delay > 0))
      throw std::runtime_error(where + ": sink " + std::to_string(k + 1) + " has no delay" + at);
    seen[k] = true;
    delays[k] = delay;
  }
  for (std::size_t k = 0; k < sinks; ++k)
    if (!seen[k])
      throw std::runtime_error(where + ": ngspice printed nothing for sink " + std::to_string(k + 1));
  return delays;
}

OpenStaPath opensta_path(const std::string &library, const std::string &path_dir,
                                 const std::vector<std::string> &sinks, const std::string &calculator,
                                 const std::string &sdf, double transition, bool input_rise,
                                 const std::string &work_dir) {
  std::string context = "OpenSTA on the path, " + (sdf.empty() ? calculator : "from " + sdf) + ", input " +
                        edge_name(input_rise);
  fs::create_directories(work_dir);
  std::string stem = (sdf.empty() ? calculator : std::string("sdf")) + "." + edge_name(input_rise);
  std::string prelude = fs::absolute(fs::path(work_dir) / (stem + ".tcl")).string();
  std::string log = fs::absolute(fs::path(work_dir) / (stem + ".log")).string();
  std::ostringstream text;
  char value[64];
  text << "set path_liberty " << braced(fs::absolute(library).string(), "the Liberty") << "\n";
  text << "set path_verilog " << braced(fs::absolute(path_dir + "/path.v").string(), "the Verilog") << "\n";
  text << "set path_spef " << braced(fs::absolute(path_dir + "/path.spef").string(), "the SPEF") << "\n";
  text << "set path_sdf " << (sdf.empty() ? "{}" : braced(fs::absolute(sdf).string(), "the SDF")) << "\n";
  text << "set path_module path\n";
  text << "set path_calculator " << (calculator.empty() ? std::string("{}") : braced(calculator, "the calculator")) << "\n";
  std::snprintf(value, sizeof value, "%.10g", transition);
  text << "set path_input_transition " << value << "\n";
  text << "set path_input_edge " << edge_name(input_rise) << "\n";
  std::snprintf(value, sizeof value, "%.10g", path_output_load);
  text << "set path_output_load " << value << "\n";
  text << "set path_sinks {";
  for (const std::string &sink : sinks)
    text << " " << sink;
  text << " }\n";
  text << "source " << braced(sta_script("sta/path.tcl"), "the script") << "\n";
  write_text_file(prelude, text.str());

  int status = run_sta(prelude, log, context);
  std::string output = read_text_file(log);
  if (status != 0)
    throw std::runtime_error(context + ": sta exited with status " + std::to_string(status) + "; see " + log);
  OpenStaPath result;
  result.sinks.assign(sinks.size(), OpenStaArrival{-1, true});
  bool ended = false, defaults = false;
  std::istringstream lines(output);
  std::string line;
  while (std::getline(lines, line)) {
    if (line.find("Warning") != std::string::npos || line.find("Error") != std::string::npos)
      throw std::runtime_error(context + ": sta printed: " + line);
    std::istringstream words(line);
    std::string tag, kind, pin, edge, arrival;
    if (!(words >> tag) || tag != "pecan-sta")
      continue;
    words >> kind;
    if (kind == "end") {
      ended = true;
      continue;
    }
    if (kind == "defaults") {
      std::string state;
      if (!(words >> state) || (state != "0" && state != "1"))
        throw std::runtime_error(context + ": cannot read '" + line + "'");
      result.default_arcs = state == "1";
      defaults = true;
      continue;
    }
    if (kind != "sink")
      throw std::runtime_error(context + ": unexpected line '" + line + "'");
    double seconds = 0;
    if (!(words >> pin >> edge >> arrival) || !parse_field(arrival, seconds) || !std::isfinite(seconds) ||
        (edge != "rise" && edge != "fall"))
      throw std::runtime_error(context + ": cannot read '" + line + "'");
    auto found = std::find(sinks.begin(), sinks.end(), pin);
    if (found == sinks.end() || result.sinks[found - sinks.begin()].arrival >= 0)
      throw std::runtime_error(context + ": unexpected or repeated line '" + line + "'");
    result.sinks[found - sinks.begin()] = {seconds, edge == "rise"};
  }
  for (std::size_t k = 0; k < sinks.size(); ++k)
    if (!(result.sinks[k].arrival > 0))
      throw std::runtime_error(context + ": no arrival at " + sinks[k]);
  if (!ended || !defaults)
    throw std::runtime_error(context + ": sta printed no end or defaults line");
  return result;
}

std::vector<PathRun> run_path_bench(const PathBenchOptions &options) {
  KitCorner corner = kit_corner(options.pdk_root, options.corner);
  SpiceEnv env = kit_spice_env(options.pdk_root);
  KitHeader header = read_corner_header(corner);
  if (header.index_1.size() != 7)
    throw std::runtime_error("path bench: the template's transition axis has " +
                             std::to_string(header.index_1.size()) + " points, 7 expected");
  CornerSpec spec = corner_spec(corner, header);
  std::string version = ngspice_version(env);
  std::string netlist = kit_cell_netlist(options.pdk_root);
  std::string template_text = read_text_file(options.template_dir + "/path.cir");
  std::string work = options.work_dir + "/path";
  std::string deck_dir = fs::absolute(work + "/runs/w0").string();
  TimingLibrary library = read_timing_library(options.library);
  PathDesign design = read_design(options.path_dir);
  std::string stages = stage_lines(design, netlist);

  // four time constants of every stage behind the weakest driver, without the model under test
  double settle = 0;
  for (const RcNetwork &net : design.nets) {
    double ohms = 0, farads = 0;
    for (const Resistor &resistor : net.resistors)
      ohms += resistor.ohms;
    for (const GroundCapacitor &capacitor : net.capacitors)
      farads += capacitor.farads;
    for (std::size_t sink : net.sinks) {
      std::string node = net.nodes[sink];
      std::string instance = node.substr(0, node.find(':')), pin = node.substr(node.find(':') + 1);
      for (const VerilogInstance &cell : design.verilog)
        if (cell.name == instance)
          farads += library.pin(cell.cell, pin).rise_capacitance;
    }
    settle += 4 * (weakest_driver_ohms + ohms) * farads;
  }
  std::vector<PathRun> runs;
  std::vector<PathTiming> timings;
  std::vector<Job> jobs;
  for (std::size_t index : path_transitions)
    for (bool rise : {true, false}) {
      PathRun run;
      run.transition = header.index_1[index];
      run.input_rise = rise;
      auto begin = std::chrono::steady_clock::now();
      PathTiming timing = time_path(library, design.verilog, design.verilog_path, design.nets, design.spef_path,
                                    run.transition, rise);
      run.pecan_seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - begin).count();

      double vdd = spec.vdd;
      double ramp = full_ramp(header, run.transition, rise);
      std::ostringstream measures;
      for (std::size_t k = 0; k < timing.stages.size(); ++k) {
        bool out_rise = timing.stages[k].timing.output_rise;
        double level = (out_rise ? header.output_threshold_rise : header.output_threshold_fall) * vdd;
        std::string name = "d" + std::to_string(k + 1);
        measures << "let " << name << " = -1\n";
        measures << "meas tran " << name << " trig v(in) val="
                 << number((rise ? header.input_threshold_rise : header.input_threshold_fall) * vdd) << " "
                 << edge_name(rise) << "=1 targ v(s" << k + 1 << ") val=" << number(level) << " "
                 << edge_name(out_rise) << "=1\n";
        measures << "echo \"PA " << k + 1 << " delay=$&" << name << "\"\n";
      }
      std::string measure_text = measures.str();
      double from = rise ? 0 : vdd, to = rise ? vdd : 0;
      char label[32];
      std::snprintf(label, sizeof label, "%.1f ps", run.transition * 1e12);
      auto fill = [&](const std::string &header_text) {
        std::map<std::string, std::string> values = {
            {"design", "path"},
            {"edge", edge_name(rise)},
            {"transition", label},
            {"header", header_text},
            {"section", spec.section},
            {"netlist", netlist},
            {"twin", design.twin_path},
            {"temperature", number(spec.temperature)},
            {"vdd", number(vdd)},
            {"ramp", "0 " + number(from) + " " + number(input_delay) + " " + number(from) + " " +
                         number(input_delay + ramp) + " " + number(to)},
            {"stages", stages},
            {"load", number(path_output_load)},
            {"step", number(path_step)},
            {"stop", number(input_delay + ramp + settle)},
            {"measures", measure_text.substr(0, measure_text.size() - 1)},
        };
        return fill_template(template_text, values, "templates/path.cir");
      };
      Job job;
      job.name = "path input " + edge_name(rise) + " at " + label;
      job.deck_text = fill(deck_header(version, deck_inputs(fill(""), deck_dir, env)));
      job.points = 1;
      jobs.push_back(job);
      timings.push_back(timing);
      runs.push_back(run);
    }
  fs::remove_all(work + "/cache");
  Cache cache(work + "/cache");
  std::vector<RunResult> results = run_jobs(jobs, options.jobs, work + "/runs", cache, env);

  // ngspice and OpenSTA at every sink
  for (std::size_t r = 0; r < runs.size(); ++r) {
    PathRun &run = runs[r];
    const PathTiming &timing = timings[r];
    std::vector<double> delays = read_path(results[r], jobs[r].name, timing.stages.size());
    run.ngspice_seconds = results[r].cpu_seconds;
    std::vector<std::string> sinks;
    for (const PathStage &stage : timing.stages)
      sinks.push_back(slash(stage.sink));
    OpenStaPath sta = opensta_path(options.library, options.path_dir, sinks, "dmp_ceff_elmore", "", run.transition,
                                   run.input_rise, work + "/opensta/" + std::to_string(r));
    run.opensta_default_arcs = sta.default_arcs;
    for (std::size_t k = 0; k < sinks.size(); ++k) {
      if (sta.sinks[k].rise != timing.stages[k].timing.output_rise)
        throw std::runtime_error(jobs[r].name + ": OpenSTA times the " + edge_name(sta.sinks[k].rise) + " at " +
                                 sinks[k] + ", PECAN the " + edge_name(timing.stages[k].timing.output_rise));
      run.sinks.push_back({sinks[k], delays[k], timing.stages[k].arrival, sta.sinks[k].arrival, 0, 0});
    }
  }

  // the first stage and every stage past the bound alone under a ramp, into its
  // receiver and into its pin capacitance
  std::string stage_template = read_text_file(options.template_dir + "/stage.cir");
  std::vector<Job> replays;
  std::vector<std::pair<std::size_t, std::size_t>> replayed;
  for (std::size_t r = 0; r < runs.size(); ++r)
    for (std::size_t k = 0; k < runs[r].sinks.size(); ++k) {
      if (k != 0 && !stage_misses(runs[r].sinks, k))
        continue;
      const PathStage &stage = timings[r].stages[k];
      StageDeckSetup setup;
      setup.net.name = "path_" + stage.stage.net;
      setup.net.twin = design.twin_path;
      std::string driver = stage.stage.wire.nodes[stage.stage.wire.driver];
      setup.net.driver = {driver.substr(0, driver.find(':')), stage.stage.cell, stage.stage.output, stage.stage.input,
                          stage.stage.ties};
      const StageReceiver &receiver = stage.stage.receivers.at(0);
      NetInstance sink{receiver.node.substr(0, receiver.node.find(':')), receiver.cell, receiver.pin, "", {}};
      for (const VerilogInstance &cell : design.verilog)
        if (cell.name == sink.instance)
          for (const auto &[pin, signal] : cell.pins)
            if (signal == "1'b0" || signal == "1'b1")
              sink.ties[pin] = signal == "1'b1";
      setup.net.receivers = {sink};
      setup.netlist = netlist;
      setup.driver_ports = read_subckt(netlist, stage.stage.cell).ports;
      setup.receiver_ports = {read_subckt(netlist, receiver.cell).ports};
      setup.header = header;
      setup.corner = spec;
      setup.stop = input_delay + settle;
      setup.step = path_step;
      bool stage_rise = k == 0 ? runs[r].input_rise : timings[r].stages[k - 1].timing.output_rise;
      double transition = k == 0 ? runs[r].transition : timings[r].stages[k - 1].timing.sinks.at(0).slew;
      const LibertyPin &pin = library.pin(receiver.cell, receiver.pin);
      bool out_rise = stage.timing.output_rise;
      for (bool capacitor : {false, true}) {
        Job job;
        job.name = jobs[r].name + ", the stage to " + runs[r].sinks[k].sink + " under a ramp" +
                   (capacitor ? " into the pin capacitance" : "");
        std::vector<double> pins;
        if (capacitor)
          pins.push_back(out_rise ? pin.rise_capacitance : pin.fall_capacitance);
        job.deck_text = deck_with_header(version, deck_dir, env, [&](const std::string &text) {
          return stage_deck(stage_template, setup, transition, stage_rise, out_rise, text, pins);
        });
        job.points = 1;
        replays.push_back(job);
      }
      replayed.emplace_back(r, k);
    }
  if (!replays.empty()) {
    std::vector<RunResult> results_alone = run_jobs(replays, options.jobs, work + "/runs", cache, env);
    for (std::size_t n = 0; n < replayed.size(); ++n) {
      PathSinkRow &row = runs[replayed[n].first].sinks[replayed[n].second];
      row.ramp_receiver = read_stage(results_alone[2 * n], replays[2 * n].name, 1).at(0).delay;
      row.ramp_capacitor = read_stage(results_alone[2 * n + 1], replays[2 * n + 1].name, 1).at(0).delay;
    }
  }
  for (std::size_t r = 0; r < runs.size(); ++r)
    check_first_stage(runs[r].sinks.at(0), jobs[r].name);
  return runs;
}

std::string path_report(const std::vector<PathRun> &runs, const std::string &command) {
  std::ostringstream out;
  char text[512];
  out << "# Five-stage path\n\n";
  out << "Generated by `" << command << "`; do not edit.\n\n";
  std::snprintf(text, sizeof text,
                "The path of tests/cases/path (sg13g2_inv_1, sg13g2_nand3_1, sg13g2_buf_8, sg13g2_a21oi_2 and "
                "sg13g2_mux2_1, each on a net of its own, to an sg13g2_inv_1 receiver with %.0f fF on its output) "
                "is simulated whole in ngspice with the kit's transistor netlists and the SPICE twins of its nets, "
                "at the template's first, middle and last input transitions and both input edges. ",
                path_output_load * 1e15);
  out << text;
  out << "PECAN times it stage by stage from the written Liberty and the SPEF, each sink's slew becoming the next "
         "stage's input transition, and OpenSTA with report_checks' own paths and its dmp_ceff_elmore calculator "
         "on the same Liberty, Verilog and SPEF, with sta_cond_default_arcs_enabled off unless a path would lose "
         "its only arc (see below). Delays are arrivals from the path input's 50% crossing. The path error is the "
         "difference in the arrival at the last receiver as a share of 10% of ngspice's, so 1 is the limit; "
         "PECAN's is the accuracy gate, OpenSTA's is reported and not gating because its wire models are not "
         "ours to change. Every stage's own delay (the arrival at its sink less the one before) is set beside "
         "the stage bound of 5% or 2 ps without gating. The receivers of each stage are real input pins in "
         "ngspice and written pin capacitances in PECAN and OpenSTA, and each stage after the first is driven by "
         "a real edge rather than a ramp. "
         "PECAN's time is the wall time of its timing of the path, ngspice's the user and system time of the "
         "whole run, start-up included, in the same run.\n\n";
  out << "| input | transition (ps) | sink | ngspice (ps) | PECAN (ps) | OpenSTA (ps) | stage: ngspice (ps) | stage: "
         "PECAN (ps) | stage error | stage: OpenSTA (ps) | stage error |\n";
  out << "|---|---|---|---|---|---|---|---|---|---|---|\n";
  for (const PathRun &run : runs)
    for (std::size_t k = 0; k < run.sinks.size(); ++k) {
      const PathSinkRow &sink = run.sinks[k];
      double ngspice = stage_delay(run.sinks, k, &PathSinkRow::ngspice);
      double pecan = stage_delay(run.sinks, k, &PathSinkRow::pecan);
      double sta = stage_delay(run.sinks, k, &PathSinkRow::opensta);
      auto share = [&](double model) { return std::fabs(model - ngspice) / std::max(0.05 * ngspice, 2e-12); };
      std::snprintf(text, sizeof text, "| %s | %.1f | %s | %.2f | %.2f | %.2f | %.2f | %.2f | %.3f | %.2f | %.3f |\n",
                    edge_name(run.input_rise).c_str(), run.transition * 1e12, sink.sink.c_str(), sink.ngspice * 1e12,
                    sink.pecan * 1e12, sink.opensta * 1e12, ngspice * 1e12, pecan * 1e12, share(pecan), sta * 1e12,
                    share(sta));
      out << text;
    }
  out << "\nPath totals, and PECAN's time beside ngspice's:\n\n";
  out << "| input | transition (ps) | ngspice (ps) | PECAN (ps) | error | OpenSTA (ps) | error | PECAN (ms) | ngspice "
         "(ms) |\n|---|---|---|---|---|---|---|---|---|\n";
  for (const PathRun &run : runs) {
    const PathSinkRow &last = run.sinks.back();
    std::snprintf(text, sizeof text, "| %s | %.1f | %.2f | %.2f | %.3f | %.2f | %.3f | %.1f | %.1f |\n",
                  edge_name(run.input_rise).c_str(), run.transition * 1e12, last.ngspice * 1e12, last.pecan * 1e12,
                  path_error_share(last.pecan, last.ngspice), last.opensta * 1e12,
                  path_error_share(last.opensta, last.ngspice), run.pecan_seconds * 1e3, run.ngspice_seconds * 1e3);
    out << text;
  }
  std::snprintf(text, sizeof text,
                "\nPECAN's worst path error is %.3f of the 10%% bound, and OpenSTA's %.3f.\n",
                worst_path_error(runs, &PathSinkRow::pecan), worst_path_error(runs, &PathSinkRow::opensta));
  out << text;

  // stages past the stage bound, split into their shares
  std::ostringstream misses;
  int count = 0;
  for (const PathRun &run : runs)
    for (std::size_t k = 0; k < run.sinks.size(); ++k) {
      if (!stage_misses(run.sinks, k))
        continue;
      double ngspice = stage_delay(run.sinks, k, &PathSinkRow::ngspice);
      double pecan = stage_delay(run.sinks, k, &PathSinkRow::pecan);
      ErrorShares shares = error_shares(run.sinks, k);
      std::snprintf(text, sizeof text, "| %s | %.1f | %s | %.2f | %.2f | %+.1f%% | %+.2f | %+.2f | %+.2f |\n",
                    edge_name(run.input_rise).c_str(), run.transition * 1e12, run.sinks[k].sink.c_str(),
                    ngspice * 1e12, pecan * 1e12, (pecan - ngspice) / ngspice * 100, shares.waveform * 1e12,
                    shares.receiver * 1e12, shares.model * 1e12);
      misses << text;
      ++count;
    }
  if (count == 0) {
    out << "\nEvery stage of PECAN lies within the stage bound.\n";
  } else {
    out << "\nPECAN misses the stage bound of 5% or 2 ps on " << count
        << " stages. Each of them is run again in ngspice alone, under an ideal ramp at the input transition "
           "PECAN gave it, once into its real receiver (whose output then carries 5 fF) and once into the "
           "receiver's written pin capacitance. The waveform share is the ramp's delay into the real receiver "
           "less the stage's delay in the path, the receiver share the delay into the pin capacitance less the "
           "one into the real receiver, and the model's share PECAN's delay less the one into the pin "
           "capacitance; the three add up to PECAN's difference. Release 3's driver waveforms and CCS receivers "
           "address the first two.\n\n";
    out << "| input | transition (ps) | sink | stage: ngspice (ps) | stage: PECAN (ps) | difference | waveform share "
           "(ps) | receiver share (ps) | model share (ps) |\n|---|---|---|---|---|---|---|---|---|\n";
    out << misses.str();
  }
  double first = 0;
  for (const PathRun &run : runs)
    first = std::max(first, std::fabs(run.sinks[0].ngspice - run.sinks[0].ramp_receiver) / run.sinks[0].ramp_receiver);
  std::snprintf(text, sizeof text,
                "\nThe first stage, which sees the same ideal ramp in the path and alone, takes within %.2f%% of the "
                "same delay in both decks (the bench stops past 1%%).\n",
                first * 100);
  out << text;
  bool defaults = false;
  for (const PathRun &run : runs)
    defaults = defaults || run.opensta_default_arcs;
  if (defaults)
    out << "\nOpenSTA's default arcs had to go back on for the whole design, because this OpenSTA marks "
           "sg13g2_a21oi_2's one unconditional A1 arc as a default arc; every cell on the path kept exactly one "
           "live arc, which sta/path.tcl checks.\n";
  return out.str();
}

SdfCheck check_sdf(const PathBenchOptions &options, const std::string &sdf) {
  KitHeader header = read_corner_header(kit_corner(options.pdk_root, options.corner));
  TimingLibrary library = read_timing_library(options.library);
  PathDesign design = read_design(options.path_dir);
  double transition = header.index_1.at(middle_transition);
  PathTiming rise = time_path(library, design.verilog, design.verilog_path, design.nets, design.spef_path,
                              transition, true);
  PathTiming fall = time_path(library, design.verilog, design.verilog_path, design.nets, design.spef_path,
                              transition, false);

  SdfCheck check;
  check.sdf = sdf;
  if (check.sdf.empty()) {
    fs::create_directories(options.work_dir);
    check.sdf = options.work_dir + "/path.sdf";
    write_text_file(check.sdf, path_sdf("path", rise, fall));
  }
  std::vector<std::string> sinks;
  for (const PathStage &stage : rise.stages)
    sinks.push_back(slash(stage.sink));
  check.pecan_rise = rise.delay;
  check.pecan_fall = fall.delay;
  for (const PathTiming *timing : {&rise, &fall}) {
    OpenStaPath sta = opensta_path(options.library, options.path_dir, sinks, "", check.sdf, transition,
                                   timing->input_rise, options.work_dir + "/sdf");
    (timing->input_rise ? check.sta_rise : check.sta_fall) = sta.sinks.back().arrival;

    // every sink, within the rounding of the values summed up to it
    for (std::size_t k = 0; k < sinks.size(); ++k) {
      double pecan = timing->stages[k].arrival, read = sta.sinks[k].arrival;
      double rounding = sdf_rounding_per_value * double(2 * (k + 1));
      if (!(std::fabs(pecan - read) <= rounding) || sta.sinks[k].rise != timing->stages[k].timing.output_rise) {
        char text[240];
        std::snprintf(text, sizeof text,
                      ": OpenSTA reads %.4f ps (%s) at %s for input %s, PECAN has %.4f ps (%s), allowed %.4f ps",
                      read * 1e12, edge_name(sta.sinks[k].rise).c_str(), sinks[k].c_str(),
                      edge_name(timing->input_rise).c_str(), pecan * 1e12,
                      edge_name(timing->stages[k].timing.output_rise).c_str(), rounding * 1e12);
        throw std::runtime_error(check.sdf + text);
      }
    }
  }
  return check;
}

}  // namespace pecan

#include "bench/ceff_playback.h"

#include <chrono>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <functional>
#include <sstream>
#include <stdexcept>

#include "bench/nets.h"
#include "bench/solver.h"
#include "cell/netlist.h"
#include "characterise/decks.h"
#include "liberty/parser.h"
#include "rc/spef.h"
#include "spice/cache.h"
#include "spice/inputs.h"
#include "spice/template.h"

namespace pecan {

namespace fs = std::filesystem;

namespace {

constexpr std::size_t middle_transition = 3;

std::string edge_name(bool rise) { return rise ? "rise" : "fall"; }

}  // namespace

double largest_ceff_difference(const std::vector<CeffPlaybackRow> &rows, bool slew) {
  if (rows.empty())
    throw std::runtime_error("Ceff playback: no rows to take the largest difference over");
  double largest = 0;
  for (const CeffPlaybackRow &row : rows) {
    double difference = slew ? playback_difference(row.into_ceff.slew, row.into_tree.slew)
                             : playback_difference(row.into_ceff.delay, row.into_tree.delay);
    largest = std::max(largest, std::fabs(difference));
  }
  return largest;
}

CeffPlaybackRun run_ceff_playback(const PiPlaybackOptions &options) {
  KitCorner corner = kit_corner(options.pdk_root, options.corner);
  SpiceEnv env = kit_spice_env(options.pdk_root);
  CeffPlaybackRun result;
  result.header = read_corner_header(corner);
  const KitHeader &header = result.header;
  if (header.index_1.size() != 7)
    throw std::runtime_error("Ceff playback: the template's transition axis has " +
                             std::to_string(header.index_1.size()) + " points, 7 expected");
  result.transition = header.index_1[middle_transition];
  std::string version = ngspice_version(env);
  std::string netlist = kit_cell_netlist(options.pdk_root);
  std::string template_text = read_text_file(options.template_dir + "/pi_playback.cir");
  // its own folder, so that benches run at once into one folder do not meet
  std::string work = options.work_dir + "/ceff_playback";
  std::string deck_dir = fs::absolute(work + "/runs/w0").string();
  TimingLibrary library = read_timing_library(options.library);

  // PECAN's stage per net and edge, timed
  std::vector<PiPlaybackSetup> setups;
  for (const std::string &name : bench_nets()) {
    TestNet net = read_test_net(options.nets_dir, name);
    RcNetwork wire = read_spef_net(net.spef, "drv_net");
    Stage stage = stage_of(read_verilog(net.verilog), net.verilog, wire, net.spef);
    for (bool rise : {true, false}) {
      CeffPlaybackRow row;
      row.net = name;
      row.driver = net.driver.cell + " " + net.driver.input + "->" + net.driver.pin;
      auto begin = std::chrono::steady_clock::now();
      row.stage = time_stage(library, stage, result.transition, rise);
      row.stage_seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - begin).count();
      result.rows.push_back(row);

      std::vector<double> capacitance;
      for (const NetInstance &receiver : net.receivers) {
        const LibertyPin &pin = library.pin(receiver.cell, receiver.pin);
        capacitance.push_back(row.stage.output_rise ? pin.rise_capacitance : pin.fall_capacitance);
      }
      setups.push_back(playback_setup(net, netlist, header, corner_spec(corner, header), result.transition,
                                      row.stage.output_rise != rise, capacitance));
    }
  }

  // ngspice into the tree and into Ceff, without the cache so that its time is measured
  auto deck = [&](const std::function<std::string(const std::string &)> &make) {
    return make(deck_header(version, deck_inputs(make(""), deck_dir, env)));
  };
  std::vector<Job> jobs;
  for (std::size_t k = 0; k < setups.size(); ++k) {
    const CeffPlaybackRow &row = result.rows[k];
    PiModel ceff;
    ceff.c1 = row.stage.ceff.ceff;
    ceff.lumped = true;
    Job tree, lumped;
    tree.name = playback_where(row.net, row.stage.input_rise, "tree");
    tree.deck_text = deck([&](const std::string &text) {
      return tree_deck(template_text, setups[k], row.stage.input_rise, text, "Ceff playback");
    });
    lumped.name = playback_where(row.net, row.stage.input_rise, "Ceff");
    lumped.deck_text = deck([&](const std::string &text) {
      return pi_deck(template_text, setups[k], row.stage.input_rise, ceff, text, "Ceff playback");
    });
    tree.points = lumped.points = 1;
    jobs.push_back(tree);
    jobs.push_back(lumped);
  }
  fs::remove_all(work + "/cache");
  Cache cache(work + "/cache");
  std::vector<RunResult> runs = run_jobs(jobs, options.jobs, work + "/runs", cache, env);
  for (std::size_t k = 0; k < result.rows.size(); ++k) {
    CeffPlaybackRow &row = result.rows[k];
    row.into_tree = read_playback(runs[2 * k], jobs[2 * k].name);
    row.tree_seconds = runs[2 * k].cpu_seconds;
    row.into_ceff = read_playback(runs[2 * k + 1], jobs[2 * k + 1].name);
  }
  return result;
}

std::string ceff_playback_report(const CeffPlaybackRun &run, const std::string &command) {
  const KitHeader &h = run.header;
  char text[512];
  std::ostringstream out;
  out << "# Ceff playback\n\n";
  out << "Generated by `" << command << "`; do not edit.\n\n";
  std::snprintf(text, sizeof text,
                "Each test net's driver, the cell's transistors from the kit netlist with its side inputs tied as in "
                "the net's Verilog, takes an input ramp of the template's middle transition (%.1f ps between "
                "%.0f%% and %.0f%%) on both edges. ",
                run.transition * 1e12, h.slew_lower_rise * 100, h.slew_upper_rise * 100);
  out << text;
  out << "In one ngspice run it drives a capacitor of the Ceff that PECAN solved for that stage and edge, and in "
         "another the generator's SPICE twin of the full tree with a capacitor of each receiver's written pin "
         "capacitance, of the edge the receiver sees, at its port. Delay runs from the input's 50% crossing to "
         "the driver pin's, and slew is the pin's 20% to 80% time as measured. A difference is the value into "
         "Ceff less the value into the tree, as a share of the latter. The plan sets no bound on these "
         "differences, so the bench reports them and gates nothing.\n\n";
  out << "| net | driver | input | Ceff (fF) | delay, Ceff (ps) | delay, tree (ps) | delay difference | slew, Ceff (ps) "
         "| slew, tree (ps) | slew difference |\n";
  out << "|---|---|---|---|---|---|---|---|---|---|\n";
  for (const CeffPlaybackRow &row : run.rows) {
    std::snprintf(text, sizeof text, "| %s | %s | %s | %.2f%s | %.2f | %.2f | %+.2f%% | %.2f | %.2f | %+.2f%% |\n",
                  row.net.c_str(), row.driver.c_str(), edge_name(row.stage.input_rise).c_str(),
                  row.stage.ceff.ceff * 1e15, row.stage.ceff.below_table ? " (below the table)" : "",
                  row.into_ceff.delay * 1e12, row.into_tree.delay * 1e12,
                  playback_difference(row.into_ceff.delay, row.into_tree.delay) * 100, row.into_ceff.slew * 1e12,
                  row.into_tree.slew * 1e12, playback_difference(row.into_ceff.slew, row.into_tree.slew) * 100);
    out << text;
  }
  std::snprintf(text, sizeof text,
                "\nThe largest delay difference is %.2f%% and the largest slew difference %.2f%%, in magnitude.\n",
                largest_ceff_difference(run.rows, false) * 100, largest_ceff_difference(run.rows, true) * 100);
  out << text;
  return out.str();
}

std::string stage_delay_report(const CeffPlaybackRun &run, const std::string &command) {
  char text[512];
  std::ostringstream out;
  out << "# Stage delay\n\n";
  out << "Generated by `" << command << "`; do not edit.\n\n";
  std::snprintf(text, sizeof text,
                "PECAN times each test net as a stage from the written Liberty, the net's Verilog and its SPEF, at "
                "the template's middle input transition (%.1f ps) on both input edges. ",
                run.transition * 1e12);
  out << text;
  out << "The arc is the driver's conditional arc of its tied side state, the receivers are their written pin "
         "capacitance of the edge they see, the pi model is fitted to the loaded tree, and Ceff is the load at "
         "which the fitted Thevenin driver crosses 50% at its pin as it does into the pi model. That driver then "
         "drives the full tree in PECAN's solver, and each delay runs from the input's 50% crossing to the "
         "node's 50% crossing. Slews are 20% to 80% over the library's slew derate. The pin delay is set beside "
         "ngspice's transistor driver into the same loaded tree, from the Ceff playback's runs; the stage bench "
         "compares the sinks with transistor receivers. PECAN's time is the wall time of the stage's timing, "
         "and ngspice's the user and system time of the transistor-level run into the tree, start-up included, "
         "both in the same run.\n\n";
  out << "| net | input | arc | C1 (fF) | R (ohm) | C2 (fF) | Ceff (fF) | Rd (ohm) | pin delay (ps) | pin delay, "
         "ngspice (ps) | PECAN (ms) | ngspice (ms) |\n";
  out << "|---|---|---|---|---|---|---|---|---|---|---|---|\n";
  for (const CeffPlaybackRow &row : run.rows) {
    const StageTiming &stage = row.stage;
    char r[32] = "lumped", c2[32] = "";
    if (!stage.pi.lumped) {
      std::snprintf(r, sizeof r, "%.1f", stage.pi.r);
      std::snprintf(c2, sizeof c2, "%.2f", stage.pi.c2 * 1e15);
    }
    std::snprintf(text, sizeof text, "| %s | %s | %s | %.2f | %s | %s | %.2f | %.0f | %.2f | %.2f | %.2f | %.1f |\n",
                  row.net.c_str(), edge_name(stage.input_rise).c_str(), stage.arc.c_str(), stage.pi.c1 * 1e15, r, c2,
                  stage.ceff.ceff * 1e15, stage.ceff.driver.rd, stage.pin_delay * 1e12, row.into_tree.delay * 1e12,
                  row.stage_seconds * 1e3, row.tree_seconds * 1e3);
    out << text;
  }
  out << "\nEvery sink:\n\n| net | input | sink | delay (ps) | slew (ps) |\n|---|---|---|---|---|\n";
  for (const CeffPlaybackRow &row : run.rows)
    for (const SinkTiming &sink : row.stage.sinks) {
      std::snprintf(text, sizeof text, "| %s | %s | %s | %.2f | %.2f |\n", row.net.c_str(),
                    edge_name(row.stage.input_rise).c_str(), sink.node.c_str(), sink.delay * 1e12, sink.slew * 1e12);
      out << text;
    }
  return out.str();
}

}  // namespace pecan

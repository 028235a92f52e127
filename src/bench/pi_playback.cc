#include "bench/pi_playback.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <functional>
#include <set>
#include <sstream>
#include <stdexcept>

#include "bench/solver.h"
#include "cell/netlist.h"
#include "liberty/timing.h"
#include "characterise/decks.h"
#include "characterise/equivalence.h"
#include "spice/cache.h"
#include "spice/inputs.h"
#include "spice/measure.h"
#include "spice/template.h"

namespace pecan {

namespace fs = std::filesystem;

namespace {

constexpr std::size_t middle_transition = 3;
constexpr double playback_step = 1e-12;
// The stop time assumes a driver no weaker than this. A run cut short fails
// its measure and so the bench, and never yields a number.
constexpr double weakest_driver_ohms = 5e3;

std::string edge_name(bool rise) { return rise ? "rise" : "fall"; }

std::string number(double value) { return deck_number(value); }

std::string driver_line(const PiPlaybackSetup &setup) {
  const NetInstance &driver = setup.driver;
  std::string line = "xdrv";
  for (const std::string &port : setup.driver_ports) {
    std::string node;
    auto tie = driver.ties.find(port);
    if (port == driver.input)
      node = "in";
    else if (port == driver.pin)
      node = "drv";
    else if (tie != driver.ties.end())
      node = tie->second ? "VDD" : "VSS";
    else if (port == "VDD" || port == "VSS")
      node = port;
    else
      throw std::runtime_error("pi playback " + setup.net + ": port " + port + " of " + driver.cell +
                               " is neither driven, tied nor a supply");
    line += " " + node;
  }
  return line + " " + driver.cell;
}

std::string playback_deck(const std::string &template_text, const PiPlaybackSetup &setup, bool input_rise,
                          const std::string &load, const std::string &load_lines, const std::string &header,
                          const std::string &bench) {
  const KitHeader &h = setup.header;
  const double vdd = setup.corner.vdd;
  bool output_rise = input_rise != setup.inverting;
  double ramp = full_ramp(h, setup.transition, input_rise);
  double from = input_rise ? 0 : vdd, to = input_rise ? vdd : 0;
  double lower = (output_rise ? h.slew_lower_rise : h.slew_lower_fall) * vdd;
  double upper = (output_rise ? h.slew_upper_rise : h.slew_upper_fall) * vdd;

  std::map<std::string, std::string> values = {
      {"bench", bench},
      {"net", setup.net},
      {"edge", edge_name(input_rise)},
      {"load", load},
      {"header", header},
      {"section", setup.corner.section},
      {"netlist", setup.netlist},
      {"temperature", number(setup.corner.temperature)},
      {"vdd", number(vdd)},
      {"ramp", "0 " + number(from) + " " + number(input_delay) + " " + number(from) + " " +
                   number(input_delay + ramp) + " " + number(to)},
      {"driver", driver_line(setup)},
      {"load_lines", load_lines.substr(0, load_lines.find_last_not_of('\n') + 1)},
      {"step", number(setup.step)},
      {"stop", number(setup.stop)},
      {"input_level", number((input_rise ? h.input_threshold_rise : h.input_threshold_fall) * vdd)},
      {"input_edge", edge_name(input_rise)},
      {"output_level", number((output_rise ? h.output_threshold_rise : h.output_threshold_fall) * vdd)},
      {"output_edge", edge_name(output_rise)},
      {"slew_start", number(output_rise ? lower : upper)},
      {"slew_end", number(output_rise ? upper : lower)},
  };
  return fill_template(template_text, values, "templates/pi_playback.cir");
}

}  // namespace

PiPlaybackSetup playback_setup(const TestNet &net, const std::string &netlist, const KitHeader &header,
                               const CornerSpec &corner, double transition, bool inverting,
                               const std::vector<double> &receiver_capacitance) {
  PiPlaybackSetup setup;
  setup.net = net.name;
  setup.netlist = netlist;
  setup.driver = net.driver;
  setup.driver_ports = read_subckt(netlist, net.driver.cell).ports;
  setup.inverting = inverting;
  setup.header = header;
  setup.corner = corner;
  setup.transition = transition;
  setup.twin = fs::absolute(net.twin).string();
  setup.receiver_capacitance = receiver_capacitance;
  double farads = 0;
  for (double capacitance : receiver_capacitance)
    farads += capacitance;
  TwinTotals twin = twin_totals(setup.twin);
  double ramp = std::max(full_ramp(header, transition, true), full_ramp(header, transition, false));
  setup.stop = input_delay + ramp + 10 * (weakest_driver_ohms + twin.ohms) * (twin.farads + farads);
  setup.step = playback_step;
  return setup;
}

std::string playback_where(const std::string &net, bool input_rise, const std::string &load) {
  return net + " input " + edge_name(input_rise) + " into the " + load;
}

std::string pi_deck(const std::string &template_text, const PiPlaybackSetup &setup, bool input_rise,
                    const PiModel &pi, const std::string &header, const std::string &bench) {
  if (!(pi.c1 > 0) || (!pi.lumped && (!(pi.r > 0) || !(pi.c2 > 0))))
    throw std::runtime_error("pi playback " + setup.net + ": pi model C1 " + number(pi.c1) + " F, R " +
                             number(pi.r) + " ohm, C2 " + number(pi.c2) + " F cannot be simulated");
  std::ostringstream lines;
  lines << "cpi1 drv 0 " << number(pi.c1) << "\n";
  if (!pi.lumped)
    lines << "rpi drv far " << number(pi.r) << "\n" << "cpi2 far 0 " << number(pi.c2) << "\n";
  std::string load = pi.lumped ? "lumped capacitor" : "pi model";
  return playback_deck(template_text, setup, input_rise, load, lines.str(), header, bench);
}

std::string tree_deck(const std::string &template_text, const PiPlaybackSetup &setup, bool input_rise,
                      const std::string &header, const std::string &bench) {
  if (setup.receiver_capacitance.empty())
    throw std::runtime_error("pi playback " + setup.net + ": the twin has no receivers");
  std::ostringstream lines;
  lines << ".include " << setup.twin << "\n";
  lines << "xnet drv";
  for (std::size_t k = 1; k <= setup.receiver_capacitance.size(); ++k)
    lines << " r" << k;
  lines << " " << setup.net << "\n";
  for (std::size_t k = 1; k <= setup.receiver_capacitance.size(); ++k)
    lines << "crcv" << k << " r" << k << " 0 " << number(setup.receiver_capacitance[k - 1]) << "\n";
  return playback_deck(template_text, setup, input_rise, "tree", lines.str(), header, bench);
}

PinWaveform read_playback(const RunResult &run, const std::string &where) {
  if (run.exit_code != 0)
    throw std::runtime_error(where + ": ngspice failed (exit " + std::to_string(run.exit_code) + ")");
  PinWaveform pin;
  bool found = false;
  for (const Tagged &line : tagged_lines(run.output, "PP")) {
    if (found)
      throw std::runtime_error(where + ": ngspice printed PP twice (line " + std::to_string(line.line) + ")");
    found = true;
    bool delay = line.fields.size() == 2 && line.fields[0].compare(0, 6, "delay=") == 0 &&
                 parse_field(line.fields[0].substr(6), pin.delay);
    bool slew = line.fields.size() == 2 && line.fields[1].compare(0, 5, "slew=") == 0 &&
                parse_field(line.fields[1].substr(5), pin.slew);
    if (!delay || !slew || !std::isfinite(pin.delay) || !std::isfinite(pin.slew) || !(pin.delay > 0) ||
        !(pin.slew > 0))
      throw std::runtime_error(where + ": delay or slew was not measured (line " + std::to_string(line.line) +
                               ")");
  }
  if (!found)
    throw std::runtime_error(where + ": ngspice printed no PP line");
  return pin;
}

namespace {

// The pins a when names, "(!A1&!S)|(A1&!S)" -> A1, S.
std::set<std::string> when_pins(const std::string &when) {
  std::set<std::string> pins;
  std::string name;
  for (char c : when + "|") {
    if (std::isalnum(static_cast<unsigned char>(c)) || c == '_') {
      name += c;
    } else {
      if (!name.empty())
        pins.insert(name);
      name.clear();
    }
  }
  return pins;
}

}  // namespace

bool inverting_arc(const liberty::Group &library, const NetInstance &driver) {
  std::string where = "pi playback: " + driver.cell + " " + driver.input + "->" + driver.pin;
  std::vector<const liberty::Group *> libraries = library.groups_of("library");
  const liberty::Group *cell = libraries.size() == 1 ? libraries[0]->group("cell", driver.cell) : nullptr;
  const liberty::Group *pin = cell ? cell->group("pin", driver.pin) : nullptr;
  if (!pin)
    throw std::runtime_error(where + ": the library has no such cell and output pin");

  // an arc whose pin has only one side state is written without when
  const liberty::Group *matching = nullptr, *plain = nullptr;
  std::size_t plain_count = 0, conditional_count = 0;
  for (const liberty::Group *timing : pin->groups_of("timing")) {
    const liberty::Attribute *related = timing->attribute("related_pin");
    if (!related || related->values.size() != 1 || related->values[0] != driver.input)
      continue;
    const liberty::Attribute *when = timing->attribute("when");
    if (!when) {
      plain = timing;
      ++plain_count;
      continue;
    }
    ++conditional_count;
    // the when must name exactly the tied pins, and one of its terms must hold
    std::set<std::string> tied;
    for (const auto &[pin_name, level] : driver.ties)
      tied.insert(pin_name);
    if (when->values.size() == 1 && when_pins(when->values[0]) == tied && when_holds(when->values[0], driver.ties)) {
      if (matching)
        throw std::runtime_error(where + ": more than one arc matches the ties");
      matching = timing;
    }
  }
  const liberty::Group *arc = matching ? matching : conditional_count == 0 && plain_count == 1 ? plain : nullptr;
  if (!arc)
    throw std::runtime_error(where + ": no arc matches the ties");
  const liberty::Attribute *sense = arc->attribute("timing_sense");
  std::string value = sense && sense->values.size() == 1 ? sense->values[0] : "";
  if (value != "positive_unate" && value != "negative_unate")
    throw std::runtime_error(where + ": timing_sense '" + value + "' is not unate");
  return value == "negative_unate";
}

double playback_difference(double pi, double tree) {
  if (!std::isfinite(pi) || !std::isfinite(tree) || !(tree > 0))
    throw std::runtime_error("pi playback: a difference needs a positive value into the tree, got " +
                             number(tree) + " s against " + number(pi) + " s");
  return (pi - tree) / tree;
}

const PiPlaybackRow &largest_difference(const std::vector<PiPlaybackRow> &rows, bool slew) {
  if (rows.empty())
    throw std::runtime_error("pi playback: no rows to take the largest difference over");
  auto size = [slew](const PiPlaybackRow &row) {
    return slew ? std::fabs(playback_difference(row.into_pi.slew, row.into_tree.slew))
                : std::fabs(playback_difference(row.into_pi.delay, row.into_tree.delay));
  };
  const PiPlaybackRow *largest = &rows.front();
  for (const PiPlaybackRow &row : rows)
    if (size(row) > size(*largest))
      largest = &row;
  return *largest;
}

PiPlaybackRun run_pi_playback(const PiPlaybackOptions &options) {
  KitCorner corner = kit_corner(options.pdk_root, options.corner);
  SpiceEnv env = kit_spice_env(options.pdk_root);
  PiPlaybackRun result;
  result.header = read_corner_header(corner);
  const KitHeader &header = result.header;
  if (header.index_1.size() != 7)
    throw std::runtime_error("pi playback: the template's transition axis has " +
                             std::to_string(header.index_1.size()) + " points, 7 expected");
  result.transition = header.index_1[middle_transition];
  std::string version = ngspice_version(env);
  std::string netlist = kit_cell_netlist(options.pdk_root);
  std::string template_text = read_text_file(options.template_dir + "/pi_playback.cir");
  // every worker folder resolves the deck's names alike, so w0 stands for all
  // its own folder, so that benches run at once into one folder do not meet
  std::string work = options.work_dir + "/pi_playback";
  std::string deck_dir = fs::absolute(work + "/runs/w0").string();
  liberty::Group library = liberty::parse_file(options.library);

  // nets, their drivers and loaded trees
  std::vector<PiPlaybackSetup> setups;
  std::vector<RcNetwork> networks;
  for (const std::string &name : bench_nets()) {
    TestNet net = read_test_net(options.nets_dir, name);
    std::vector<double> capacitance;
    for (const NetInstance &receiver : net.receivers) {
      auto [rise, fall] = written_capacitance(options.library, receiver.cell, receiver.pin);
      capacitance.push_back((rise + fall) / 2);
    }
    setups.push_back(playback_setup(net, netlist, header, corner_spec(corner, header), result.transition,
                                    inverting_arc(library, net.driver), capacitance));
    networks.push_back(loaded_network(net, options.library));
  }

  auto deck = [&](const std::function<std::string(const std::string &)> &make) {
    return make(deck_header(version, deck_inputs(make(""), deck_dir, env)));
  };
  Cache cache(work + "/cache");

  // the tree first, whose pin slew decides whether a net is lumped
  std::vector<Job> jobs;
  for (const PiPlaybackSetup &setup : setups)
    for (bool rise : {true, false}) {
      Job job;
      job.name = playback_where(setup.net, rise, "tree");
      job.deck_text = deck([&](const std::string &text) { return tree_deck(template_text, setup, rise, text); });
      job.points = 1;
      jobs.push_back(job);
    }
  std::vector<RunResult> tree_runs = run_jobs(jobs, options.jobs, work + "/runs", cache, env);

  std::vector<PinWaveform> into_tree;
  std::vector<PiModel> pis;
  jobs.clear();
  for (std::size_t k = 0; k < tree_runs.size(); ++k) {
    const PiPlaybackSetup &setup = setups[k / 2];
    bool rise = k % 2 == 0;
    into_tree.push_back(read_playback(tree_runs[k], playback_where(setup.net, rise, "tree")));
    // the slew as measured, as the stage timing takes the table's slew times the derate
    PiModel pi = pi_model(networks[k / 2], into_tree.back().slew);
    pis.push_back(pi);
    Job job;
    job.name = playback_where(setup.net, rise, pi.lumped ? "lumped capacitor" : "pi model");
    job.deck_text = deck([&](const std::string &text) { return pi_deck(template_text, setup, rise, pi, text); });
    job.points = 1;
    jobs.push_back(job);
  }
  std::vector<RunResult> pi_runs = run_jobs(jobs, options.jobs, work + "/runs", cache, env);

  for (std::size_t k = 0; k < pi_runs.size(); ++k) {
    const PiPlaybackSetup &setup = setups[k / 2];
    PiPlaybackRow row;
    row.net = setup.net;
    row.driver = setup.driver.cell + " " + setup.driver.input + "->" + setup.driver.pin;
    row.input_rise = k % 2 == 0;
    row.output_rise = row.input_rise != setup.inverting;
    row.pi = pis[k];
    row.into_pi = read_playback(pi_runs[k], jobs[k].name);
    row.into_tree = into_tree[k];
    result.rows.push_back(row);
  }
  return result;
}

std::string pi_playback_report(const PiPlaybackRun &run, const std::string &command) {
  const KitHeader &h = run.header;
  char text[512];
  std::ostringstream out;
  out << "# Pi playback\n\n";
  out << "Generated by `" << command << "`; do not edit.\n\n";
  std::snprintf(text, sizeof text,
                "Each test net's driver, the cell's transistors from the kit netlist with its side inputs tied as in "
                "the net's Verilog, takes an input ramp of the template's middle transition (%.1f ps between "
                "%.0f%% and %.0f%%, so %.1f ps from rail to rail) on both edges. ",
                run.transition * 1e12, h.slew_lower_rise * 100, h.slew_upper_rise * 100,
                full_ramp(h, run.transition, true) * 1e12);
  out << text;
  out << "In one ngspice run it drives the net's pi model, and in another the generator's SPICE twin of the full "
         "tree with a capacitor of each receiver's written pin capacitance (the mean of rise and fall) at its "
         "port. The pi model is fitted to the same loaded tree, and a net whose R·C is below 1% of the driver "
         "pin's slew into the tree is driven as one lumped capacitor. ";
  std::snprintf(text, sizeof text,
                "Delay runs from the input's %.0f%% crossing to the driver pin's %.0f%% crossing, and slew is the "
                "pin's %.0f%% to %.0f%% time as measured. ",
                h.input_threshold_rise * 100, h.output_threshold_rise * 100, h.slew_lower_rise * 100,
                h.slew_upper_rise * 100);
  out << text;
  out << "A difference is the value into the pi model less the value into the tree, as a share of the latter. "
         "The plan sets no bound on these differences, so the bench reports them and gates nothing.\n\n";

  out << "| net | driver | input | pin | C1 (fF) | R (ohm) | C2 (fF) | delay, pi (ps) | delay, tree (ps) | "
         "delay difference | slew, pi (ps) | slew, tree (ps) | slew difference |\n";
  out << "|---|---|---|---|---|---|---|---|---|---|---|---|---|\n";
  for (const PiPlaybackRow &row : run.rows) {
    char ohms[32], c2[32];
    std::snprintf(ohms, sizeof ohms, "%.1f", row.pi.r);
    std::snprintf(c2, sizeof c2, "%.2f", row.pi.c2 * 1e15);
    std::snprintf(text, sizeof text,
                  "| %s | %s | %s | %s | %.2f | %s | %s | %.2f | %.2f | %+.2f%% | %.2f | %.2f | %+.2f%% |\n",
                  row.net.c_str(), row.driver.c_str(), edge_name(row.input_rise).c_str(),
                  edge_name(row.output_rise).c_str(), row.pi.c1 * 1e15, row.pi.lumped ? "lumped" : ohms,
                  row.pi.lumped ? "" : c2, row.into_pi.delay * 1e12, row.into_tree.delay * 1e12,
                  playback_difference(row.into_pi.delay, row.into_tree.delay) * 100, row.into_pi.slew * 1e12,
                  row.into_tree.slew * 1e12, playback_difference(row.into_pi.slew, row.into_tree.slew) * 100);
    out << text;
  }

  const PiPlaybackRow &delay = largest_difference(run.rows, false);
  const PiPlaybackRow &slew = largest_difference(run.rows, true);
  std::snprintf(text, sizeof text,
                "\nThe largest delay difference is %+.2f%% (%s, input %s) and the largest slew difference %+.2f%% "
                "(%s, input %s).\n",
                playback_difference(delay.into_pi.delay, delay.into_tree.delay) * 100, delay.net.c_str(),
                edge_name(delay.input_rise).c_str(), playback_difference(slew.into_pi.slew, slew.into_tree.slew) * 100,
                slew.net.c_str(), edge_name(slew.input_rise).c_str());
  out << text;
  return out.str();
}

}  // namespace pecan

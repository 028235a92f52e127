#include "bench/stage_bench.h"

#include <algorithm>
#include <atomic>
#include <thread>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <functional>
#include <map>
#include <sstream>
#include <stdexcept>

#include "bench/opensta.h"
#include "bench/solver.h"
#include "cell/netlist.h"
#include "project/pending.h"
#include "characterise/decks.h"
#include "rc/spef.h"
#include "spice/cache.h"
#include "spice/inputs.h"
#include "spice/measure.h"
#include "spice/template.h"

namespace pecan {

namespace fs = std::filesystem;

namespace {

constexpr std::size_t bench_transitions[] = {0, 3, 6};   // the template's first, middle and last
constexpr double stage_step = 1e-12;
// The stop time assumes a driver no weaker than this. A run cut short fails
// its measure and so the bench, and never yields a number.
constexpr double weakest_driver_ohms = 5e3;

std::string edge_name(bool rise) { return rise ? "rise" : "fall"; }

std::string number(double value) { return deck_number(value); }

// one instance line, every port on a named node
std::string instance_line(const std::string &name, const std::string &cell, const std::vector<std::string> &ports,
                          const std::map<std::string, std::string> &nodes, const std::string &where) {
  std::string line = name;
  for (const std::string &port : ports) {
    auto node = nodes.find(port);
    if (node != nodes.end())
      line += " " + node->second;
    else if (port == "VDD" || port == "VSS")
      line += " " + port;
    else
      throw std::runtime_error(where + ": port " + port + " of " + cell + " is neither connected, tied nor a supply");
  }
  return line + " " + cell;
}

}  // namespace

std::string stage_deck(const std::string &template_text, const StageDeckSetup &setup, double transition,
                       bool input_rise, bool output_rise, const std::string &header,
                       const std::vector<double> &pin_capacitance) {
  if (!pin_capacitance.empty() && pin_capacitance.size() != setup.net.receivers.size())
    throw std::runtime_error("stage bench " + setup.net.name + ": " + std::to_string(pin_capacitance.size()) +
                             " pin capacitances for " + std::to_string(setup.net.receivers.size()) + " receivers");
  const KitHeader &h = setup.header;
  const TestNet &net = setup.net;
  double vdd = setup.corner.vdd;
  std::string where = "stage bench " + net.name;

  // driver
  std::map<std::string, std::string> nodes = {{net.driver.input, "in"}, {net.driver.pin, "drv"}};
  for (const auto &[pin, level] : net.driver.ties)
    nodes[pin] = level ? "VDD" : "VSS";
  std::string driver = instance_line("xdrv", net.driver.cell, setup.driver_ports, nodes, where);

  // net and receivers, each output on its own load
  std::ostringstream twin, receivers, measures;
  twin << "xnet drv";
  double input_level = (input_rise ? h.input_threshold_rise : h.input_threshold_fall) * vdd;
  double output_level = (output_rise ? h.output_threshold_rise : h.output_threshold_fall) * vdd;
  double lower = (output_rise ? h.slew_lower_rise : h.slew_lower_fall) * vdd;
  double upper = (output_rise ? h.slew_upper_rise : h.slew_upper_fall) * vdd;
  for (std::size_t k = 0; k < net.receivers.size(); ++k) {
    const NetInstance &receiver = net.receivers[k];
    std::string sink = "r" + std::to_string(k + 1), output = "out" + std::to_string(k + 1);
    twin << " " << sink;
    std::map<std::string, std::string> pins = {{receiver.pin, sink}};
    for (const auto &[pin, level] : receiver.ties)
      pins[pin] = level ? "VDD" : "VSS";
    std::string loose;
    for (const std::string &port : setup.receiver_ports.at(k))
      if (!pins.count(port) && port != "VDD" && port != "VSS") {
        if (!loose.empty())
          throw std::runtime_error(where + ": " + receiver.instance + " has two unconnected ports, " + loose +
                                   " and " + port);
        loose = port;
        pins[port] = output;
      }
    if (pin_capacitance.empty()) {
      receivers << instance_line("x" + receiver.instance, receiver.cell, setup.receiver_ports[k], pins, where) << "\n";
      receivers << "c" << output << " " << output << " 0 " << number(stage_receiver_load) << "\n";
    } else {
      receivers << "c" << receiver.instance << " " << sink << " 0 " << number(pin_capacitance[k]) << "\n";
    }

    std::string delay = "d" + std::to_string(k + 1), slew = "s" + std::to_string(k + 1);
    std::string edge = edge_name(output_rise);
    measures << "let " << delay << " = -1\nlet " << slew << " = -1\n";
    measures << "meas tran " << delay << " trig v(in) val=" << number(input_level) << " " << edge_name(input_rise)
             << "=1 targ v(" << sink << ") val=" << number(output_level) << " " << edge << "=1\n";
    measures << "meas tran " << slew << " trig v(" << sink << ") val=" << number(output_rise ? lower : upper) << " "
             << edge << "=1 targ v(" << sink << ") val=" << number(output_rise ? upper : lower) << " " << edge
             << "=1\n";
    measures << "echo \"ST " << k + 1 << " delay=$&" << delay << " slew=$&" << slew << "\"\n";
  }
  twin << " " << net.name;

  double ramp = full_ramp(h, transition, input_rise);
  double from = input_rise ? 0 : vdd, to = input_rise ? vdd : 0;
  char label[32];
  std::snprintf(label, sizeof label, "%.1f ps", transition * 1e12);
  std::string text = measures.str();
  std::map<std::string, std::string> values = {
      {"net", net.name},
      {"edge", edge_name(input_rise)},
      {"transition", label},
      {"header", header},
      {"section", setup.corner.section},
      {"netlist", setup.netlist},
      {"twin", fs::absolute(net.twin).string()},
      {"temperature", number(setup.corner.temperature)},
      {"vdd", number(vdd)},
      {"ramp", "0 " + number(from) + " " + number(input_delay) + " " + number(from) + " " +
                   number(input_delay + ramp) + " " + number(to)},
      {"driver", driver},
      {"net_instance", twin.str()},
      {"receivers", receivers.str().substr(0, receivers.str().size() - 1)},
      {"step", number(setup.step)},
      {"stop", number(setup.stop + ramp)},
      {"measures", text.substr(0, text.size() - 1)},
  };
  return fill_template(template_text, values, "templates/stage.cir");
}

std::vector<SinkWaveform> read_stage(const RunResult &run, const std::string &where, std::size_t receivers) {
  if (run.exit_code != 0)
    throw std::runtime_error(where + ": ngspice failed (exit " + std::to_string(run.exit_code) + ")");
  std::vector<SinkWaveform> sinks(receivers);
  std::vector<bool> seen(receivers, false);
  for (const Tagged &line : tagged_lines(run.output, "ST")) {
    double index = 0;
    SinkWaveform sink;
    bool read = line.fields.size() == 3 && parse_field(line.fields[0], index) &&
                line.fields[1].compare(0, 6, "delay=") == 0 && parse_field(line.fields[1].substr(6), sink.delay) &&
                line.fields[2].compare(0, 5, "slew=") == 0 && parse_field(line.fields[2].substr(5), sink.slew);
    std::string at = " (line " + std::to_string(line.line) + ")";
    if (!read || index < 1 || index > double(receivers) || index != std::floor(index))
      throw std::runtime_error(where + ": unreadable ST line" + at);
    auto k = static_cast<std::size_t>(index) - 1;
    if (seen[k])
      throw std::runtime_error(where + ": receiver " + std::to_string(k + 1) + " printed twice" + at);
    if (!std::isfinite(sink.delay) || !std::isfinite(sink.slew) || !(sink.delay > 0) || !(sink.slew > 0))
      throw std::runtime_error(where + ": receiver " + std::to_string(k + 1) + " has no delay or slew" + at);
    seen[k] = true;
    sinks[k] = sink;
  }
  for (std::size_t k = 0; k < receivers; ++k)
    if (!seen[k])
      throw std::runtime_error(where + ": ngspice printed nothing for receiver " + std::to_string(k + 1));
  return sinks;
}

double stage_error_share(double model, double ngspice) {
  if (!std::isfinite(model) || !std::isfinite(ngspice) || !(ngspice > 0))
    throw std::runtime_error("stage error: delays of " + number(model) + " and " + number(ngspice) +
                             " s cannot be compared");
  return std::fabs(model - ngspice) / std::max(0.05 * ngspice, 2e-12);
}

const StageBenchRow &worst_stage(const std::vector<StageBenchRow> &rows, StageTimer timer) {
  auto error = [timer](const StageBenchRow &row) {
    return timer == StageTimer::pecan ? row.error : timer == StageTimer::dmp ? row.dmp_error : row.arnoldi_error;
  };
  const StageBenchRow *worst = nullptr;
  for (const StageBenchRow &row : rows)
    if (row.gated && (!worst || error(row) > error(*worst)))
      worst = &row;
  if (!worst)
    throw std::runtime_error("stage bench: no rows");
  return *worst;
}

std::vector<std::string> magic_bench_nets() {
  return {"magic_tap4", "magic_htree", "magic_layers", "magic_near_heavy"};
}

const std::string magic_stage_prefix = "plan:stage:magic:";

std::string magic_stage_key(const std::string &corner, const std::string &net) {
  return magic_stage_prefix + corner + ":" + net;
}

void apply_magic_pending(std::vector<StageBenchRow> &rows, const std::string &corner, const std::string &pending_text,
                         const std::string &origin) {
  std::vector<PendingRow> pending = read_pending(pending_text, origin);
  for (const PendingRow &entry : pending) {
    if (entry.key.compare(0, magic_stage_prefix.size(), magic_stage_prefix) != 0)
      continue;
    std::string rest = entry.key.substr(magic_stage_prefix.size());
    std::size_t colon = rest.find(':');
    if (colon == std::string::npos)
      throw std::runtime_error(origin + ":" + std::to_string(entry.line) + ": " + entry.key +
                               " is not plan:stage:magic:CORNER:NET");
    std::string listed_corner = rest.substr(0, colon), net = rest.substr(colon + 1);
    kit_corner("", listed_corner);
    if (listed_corner != corner)
      continue;
    double worst = -1;
    for (StageBenchRow &row : rows)
      if (row.magic && row.net == net) {
        row.gated = false;
        worst = std::max(worst, row.error);
      }
    if (worst < 0)
      throw std::runtime_error(origin + ":" + std::to_string(entry.line) + ": " + entry.key +
                               " names no Magic net of the stage bench");
    if (worst <= 1)
      throw std::runtime_error(origin + ":" + std::to_string(entry.line) + ": " + entry.key + ": " + net +
                               " now meets the bound at " + corner + " (worst " + number(worst) +
                               "), so the row must go");
  }
}

std::vector<StageBenchRow> run_stage_bench(const StageBenchOptions &options) {
  KitCorner corner = kit_corner(options.pdk_root, options.corner);
  SpiceEnv env = kit_spice_env(options.pdk_root);
  KitHeader header = read_corner_header(corner);
  if (header.index_1.size() != 7)
    throw std::runtime_error("stage bench: the template's transition axis has " +
                             std::to_string(header.index_1.size()) + " points, 7 expected");
  std::string version = ngspice_version(env);
  std::string netlist = kit_cell_netlist(options.pdk_root);
  std::string template_text = read_text_file(options.template_dir + "/stage.cir");
  // its own folder, so that benches run at once into one folder do not meet
  std::string work = options.work_dir + "/stage";
  std::string deck_dir = fs::absolute(work + "/runs/w0").string();
  TimingLibrary library = read_timing_library(options.library);
  auto deck = [&](const std::function<std::string(const std::string &)> &make) {
    return make(deck_header(version, deck_inputs(make(""), deck_dir, env)));
  };

  // PECAN's timing and a deck per net, transition and edge
  std::vector<StageDeckSetup> setups;
  std::vector<StageTiming> timings;
  std::vector<std::size_t> owner;
  std::vector<Job> jobs, capacitor_jobs;
  struct BenchNet {
    std::string dir, name;
    bool magic;
  };
  std::vector<BenchNet> nets;
  for (const std::string &name : bench_nets())
    nets.push_back({options.nets_dir, name, false});
  for (const std::string &name : magic_bench_nets())
    nets.push_back({options.magic_dir + "/" + options.corner, name, true});
  std::vector<std::string> net_dirs;
  std::vector<bool> net_magic;
  for (const BenchNet &item : nets) {
    const std::string &name = item.name;
    StageDeckSetup setup;
    setup.net = read_test_net(item.dir, name);
    net_dirs.push_back(item.dir);
    net_magic.push_back(item.magic);
    setup.netlist = netlist;
    setup.driver_ports = read_subckt(netlist, setup.net.driver.cell).ports;
    for (const NetInstance &receiver : setup.net.receivers)
      setup.receiver_ports.push_back(read_subckt(netlist, receiver.cell).ports);
    setup.header = header;
    setup.corner = corner_spec(corner, header);
    TwinTotals twin = twin_totals(fs::absolute(setup.net.twin).string());
    double pins = 0;
    for (const NetInstance &receiver : setup.net.receivers)
      pins += library.pin(receiver.cell, receiver.pin).rise_capacitance;
    setup.stop = input_delay + 10 * (weakest_driver_ohms + twin.ohms) * (twin.farads + 2 * pins);
    setup.step = stage_step;
    setups.push_back(setup);

    RcNetwork wire = read_spef_net(setup.net.spef, "drv_net");
    Stage stage = stage_of(read_verilog(setup.net.verilog), setup.net.verilog, wire, setup.net.spef);
    for (std::size_t index : bench_transitions)
      for (bool rise : {true, false}) {
        StageTiming timing = time_stage(library, stage, header.index_1[index], rise);
        Job job;
        char label[96];
        std::snprintf(label, sizeof label, "%s input %s at %.1f ps", name.c_str(), edge_name(rise).c_str(),
                      header.index_1[index] * 1e12);
        job.name = label;
        job.deck_text = deck([&](const std::string &text) {
          return stage_deck(template_text, setups.back(), header.index_1[index], rise, timing.output_rise, text);
        });
        job.points = 1;
        jobs.push_back(job);
        timings.push_back(timing);
        owner.push_back(setups.size() - 1);

        std::vector<double> pins;
        for (const NetInstance &receiver : setups.back().net.receivers) {
          const LibertyPin &pin = library.pin(receiver.cell, receiver.pin);
          pins.push_back(timing.output_rise ? pin.rise_capacitance : pin.fall_capacitance);
        }
        Job capacitors;
        capacitors.name = job.name + " into pin capacitances";
        capacitors.deck_text = deck([&](const std::string &text) {
          return stage_deck(template_text, setups.back(), header.index_1[index], rise, timing.output_rise, text, pins);
        });
        capacitors.points = 1;
        capacitor_jobs.push_back(capacitors);
      }
  }
  Cache cache(work + "/cache");
  std::size_t count = jobs.size();
  jobs.insert(jobs.end(), capacitor_jobs.begin(), capacitor_jobs.end());
  std::vector<RunResult> runs = run_jobs(jobs, options.jobs, work + "/runs", cache, env);

  // OpenSTA's two calculators on the same stages, once the wire check trusts them
  const std::vector<std::string> calculators = {"dmp_ceff_elmore", "arnoldi"};
  for (const std::string &calculator : calculators) {
    OpenStaStage probe;
    probe.library = options.library;
    probe.nets_dir = options.nets_dir;
    probe.net = "line_long";
    probe.calculator = calculator;
    probe.input_transition = header.index_1[3];
    probe.work_dir = work + "/opensta/wire-" + calculator;
    if (!calculator_puts_delay_on_wire(probe))
      throw std::runtime_error("stage bench: OpenSTA's " + calculator + " puts no delay on line_long's wire");
  }
  std::vector<OpenStaStage> sta_runs;
  for (std::size_t k = 0; k < count; ++k)
    for (const std::string &calculator : calculators) {
      OpenStaStage run;
      run.library = options.library;
      run.nets_dir = net_dirs[owner[k]];
      run.net = setups[owner[k]].net.name;
      run.calculator = calculator;
      run.input_transition = timings[k].input_transition;
      run.input_rise = timings[k].input_rise;
      run.output_load = stage_receiver_load;
      run.work_dir = work + "/opensta/" + std::to_string(sta_runs.size());
      sta_runs.push_back(run);
    }
  std::vector<std::vector<OpenStaSink>> sta_sinks(sta_runs.size());
  std::vector<std::string> sta_errors(sta_runs.size());
  std::atomic<std::size_t> next{0};
  std::vector<std::thread> workers;
  for (int w = 0; w < std::max(1, options.jobs); ++w)
    workers.emplace_back([&] {
      for (std::size_t k = next++; k < sta_runs.size(); k = next++) {
        try {
          sta_sinks[k] = opensta_stage(sta_runs[k]);
        } catch (const std::exception &error) {
          sta_errors[k] = error.what();
        }
      }
    });
  for (std::thread &worker : workers)
    worker.join();
  for (const std::string &error : sta_errors)
    if (!error.empty())
      throw std::runtime_error("stage bench: " + error);

  // every sink against ngspice
  std::vector<StageBenchRow> rows;
  for (std::size_t k = 0; k < count; ++k) {
    const StageDeckSetup &setup = setups[owner[k]];
    const StageTiming &timing = timings[k];
    std::vector<SinkWaveform> sinks = read_stage(runs[k], jobs[k].name, setup.net.receivers.size());
    std::vector<SinkWaveform> lumped = read_stage(runs[count + k], jobs[count + k].name, setup.net.receivers.size());
    for (std::size_t r = 0; r < sinks.size(); ++r) {
      const NetInstance &receiver = setup.net.receivers[r];
      std::string node = receiver.instance + ":" + receiver.pin;
      auto found = std::find_if(timing.sinks.begin(), timing.sinks.end(),
                                [&](const SinkTiming &sink) { return sink.node == node; });
      if (found == timing.sinks.end())
        throw std::runtime_error(jobs[k].name + ": PECAN has no sink " + node);
      StageBenchRow row;
      row.net = setup.net.name;
      row.magic = net_magic[owner[k]];
      row.sink = receiver.instance + "/" + receiver.pin;
      row.arc = timing.arc;
      row.transition = timing.input_transition;
      row.input_rise = timing.input_rise;
      row.ngspice = sinks[r].delay;
      row.capacitor_receivers = lumped[r].delay;
      row.pecan = found->delay;
      row.ngspice_slew = sinks[r].slew / header.slew_derate;
      row.pecan_slew = found->slew;
      row.error = stage_error_share(row.pecan, row.ngspice);
      auto sta_delay = [&](std::size_t which) {
        for (const OpenStaSink &sta : sta_sinks[2 * k + which])
          if (sta.pin == row.sink)
            return sta.delay;
        throw std::runtime_error(jobs[k].name + ": OpenSTA's " + calculators[which] + " has no sink " + row.sink);
      };
      row.dmp = sta_delay(0);
      row.arnoldi = sta_delay(1);
      row.dmp_error = stage_error_share(row.dmp, row.ngspice);
      row.arnoldi_error = stage_error_share(row.arnoldi, row.ngspice);
      rows.push_back(row);
    }
  }
  apply_magic_pending(rows, options.corner, read_text_file(options.pending), options.pending);
  return rows;
}

std::string stage_bench_report(const std::vector<StageBenchRow> &rows, const std::string &command) {
  std::ostringstream out;
  char text[512];
  out << "# Stage bench\n\n";
  out << "Generated by `" << command << "`; do not edit.\n\n";
  std::snprintf(text, sizeof text,
                "The ten LEF-valued test nets and the four nets drawn and extracted with Magic at the corner's "
                "own style are timed alike. Every test net is simulated in ngspice with its driver and every "
                "receiver as the kit's transistor netlists, side inputs tied as in the net's Verilog, on the generator's SPICE twin of the net, each "
                "receiver's output loaded by %.0f fF. PECAN times the same stage from the written Liberty and the "
                "SPEF, with the receivers as their written pin capacitance. ",
                stage_receiver_load * 1e15);
  out << text;
  out << "Delay runs from the driver input's 50% crossing to each receiver input's, at three input transitions of "
         "the template and both input edges. The error is the difference as a share of the larger of 5% of "
         "ngspice's delay and 2 ps, so 1 is the limit. Slews are 20% to 80% over the library's slew derate.\n\n"
         "A third ngspice run replaces each receiver by a capacitor of its written pin capacitance, of the edge "
         "it sees, as PECAN does. The difference between the two ngspice runs is the receivers' own share of "
         "PECAN's difference (the receiver limit of a single pin capacitance), and the rest is the model's. The "
         "input is an ideal ramp here, so the waveform limit does not enter this bench; the five-stage path "
         "measures it.\n\n";
  out << "OpenSTA times the same stages from the written Liberty, the Verilog and the SPEF with the same input "
         "transition and output loads, with its dmp_ceff_elmore and arnoldi calculators, the tied inputs as "
         "constants and sta_cond_default_arcs_enabled off (on again only where a driver's one arc has no when, "
         "which this OpenSTA would otherwise switch off). Its figures are reported with their errors and gate "
         "nothing, because OpenSTA's wire models are not ours to change; note that OpenSTA loads each receiver "
         "pin with the upper end of its capacitance range, PECAN with the written value. Before its column is "
         "trusted, each calculator must put at least half of PECAN's Elmore delay on line_long's wire.\n\n";
  out << "| net | sink | input | transition (ps) | arc | ngspice (ps) | PECAN (ps) | error | receiver share (ps) | "
         "model share (ps) | ngspice slew (ps) | PECAN slew (ps) | dmp_ceff_elmore (ps) | error | arnoldi (ps) | "
         "error |\n";
  out << "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|\n";
  for (const StageBenchRow &row : rows) {
    std::snprintf(text, sizeof text,
                  "| %s | %s | %s | %.1f | %s | %.2f | %.2f | %.3f | %+.2f | %+.2f | %.2f | %.2f | %.2f | %.3f | "
                  "%.2f | %.3f |\n",
                  row.net.c_str(), row.sink.c_str(), edge_name(row.input_rise).c_str(), row.transition * 1e12,
                  row.arc.c_str(), row.ngspice * 1e12, row.pecan * 1e12, row.error,
                  (row.capacitor_receivers - row.ngspice) * 1e12, (row.pecan - row.capacitor_receivers) * 1e12,
                  row.ngspice_slew * 1e12, row.pecan_slew * 1e12, row.dmp * 1e12, row.dmp_error,
                  row.arnoldi * 1e12, row.arnoldi_error);
    out << text;
  }
  const StageBenchRow &worst = worst_stage(rows);
  out << "\n";
  std::map<std::string, std::pair<double, bool>> magic;
  for (const StageBenchRow &row : rows)
    if (row.magic) {
      auto &entry = magic[row.net];
      entry.first = std::max(entry.first, row.error);
      entry.second = row.gated;
    }
  for (const auto &[net, entry] : magic) {
    std::snprintf(text, sizeof text, "Magic net %s: worst error %.3f of the bound, %s.\n", net.c_str(), entry.first,
                  entry.second ? "gated" : "listed in signoff/pending and left out of the gated figure");
    out << text;
  }
  std::snprintf(text, sizeof text,
                "\nPECAN's worst gated error is %.3f of the bound (%s %s, input %s at %.1f ps: %.2f ps against %.2f ps).\n",
                worst.error, worst.net.c_str(), worst.sink.c_str(), edge_name(worst.input_rise).c_str(),
                worst.transition * 1e12, worst.pecan * 1e12, worst.ngspice * 1e12);
  out << text;
  for (auto [timer, name] : {std::pair{StageTimer::dmp, "dmp_ceff_elmore"}, std::pair{StageTimer::arnoldi, "arnoldi"}}) {
    const StageBenchRow &row = worst_stage(rows, timer);
    double error = timer == StageTimer::dmp ? row.dmp_error : row.arnoldi_error;
    double delay = timer == StageTimer::dmp ? row.dmp : row.arnoldi;
    std::snprintf(text, sizeof text,
                  "OpenSTA's %s has a worst error of %.3f of the bound (%s %s, input %s at %.1f ps: %.2f ps "
                  "against %.2f ps), reported and not gating.\n",
                  name, error, row.net.c_str(), row.sink.c_str(), edge_name(row.input_rise).c_str(),
                  row.transition * 1e12, delay * 1e12, row.ngspice * 1e12);
    out << text;
  }
  return out.str();
}

}  // namespace pecan

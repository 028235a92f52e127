#include "dcalc/stage.h"

#include <cmath>
#include <cstdio>
#include <regex>
#include <sstream>
#include <stdexcept>

#include "rc/moments.h"
#include "rc/transient.h"
#include "spice/template.h"

namespace pecan {

namespace {

std::string edge_word(bool rise) { return rise ? "rise" : "fall"; }

}  // namespace

StageTiming time_stage(const TimingLibrary &library, const Stage &stage, double input_transition, bool input_rise) {
  StageTiming timing;
  timing.net = stage.net;
  timing.input_rise = input_rise;
  timing.input_transition = input_transition;

  // the arc of the tied side state and its output edge
  const TimingArc &arc = arc_for(library, stage.cell, stage.output, stage.input, stage.ties);
  if (arc.timing_sense == "positive_unate")
    timing.output_rise = input_rise;
  else if (arc.timing_sense == "negative_unate")
    timing.output_rise = !input_rise;
  else
    throw std::runtime_error(library.path + ": " + stage.cell + " " + stage.input + " to " + stage.output +
                             " is " + arc.timing_sense + " under the ties of net " + stage.net);
  timing.arc = stage.cell + " " + stage.input + "->" + stage.output + (arc.when.empty() ? "" : " when " + arc.when) +
               " " + edge_word(timing.output_rise);

  ArcEdge edge;
  edge.name = timing.arc;
  edge.delay = timing.output_rise ? arc.cell_rise : arc.cell_fall;
  edge.slew = timing.output_rise ? arc.rise_transition : arc.fall_transition;
  edge.lower = timing.output_rise ? library.slew_lower_rise : library.slew_lower_fall;
  edge.upper = timing.output_rise ? library.slew_upper_rise : library.slew_upper_fall;
  edge.derate = library.slew_derate;

  // receivers at the edge they see
  RcNetwork net = stage.wire;
  for (const StageReceiver &receiver : stage.receivers) {
    const LibertyPin &pin = library.pin(receiver.cell, receiver.pin);
    add_pin_capacitance(net, receiver.node, timing.output_rise ? pin.rise_capacitance : pin.fall_capacitance);
  }

  // pi model, lumped against the driver's own slew into the whole load
  double total = 0;
  for (const GroundCapacitor &capacitor : net.capacitors)
    total += capacitor.farads;
  double driver_slew = interpolate(edge.slew, input_transition, total).value * edge.derate;
  timing.pi = pi_model(net, driver_slew);
  timing.ceff = effective_capacitance(edge, input_transition, timing.pi, stage.net);

  // the fitted driver into the whole tree; the input crosses 50% at 0
  const TheveninDriver &driver = timing.ceff.driver;
  Source source;
  source.kind = Source::Kind::thevenin;
  source.v1 = 1;
  source.start = driver.start;
  source.ramp = driver.ramp;
  source.ohms = driver.rd;
  TransientOptions options;
  options.thresholds = {edge.lower, 0.5, edge.upper};
  TransientResult result = simulate(net, source, options);

  auto slew_at = [&](std::size_t node) { return (result.crossings[node][2] - result.crossings[node][0]) / edge.derate; };
  timing.pin_delay = result.crossings[net.driver][1];
  timing.pin_slew = slew_at(net.driver);
  for (std::size_t sink : net.sinks)
    timing.sinks.push_back({net.nodes[sink], result.crossings[sink][1], slew_at(sink)});
  return timing;
}

double parse_time(const std::string &text) {
  static const std::map<std::string, double> units = {{"", 1}, {"s", 1}, {"ns", 1e-9}, {"ps", 1e-12}, {"fs", 1e-15}};
  std::size_t used = 0;
  double value = 0;
  try {
    value = std::stod(text, &used);
  } catch (const std::exception &) {
    used = 0;
  }
  auto unit = units.find(text.substr(used));
  if (used == 0 || unit == units.end() || !std::isfinite(value))
    throw std::runtime_error("'" + text + "' is not a time (50ps, 0.05ns or 5e-11)");
  return value * unit->second;
}

std::string stage_text(const std::vector<StageTiming> &edges) {
  std::ostringstream out;
  char line[256];
  for (const StageTiming &timing : edges) {
    const EffectiveCapacitance &ceff = timing.ceff;
    std::snprintf(line, sizeof line, "net %s, input %s at %.4g ps: %s\n", timing.net.c_str(),
                  edge_word(timing.input_rise).c_str(), timing.input_transition * 1e12, timing.arc.c_str());
    out << line;
    if (timing.pi.lumped)
      std::snprintf(line, sizeof line, "  pi model: lumped, %.4f fF (R·C %.4g ps)\n", timing.pi.c1 * 1e15,
                    timing.pi.rc * 1e12);
    else
      std::snprintf(line, sizeof line, "  pi model: C1 %.4f fF, R %.2f ohm, C2 %.4f fF\n", timing.pi.c1 * 1e15,
                    timing.pi.r, timing.pi.c2 * 1e15);
    out << line;
    std::snprintf(line, sizeof line, "  Ceff %.4f fF%s, Rd %.2f ohm, ramp %.4g ps from %.4g ps\n", ceff.ceff * 1e15,
                  ceff.below_table ? " (below the table, extrapolated)" : "", ceff.driver.rd, ceff.driver.ramp * 1e12,
                  ceff.driver.start * 1e12);
    out << line;
    std::snprintf(line, sizeof line, "  pin delay %.4f ps, slew %.4f ps\n", timing.pin_delay * 1e12,
                  timing.pin_slew * 1e12);
    out << line;
    for (const SinkTiming &sink : timing.sinks) {
      std::snprintf(line, sizeof line, "  sink %s delay %.4f ps, slew %.4f ps\n", sink.node.c_str(),
                    sink.delay * 1e12, sink.slew * 1e12);
      out << line;
    }
  }
  return out.str();
}

std::vector<VerilogInstance> read_verilog(const std::string &path) {
  std::istringstream in(read_text_file(path));
  static const std::regex instance_line(R"(^\s*(\w+)\s+(\w+)\s*\((.*)\)\s*;\s*$)");
  static const std::regex connection(R"(\.(\w+)\s*\(\s*([^)\s]+)\s*\))");
  static const std::regex keyword(R"(^\s*(module|endmodule|input|output|inout|wire)\b)");
  std::vector<VerilogInstance> instances;
  std::string line;
  int number = 0;
  while (std::getline(in, line)) {
    ++number;
    std::string text = line.substr(0, line.find("//"));
    if (text.find_first_not_of(" \t\r") == std::string::npos || std::regex_search(text, keyword))
      continue;
    std::smatch match;
    if (!std::regex_match(text, match, instance_line))
      throw std::runtime_error(path + ":" + std::to_string(number) + ": cannot read the line");
    VerilogInstance instance;
    instance.cell = match[1];
    instance.name = match[2];
    instance.line = number;
    std::string pins = match[3];
    for (std::sregex_iterator it(pins.begin(), pins.end(), connection), end; it != end; ++it)
      instance.pins[(*it)[1]] = (*it)[2];
    if (instance.pins.empty())
      throw std::runtime_error(path + ":" + std::to_string(number) + ": " + instance.name + " has no connections");
    instances.push_back(instance);
  }
  if (instances.empty())
    throw std::runtime_error(path + ": no instances");
  return instances;
}

Stage stage_of(const std::vector<VerilogInstance> &verilog, const std::string &verilog_path, const RcNetwork &wire,
               const std::string &spef_path) {
  Stage stage;
  stage.net = wire.name;
  stage.wire = wire;

  auto split = [&](const std::string &node, std::string &instance, std::string &pin) {
    std::size_t colon = node.find(':');
    if (colon == std::string::npos)
      throw std::runtime_error(spef_path + ": net " + wire.name + " connects " + node + ", which is not a pin");
    instance = node.substr(0, colon);
    pin = node.substr(colon + 1);
  };
  auto find = [&](const std::string &name) -> const VerilogInstance & {
    for (const VerilogInstance &instance : verilog)
      if (instance.name == name)
        return instance;
    throw std::runtime_error(verilog_path + " has no instance " + name + ", which net " + wire.name + " of " +
                             spef_path + " connects");
  };
  bool named = false;
  for (const VerilogInstance &instance : verilog)
    for (const auto &[pin, signal] : instance.pins)
      named = named || signal == wire.name;
  if (!named)
    throw std::runtime_error(spef_path + ": net " + wire.name + " is not named in " + verilog_path);

  // driver
  std::string name, pin;
  split(wire.nodes[wire.driver], name, pin);
  const VerilogInstance &driver = find(name);
  stage.cell = driver.cell;
  stage.output = pin;
  for (const auto &[input, signal] : driver.pins) {
    if (input == pin)
      continue;
    if (signal == "1'b0" || signal == "1'b1")
      stage.ties[input] = signal == "1'b1";
    else if (stage.input.empty())
      stage.input = input;
    else
      throw std::runtime_error(verilog_path + ":" + std::to_string(driver.line) + ": driver " + driver.name +
                               " has two switching inputs, " + stage.input + " and " + input);
  }
  if (stage.input.empty())
    throw std::runtime_error(verilog_path + ":" + std::to_string(driver.line) + ": driver " + driver.name +
                             " has no switching input");

  // receivers
  for (std::size_t sink : wire.sinks) {
    split(wire.nodes[sink], name, pin);
    const VerilogInstance &receiver = find(name);
    auto connected = receiver.pins.find(pin);
    if (connected == receiver.pins.end() || connected->second != wire.name)
      throw std::runtime_error(verilog_path + ":" + std::to_string(receiver.line) + ": " + receiver.name + "." + pin +
                               " is not on net " + wire.name);
    stage.receivers.push_back({wire.nodes[sink], receiver.cell, pin});
  }
  return stage;
}

}  // namespace pecan

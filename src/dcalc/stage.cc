#include "dcalc/stage.h"

#include <cmath>
#include <cstdio>
#include <regex>
#include <sstream>
#include <stdexcept>

#include "rc/moments.h"
#include "rc/transient.h"
#include "text/text.h"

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
  // shares of the output's own swing; a fall runs from its upper threshold down
  edge.lower = timing.output_rise ? library.slew_lower_rise : 1 - library.slew_upper_fall;
  edge.upper = timing.output_rise ? library.slew_upper_rise : 1 - library.slew_lower_fall;
  edge.threshold = timing.output_rise ? library.output_threshold : 1 - library.output_threshold_fall;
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
  options.thresholds = {edge.lower, edge.threshold, edge.upper};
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
  std::string text = read_text_file(path);

  // comments out, newlines kept so that line numbers hold
  for (std::size_t k = 0; k < text.size(); ++k) {
    if (text.compare(k, 2, "//") == 0)
      for (; k < text.size() && text[k] != '\n'; ++k)
        text[k] = ' ';
    else if (text.compare(k, 2, "/*") == 0) {
      std::size_t end = text.find("*/", k + 2);
      if (end == std::string::npos)
        throw std::runtime_error(path + ": a comment does not end");
      for (; k < end + 2; ++k)
        if (text[k] != '\n')
          text[k] = ' ';
      --k;
    }
  }

  // one statement per semicolon
  static const std::regex instance_statement(R"(^(\w+)\s+(\w+)\s*\(([\s\S]*)\)$)");
  static const std::regex connection(R"(\.(\w+)\s*\(\s*([^)\s]+)\s*\))");
  static const std::regex keyword(R"(^(module|endmodule|input|output|inout|wire)\b)");
  std::vector<VerilogInstance> instances;
  int line = 1;
  std::size_t begin = 0;
  while (begin < text.size()) {
    std::size_t end = text.find(';', begin);
    std::string statement = text.substr(begin, end == std::string::npos ? std::string::npos : end - begin);
    int first = line;
    std::size_t start = statement.find_first_not_of(" \t\r\n");
    for (std::size_t k = 0; k < statement.size(); ++k)
      if (statement[k] == '\n') {
        ++line;
        if (k < start)
          ++first;
      }
    begin = end == std::string::npos ? text.size() : end + 1;
    if (start == std::string::npos)
      continue;
    statement = statement.substr(start, statement.find_last_not_of(" \t\r\n") - start + 1);
    while (statement.compare(0, 9, "endmodule") == 0)
      statement = trim(statement.substr(9));
    if (statement.empty() || std::regex_search(statement, keyword))
      continue;

    std::string where = path + ":" + std::to_string(first);
    std::smatch match;
    if (end == std::string::npos || !std::regex_match(statement, match, instance_statement))
      throw std::runtime_error(where + ": cannot read the statement");
    VerilogInstance instance;
    instance.cell = match[1];
    instance.name = match[2];
    instance.line = first;
    std::string pins = match[3];
    for (std::sregex_iterator it(pins.begin(), pins.end(), connection), stop; it != stop; ++it)
      if (!instance.pins.emplace((*it)[1], (*it)[2]).second)
        throw std::runtime_error(where + ": " + instance.name + " connects pin " + std::string((*it)[1]) + " twice");
    if (instance.pins.empty())
      throw std::runtime_error(where + ": " + instance.name + " has no connections");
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
  auto output = driver.pins.find(pin);
  if (output == driver.pins.end() || output->second != wire.name)
    throw std::runtime_error(verilog_path + ":" + std::to_string(driver.line) + ": driver " + driver.name + "." + pin +
                             " is not on net " + wire.name + " as " + spef_path + " has it");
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

#include "dcalc/path.h"

#include <cstdio>
#include <sstream>
#include <stdexcept>

namespace pecan {

namespace {

std::string instance_of(const std::string &node) { return node.substr(0, node.find(':')); }

std::string pin_of(const std::string &node) {
  std::size_t colon = node.find(':');
  return colon == std::string::npos ? "" : node.substr(colon + 1);
}

std::string picoseconds(double seconds) {
  char text[32];
  std::snprintf(text, sizeof text, "%.3f", seconds * 1e12);
  return text;
}

}  // namespace

PathTiming time_path(const TimingLibrary &library, const std::vector<VerilogInstance> &verilog,
                     const std::string &verilog_path, const std::vector<RcNetwork> &nets,
                     const std::string &spef_path, double input_transition, bool input_rise) {
  if (nets.empty())
    throw std::runtime_error(spef_path + ": no nets for a path");
  PathTiming path;
  path.input_transition = input_transition;
  path.input_rise = input_rise;
  double arrival = 0, transition = input_transition;
  bool rise = input_rise;
  for (std::size_t k = 0; k < nets.size(); ++k) {
    const RcNetwork &wire = nets[k];
    if (wire.sinks.size() != 1)
      throw std::runtime_error(spef_path + ": net " + wire.name + " of the path has " +
                               std::to_string(wire.sinks.size()) + " sinks, one expected");
    std::string sink = wire.nodes[wire.sinks[0]];
    if (k + 1 < nets.size()) {
      const RcNetwork &next = nets[k + 1];
      if (instance_of(next.nodes[next.driver]) != instance_of(sink))
        throw std::runtime_error(spef_path + ": net " + wire.name + " ends at " + sink + ", but net " + next.name +
                                 " is driven by " + next.nodes[next.driver]);
    }
    PathStage stage;
    stage.stage = stage_of(verilog, verilog_path, wire, spef_path);
    stage.timing = time_stage(library, stage.stage, transition, rise);
    stage.sink = sink;
    const SinkTiming &reached = stage.timing.sinks.at(0);
    arrival += reached.delay;
    stage.arrival = arrival;
    transition = reached.slew;
    rise = stage.timing.output_rise;
    path.stages.push_back(stage);
  }
  path.delay = arrival;
  return path;
}

std::string path_sdf(const std::string &design, const PathTiming &rise, const PathTiming &fall) {
  if (rise.stages.size() != fall.stages.size() || rise.stages.empty())
    throw std::runtime_error("SDF of " + design + ": the two edges hold different stages");
  if (!rise.input_rise || fall.input_rise)
    throw std::runtime_error("SDF of " + design + ": the edges are not a rising and a falling input");

  // each stage's output edge from whichever path edge makes it
  auto edges = [](const PathStage &a, const PathStage &b) {
    return a.timing.output_rise ? std::make_pair(&a, &b) : std::make_pair(&b, &a);
  };
  std::ostringstream out;
  out << "(DELAYFILE\n";
  out << "  (SDFVERSION \"3.0\")\n  (DESIGN \"" << design << "\")\n  (VENDOR \"PECAN\")\n";
  out << "  (PROGRAM \"pecan\")\n  (DIVIDER /)\n  (TIMESCALE 1ps)\n";
  out << "  (CELL\n    (CELLTYPE \"" << design << "\")\n    (INSTANCE)\n    (DELAY\n      (ABSOLUTE\n";
  for (std::size_t k = 0; k < rise.stages.size(); ++k) {
    auto [up, down] = edges(rise.stages[k], fall.stages[k]);
    if (up->stage.net != down->stage.net || up->timing.output_rise == down->timing.output_rise)
      throw std::runtime_error("SDF of " + design + ": stage " + std::to_string(k + 1) + " differs between edges");
    std::string driver = instance_of(up->stage.wire.nodes[up->stage.wire.driver]) + "/" + up->stage.output;
    std::string sink = instance_of(up->sink) + "/" + pin_of(up->sink);
    double wire_up = up->timing.sinks.at(0).delay - up->timing.pin_delay;
    double wire_down = down->timing.sinks.at(0).delay - down->timing.pin_delay;
    out << "        (INTERCONNECT " << driver << " " << sink << " (" << picoseconds(wire_up) << ") ("
        << picoseconds(wire_down) << "))\n";
  }
  out << "      )\n    )\n  )\n";
  for (std::size_t k = 0; k < rise.stages.size(); ++k) {
    auto [up, down] = edges(rise.stages[k], fall.stages[k]);
    std::string instance = instance_of(up->stage.wire.nodes[up->stage.wire.driver]);
    out << "  (CELL\n    (CELLTYPE \"" << up->stage.cell << "\")\n    (INSTANCE " << instance << ")\n";
    out << "    (DELAY\n      (ABSOLUTE\n        (IOPATH " << up->stage.input << " " << up->stage.output << " ("
        << picoseconds(up->timing.pin_delay) << ") (" << picoseconds(down->timing.pin_delay) << "))\n";
    out << "      )\n    )\n  )\n";
  }
  out << ")\n";
  return out.str();
}

}  // namespace pecan

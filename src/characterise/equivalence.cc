#include "characterise/equivalence.h"

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <tuple>
#include <sstream>
#include <stdexcept>

#include "cell/analysis.h"
#include "cell/netlist.h"
#include "characterise/characterise.h"
#include "liberty/parser.h"
#include "spice/inputs.h"
#include "spice/measure.h"
#include "spice/runner.h"
#include "spice/template.h"

namespace pecan {

std::vector<EquivalenceCase> equivalence_cases() {
  return {{"sg13g2_inv_1", "A", {}}, {"sg13g2_nand3_1", "B", {{"A", 1}, {"C", 1}}}};
}

double equivalence_error(double delay_pin, double delay_cap) {
  if (!std::isfinite(delay_pin) || !(delay_pin > 0) || !std::isfinite(delay_cap) || !(delay_cap > 0))
    throw std::runtime_error("delay equivalence needs two positive delays, got " + deck_number(delay_pin) +
                             " s into the pin and " + deck_number(delay_cap) + " s into the capacitor");
  return (delay_cap - delay_pin) / delay_pin;
}

bool equivalence_passes(double error, double bound) { return std::fabs(error) <= bound; }

std::string equivalence_item(const EquivalenceCase &check) { return check.receiver + "/" + check.pin; }

namespace {

// An instance line with the subcircuit's ports in order, each mapped to a node.
std::string instance(const std::string &name, const std::string &cell, const std::vector<std::string> &ports,
                     const std::map<std::string, std::string> &nodes) {
  std::string line = name;
  for (const std::string &port : ports) {
    auto found = nodes.find(port);
    if (found == nodes.end())
      throw std::runtime_error("delay equivalence: port " + port + " of " + cell + " is not connected");
    line += " " + found->second;
  }
  return line + " " + cell;
}

std::string edge_name(bool rise) { return rise ? "rise" : "fall"; }

}  // namespace

std::string equivalence_deck(const std::string &template_text, const EquivalenceSetup &setup,
                             const std::string &header) {
  const EquivalenceCase &check = setup.check;
  const KitHeader &h = setup.header;
  const double vdd = setup.corner.vdd;

  // driver: an inverter, so its output edge is the opposite of its input's
  std::map<std::string, std::string> driver_pin = {{"A", "in"}, {"Y", "drv_pin"}, {"VDD", "VDD"}, {"VSS", "VSS"}};
  std::map<std::string, std::string> driver_cap = driver_pin;
  driver_cap["Y"] = "drv_cap";
  std::map<std::string, std::string> receiver = {{check.pin, "drv_pin"}, {setup.receiver_output, "rcv_out"},
                                                 {"VDD", "VDD"}, {"VSS", "VSS"}};
  for (const auto &[pin, level] : check.side)
    receiver[pin] = level ? "VDD" : "VSS";

  std::ostringstream edges;
  for (bool receiver_rise : {false, true}) {
    bool driver_in_rise = !receiver_rise;
    double capacitance = receiver_rise ? setup.rise_capacitance : setup.fall_capacitance;
    double in_threshold = (driver_in_rise ? h.input_threshold_rise : h.input_threshold_fall) * vdd;
    double out_threshold = (receiver_rise ? h.output_threshold_rise : h.output_threshold_fall) * vdd;
    double step = driver_ramp / 200;
    std::string in_edge = edge_name(driver_in_rise), out_edge = edge_name(receiver_rise);
    edges << "* receiver input " << out_edge << " against " << deck_number(capacitance) << " F\n";
    edges << "alter cpin = " << deck_number(capacitance) << "\n";
    edges << "alter @vin[pulse] = [ " << deck_number(driver_in_rise ? 0.0 : vdd) << " "
          << deck_number(driver_in_rise ? vdd : 0.0) << " " << deck_number(input_delay) << " "
          << deck_number(driver_ramp) << " " << deck_number(driver_ramp) << " 1 2 ]\n";
    edges << "tran " << deck_number(step) << " 1e-09 0 " << deck_number(step) << "\n";
    // a failed measure leaves the preset -1, which the reader refuses
    edges << "let dpin = -1\nlet dcap = -1\n";
    for (const char *load : {"pin", "cap"})
      edges << "meas tran d" << load << " trig v(in) val=" << deck_number(in_threshold) << " " << in_edge
            << "=1 targ v(drv_" << load << ") val=" << deck_number(out_threshold) << " " << out_edge << "=1\n";
    edges << "echo \"DE " << out_edge << " pin=$&dpin cap=$&dcap\"\n";
    edges << "destroy all\nsetplot const\n";
  }

  std::map<std::string, std::string> values = {
      {"receiver", check.receiver},
      {"pin", check.pin},
      {"corner", setup.corner.name},
      {"header", header},
      {"section", setup.corner.section},
      {"netlist", setup.netlist},
      {"temperature", deck_number(setup.corner.temperature)},
      {"vdd", deck_number(vdd)},
      {"driver_pin", instance("xdrv_pin", driver_cell, setup.driver_ports, driver_pin)},
      {"driver_cap", instance("xdrv_cap", driver_cell, setup.driver_ports, driver_cap)},
      {"receiver_instance", instance("xrcv", check.receiver, setup.receiver_ports, receiver)},
      {"receiver_load", deck_number(setup.receiver_load)},
      {"edges", edges.str()},
  };
  return fill_template(template_text, values, "templates/delay_equivalence.cir");
}

std::vector<EquivalenceEdge> read_equivalence(const std::string &output, const EquivalenceSetup &setup) {
  std::vector<EquivalenceEdge> edges;
  for (bool receiver_rise : {false, true}) {
    std::string where = "delay equivalence " + equivalence_item(setup.check) + " input " + edge_name(receiver_rise);
    EquivalenceEdge edge;
    edge.receiver_rise = receiver_rise;
    edge.capacitance = receiver_rise ? setup.rise_capacitance : setup.fall_capacitance;
    bool found = false;
    for (const Tagged &line : tagged_lines(output, "DE")) {
      if (line.fields.empty() || line.fields[0] != edge_name(receiver_rise))
        continue;
      if (found)
        throw std::runtime_error(where + ": printed twice");
      found = true;
      bool pin = line.fields.size() == 3 && line.fields[1].compare(0, 4, "pin=") == 0 &&
                 parse_field(line.fields[1].substr(4), edge.delay_pin);
      bool cap = line.fields.size() == 3 && line.fields[2].compare(0, 4, "cap=") == 0 &&
                 parse_field(line.fields[2].substr(4), edge.delay_cap);
      if (!pin || !cap || !(edge.delay_pin > 0) || !(edge.delay_cap > 0))
        throw std::runtime_error(where + ": a delay was not measured (line " + std::to_string(line.line) + ")");
    }
    if (!found)
      throw std::runtime_error(where + ": ngspice printed no DE line");
    edge.error = equivalence_error(edge.delay_pin, edge.delay_cap);
    edges.push_back(edge);
  }
  return edges;
}

std::pair<double, double> written_capacitance(const std::string &library_path, const std::string &cell,
                                              const std::string &pin) {
  liberty::Group root = liberty::parse_file(library_path);
  std::vector<const liberty::Group *> libraries = root.groups_of("library");
  if (libraries.size() != 1)
    throw std::runtime_error(library_path + ": expected one library group");
  const liberty::Group &library = *libraries[0];

  const liberty::Attribute *unit = library.attribute("capacitive_load_unit");
  double scale = 0;
  if (unit && unit->values.size() == 2) {
    double count = 0;
    if (parse_field(unit->values[0], count) && unit->values[1] == "pf")
      scale = count * 1e-12;
    else if (parse_field(unit->values[0], count) && unit->values[1] == "ff")
      scale = count * 1e-15;
  }
  if (!(scale > 0))
    throw std::runtime_error(library_path + ": capacitive_load_unit is missing or not in pf or ff");

  const liberty::Group *cell_group = library.group("cell", cell);
  if (!cell_group)
    throw std::runtime_error(library_path + ": no cell " + cell);
  const liberty::Group *pin_group = cell_group->group("pin", pin);
  if (!pin_group)
    throw std::runtime_error(library_path + ": cell " + cell + " has no pin " + pin);
  auto value = [&](const char *name) {
    const liberty::Attribute *attribute = pin_group->attribute(name);
    double number = 0;
    if (!attribute || attribute->values.size() != 1 || !parse_field(attribute->values[0], number) || !(number > 0))
      throw std::runtime_error(library_path + ": " + cell + "/" + pin + " has no positive " + name);
    return number * scale;
  };
  return {value("rise_capacitance"), value("fall_capacitance")};
}

std::vector<EquivalenceResult> run_equivalence(const EquivalenceOptions &options) {
  KitCorner corner = kit_corner(options.pdk_root, options.corner);
  SpiceEnv env = kit_spice_env(options.pdk_root);
  KitHeader header = read_corner_header(corner);
  std::string version = ngspice_version(env);
  std::string netlist = kit_cell_netlist(options.pdk_root);
  std::string template_text = read_text_file(options.template_dir + "/delay_equivalence.cir");
  // every worker folder resolves the deck's names alike, so w0 stands for all
  std::string deck_dir = std::filesystem::absolute(options.build_dir + "/runs/w0").string();
  CornerSpec spec = corner_spec(corner, header);
  std::vector<std::string> driver_ports = read_subckt(netlist, driver_cell).ports;

  std::vector<EquivalenceSetup> setups;
  std::vector<Job> jobs;
  for (const EquivalenceCase &check : equivalence_cases()) {
    EquivalenceSetup setup;
    setup.check = check;
    setup.netlist = netlist;
    setup.driver_ports = driver_ports;
    Subckt receiver = read_subckt(netlist, check.receiver);
    setup.receiver_ports = receiver.ports;
    PinRoles roles = pin_roles(receiver);
    if (roles.outputs.size() != 1)
      throw std::runtime_error("delay equivalence: " + check.receiver + " has more than one output");
    setup.receiver_output = roles.outputs.front();
    setup.header = header;
    setup.corner = spec;
    setup.receiver_load = header.index_2.front();
    std::tie(setup.rise_capacitance, setup.fall_capacitance) =
        written_capacitance(options.library, check.receiver, check.pin);

    std::string bare = equivalence_deck(template_text, setup, "");
    Job job;
    job.name = "delay equivalence " + equivalence_item(check);
    job.deck_text = equivalence_deck(template_text, setup, deck_header(version, deck_inputs(bare, deck_dir, env)));
    job.points = 2;
    jobs.push_back(job);
    setups.push_back(setup);
  }

  Cache cache(options.build_dir + "/cache");
  std::vector<RunResult> runs = run_jobs(jobs, options.jobs, options.build_dir + "/runs", cache, env);
  std::vector<EquivalenceResult> results;
  for (std::size_t k = 0; k < setups.size(); ++k) {
    if (runs[k].exit_code != 0)
      throw std::runtime_error(jobs[k].name + ": ngspice failed (exit " + std::to_string(runs[k].exit_code) + ")");
    results.push_back({setups[k].check, read_equivalence(runs[k].output, setups[k])});
  }
  return results;
}

std::string equivalence_edge_item(const EquivalenceCase &check, bool receiver_rise) {
  return equivalence_item(check) + "/" + edge_name(receiver_rise);
}

std::vector<ListedMiss> listed_misses(const std::vector<PendingRow> &rows, const std::string &origin) {
  const std::string prefix = equivalence_pending_prefix;
  std::vector<ListedMiss> listed;
  for (const PendingRow &row : rows) {
    if (row.key.compare(0, prefix.size(), prefix) != 0)
      continue;
    ListedMiss miss;
    std::string rest = row.key.substr(prefix.size());
    std::size_t colon = rest.find(':');
    bool known = false;
    if (colon != std::string::npos)
      for (int k = 0; k < known_corner_count; ++k)
        known = known || rest.compare(0, colon, known_corners()[k]) == 0;
    if (!known)
      throw std::runtime_error(origin + ":" + std::to_string(row.line) + ": " + row.key +
                               " must name its corner (tt, ff or ss) after " + prefix);
    miss.corner = rest.substr(0, colon);
    miss.item = rest.substr(colon + 1);
    std::size_t percent = row.reason.find('%');
    double value = 0;
    if ((row.reason[0] != '+' && row.reason[0] != '-') || percent == std::string::npos ||
        !parse_field(row.reason.substr(0, percent), value))
      throw std::runtime_error(origin + ":" + std::to_string(row.line) + ": " + row.key +
                               " must start its reason with the measured error, such as +3.55%");
    miss.error = value / 100;
    listed.push_back(miss);
  }
  return listed;
}

std::vector<ListedMiss> corner_misses(const std::vector<ListedMiss> &listed, const std::string &corner) {
  std::vector<ListedMiss> found;
  for (const ListedMiss &miss : listed)
    if (miss.corner == corner)
      found.push_back(miss);
  return found;
}

std::vector<std::string> equivalence_failures(const std::vector<EquivalenceResult> &results,
                                              const std::vector<ListedMiss> &listed) {
  std::vector<std::string> failures;
  std::vector<bool> used(listed.size(), false);
  char text[256];
  for (const EquivalenceResult &result : results) {
    if (result.edges.empty())
      failures.push_back(equivalence_item(result.check) + ": no edge was measured");
    for (const EquivalenceEdge &edge : result.edges) {
      std::string item = equivalence_edge_item(result.check, edge.receiver_rise);
      const ListedMiss *row = nullptr;
      for (std::size_t k = 0; k < listed.size(); ++k)
        if (listed[k].item == item) {
          row = &listed[k];
          used[k] = true;
        }
      bool passes = equivalence_passes(edge.error);
      if (!row && !passes)
        std::snprintf(text, sizeof text, "%s: the capacitor's delay is %+.2f%% off the pin's, beyond %.0f%%",
                      item.c_str(), edge.error * 100, equivalence_bound * 100);
      else if (row && passes)
        std::snprintf(text, sizeof text, "%s: passes at %+.2f%%, so its pending row must be removed", item.c_str(),
                      edge.error * 100);
      else if (row && std::fabs(edge.error - row->error) > listed_drift)
        std::snprintf(text, sizeof text, "%s: measured %+.2f%%, but its pending row says %+.2f%%", item.c_str(),
                      edge.error * 100, row->error * 100);
      else
        continue;
      failures.push_back(text);
    }
  }
  for (std::size_t k = 0; k < listed.size(); ++k)
    if (!used[k])
      failures.push_back(listed[k].item + ": a pending row names an edge that the check does not run");
  return failures;
}

namespace {

void write_equivalence_intro(std::ostream &out, const std::string &command) {
  out << "# Delay equivalence of the input capacitance\n\n";
  out << "Generated by `" << command << "`; do not edit.\n\n";
  out << "An sg13g2_inv_1 driver with a straight input ramp of " << driver_ramp * 1e12
      << " ps from rail to rail drives the real input pin of the receiver, whose output carries the smallest load "
         "of the template, and in a copy of the stage a capacitor of the pin's written `rise_capacitance` or "
         "`fall_capacitance`. The smallest receiver load is the harder case, because the receiver's output then "
         "moves during the driver's edge. The driver's delays from its input's to its output's threshold into the two loads "
         "must agree within "
      << equivalence_bound * 100 << "%.\n";
}

void write_equivalence_table(std::ostream &out, const std::vector<EquivalenceResult> &results,
                             const std::vector<ListedMiss> &listed) {
  out << "| receiver pin | side inputs | input edge | written capacitance (fF) | delay into the pin (ps) | "
         "delay into the capacitor (ps) | error | result |\n";
  out << "|---|---|---|---|---|---|---|---|\n";
  char line[256];
  for (const EquivalenceResult &result : results) {
    std::string side;
    for (const auto &[pin, level] : result.check.side)
      side += (side.empty() ? "" : ", ") + pin + "=" + std::to_string(level);
    for (const EquivalenceEdge &edge : result.edges) {
      bool is_listed = false;
      for (const ListedMiss &miss : listed)
        is_listed = is_listed || miss.item == equivalence_edge_item(result.check, edge.receiver_rise);
      const char *verdict = equivalence_passes(edge.error) ? "pass" : is_listed ? "miss, listed" : "miss";
      std::snprintf(line, sizeof line, "| %s | %s | %s | %.3f | %.2f | %.2f | %+.2f%% | %s |\n",
                    equivalence_item(result.check).c_str(), side.empty() ? "none" : side.c_str(),
                    edge.receiver_rise ? "rise" : "fall", edge.capacitance * 1e15, edge.delay_pin * 1e12,
                    edge.delay_cap * 1e12, edge.error * 100, verdict);
      out << line;
    }
  }
}

}  // namespace

std::string equivalence_report(const std::vector<CornerEquivalence> &corners, const std::string &command) {
  std::ostringstream out;
  write_equivalence_intro(out, command);
  out << "\nA miss stands in signoff/pending as plan:char:delay_equivalence:CORNER:CELL/PIN/EDGE with its error.\n";
  for (const CornerEquivalence &corner : corners) {
    out << "\n## Corner " << corner.corner << "\n\n";
    out << "PECAN's library `" << corner.library << "`, simulated with `" << corner.section << "` at " << corner.vdd
        << " V and " << corner.temperature << " C.\n\n";
    write_equivalence_table(out, corner.results, corner.listed);
  }
  return out.str();
}

}  // namespace pecan

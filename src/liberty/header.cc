#include "liberty/header.h"

#include <cctype>
#include <charconv>
#include <cmath>
#include <stdexcept>

#include "liberty/parser.h"

namespace pecan {

namespace {

using liberty::Attribute;
using liberty::Group;

[[noreturn]] void fail(const std::string &path, int line, const std::string &message) {
  throw std::runtime_error(path + ":" + std::to_string(line) + ": " + message);
}

bool parse_double(const std::string &text, double &value) {
  const char *first = text.data();
  const char *last = text.data() + text.size();
  if (first != last && *first == '+') ++first;
  auto [end, error] = std::from_chars(first, last, value);
  return error == std::errc() && end == last && first != last && std::isfinite(value);
}

const Group &library_group(const Group &root, const std::string &path) {
  std::vector<const Group *> libraries = root.groups_of("library");
  if (libraries.empty()) fail(path, 1, "no library group in the file");
  if (libraries.size() > 1) fail(path, libraries[1]->line, "second library group in the file");
  for (const Attribute &attribute : root.attributes)
    fail(path, attribute.line, attribute.name + " is outside the library group");
  for (const Group &group : root.groups)
    if (group.type != "library") fail(path, group.line, group.type + " is outside the library group");
  return *libraries.front();
}

// The attribute must be given exactly once, so that a repeated value never
// silently overrides the first.
const Attribute &required(const Group &group, const std::string &name, const std::string &path) {
  const Attribute *found = nullptr;
  for (const Attribute &attribute : group.attributes) {
    if (attribute.name != name) continue;
    if (found) fail(path, attribute.line, name + " is given twice (first at line " + std::to_string(found->line) + ")");
    found = &attribute;
  }
  if (!found) fail(path, group.line, name + " is missing from " + group.type + " (" +
                                         (group.names.empty() ? "" : group.names.front()) + ")");
  return *found;
}

double number(const Group &group, const std::string &name, const std::string &path) {
  const Attribute &attribute = required(group, name, path);
  double value = 0;
  if (attribute.complex || attribute.values.size() != 1 || !parse_double(attribute.values.front(), value))
    fail(path, attribute.line, name + " is not a plain number");
  return value;
}

double fraction(const Group &group, const std::string &name, const std::string &path) {
  double percent = number(group, name, path);
  if (!(percent > 0 && percent < 100)) {
    const Attribute &attribute = required(group, name, path);
    fail(path, attribute.line, name + " is " + attribute.values.front() +
                                   ", a threshold must lie strictly between 0 and 100 percent");
  }
  return percent / 100;
}

// Splits "1ns" into 1, "n" and "s" and checks that the unit word is the
// expected one (case-insensitive, so "1mv" reads as "1mV").
bool unit_size(const std::string &multiplier, const std::string &word, const std::string &base, double &si) {
  double count = 0;
  if (!parse_double(multiplier, count) || !(count > 0)) return false;
  if (word.size() < base.size()) return false;

  std::string tail = word.substr(word.size() - base.size());
  for (char &c : tail) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  if (tail != base) return false;

  std::string prefix = word.substr(0, word.size() - base.size());
  double scale = 0;
  if (prefix.empty()) scale = 1;
  else if (prefix == "f") scale = 1e-15;
  else if (prefix == "p") scale = 1e-12;
  else if (prefix == "n") scale = 1e-9;
  else if (prefix == "u") scale = 1e-6;
  else if (prefix == "m") scale = 1e-3;
  else if (prefix == "k") scale = 1e3;
  else return false;

  si = count * scale;
  return true;
}

Unit simple_unit(const Group &library, const std::string &name, const std::string &base, const std::string &path) {
  const Attribute &attribute = required(library, name, path);
  if (attribute.complex || attribute.values.size() != 1)
    fail(path, attribute.line, name + " must be a simple attribute such as \"1" + base + "\"");

  const std::string &text = attribute.values.front();
  std::size_t split = 0;
  while (split < text.size() && (std::isdigit(static_cast<unsigned char>(text[split])) || text[split] == '.')) ++split;

  Unit unit;
  unit.text = text;
  if (!unit_size(text.substr(0, split), text.substr(split), base, unit.si))
    fail(path, attribute.line, name + " \"" + text + "\" is not understood (expected a number, an optional prefix f p n u m k and " +
                                   base + ")");
  return unit;
}

Unit load_unit(const Group &library, const std::string &path) {
  const Attribute &attribute = required(library, "capacitive_load_unit", path);
  Unit unit;
  if (!attribute.complex || attribute.values.size() != 2)
    fail(path, attribute.line, "capacitive_load_unit must be a complex attribute such as (1,pf)");
  unit.text = attribute.values[0] + "," + attribute.values[1];
  if (!unit_size(attribute.values[0], attribute.values[1], "f", unit.si))
    fail(path, attribute.line, "capacitive_load_unit (" + unit.text + ") is not understood (expected a number and pf or ff)");
  return unit;
}

std::vector<double> axis(const Group &group, const std::string &name, double si, const std::string &path) {
  const Attribute &attribute = required(group, name, path);
  std::string where = path + ":" + std::to_string(attribute.line) + ": " + group.type + " (" +
                      (group.names.empty() ? "" : group.names.front()) + ") " + name;
  if (!attribute.complex || attribute.values.size() != 1)
    throw std::runtime_error(where + " must hold one quoted list");

  std::vector<double> points = liberty::parse_number_list(attribute.values.front(), where);
  if (points.size() < 2) throw std::runtime_error(where + " has fewer than 2 points");
  for (std::size_t i = 1; i < points.size(); ++i)
    if (!(points[i] > points[i - 1])) throw std::runtime_error(where + " is not strictly increasing");

  for (double &point : points) point *= si;
  return points;
}

void expect_variable(const Group &group, const std::string &name, const std::string &expected,
                     const std::string &path) {
  const Attribute &attribute = required(group, name, path);
  if (attribute.complex || attribute.values.size() != 1 || attribute.values.front() != expected)
    fail(path, attribute.line, "lu_table_template (" + group.names.front() + ") " + name + " must be " + expected);
}

const Group *first_cell_rise(const Group &group) {
  for (const Group &child : group.groups) {
    if (child.type == "cell_rise") return &child;
    if (const Group *found = first_cell_rise(child)) return found;
  }
  return nullptr;
}

}  // namespace

KitHeader read_kit_header(const std::string &path, const std::string &template_name) {
  Group root = liberty::parse_file(path);
  const Group &library = library_group(root, path);

  KitHeader header;
  header.path = path;
  if (library.names.size() != 1) fail(path, library.line, "library group must have exactly one name");
  header.library_name = library.names.front();

  // thresholds
  header.input_threshold_rise = fraction(library, "input_threshold_pct_rise", path);
  header.input_threshold_fall = fraction(library, "input_threshold_pct_fall", path);
  header.output_threshold_rise = fraction(library, "output_threshold_pct_rise", path);
  header.output_threshold_fall = fraction(library, "output_threshold_pct_fall", path);
  header.slew_lower_rise = fraction(library, "slew_lower_threshold_pct_rise", path);
  header.slew_lower_fall = fraction(library, "slew_lower_threshold_pct_fall", path);
  header.slew_upper_rise = fraction(library, "slew_upper_threshold_pct_rise", path);
  header.slew_upper_fall = fraction(library, "slew_upper_threshold_pct_fall", path);
  if (!(header.slew_lower_rise < header.slew_upper_rise))
    fail(path, required(library, "slew_upper_threshold_pct_rise", path).line,
         "slew_upper_threshold_pct_rise must be above slew_lower_threshold_pct_rise");
  if (!(header.slew_lower_fall < header.slew_upper_fall))
    fail(path, required(library, "slew_upper_threshold_pct_fall", path).line,
         "slew_upper_threshold_pct_fall must be above slew_lower_threshold_pct_fall");

  header.slew_derate = number(library, "slew_derate_from_library", path);
  if (!(header.slew_derate > 0 && header.slew_derate <= 1))
    fail(path, required(library, "slew_derate_from_library", path).line,
         "slew_derate_from_library must lie in (0, 1]");

  // units
  header.time_unit = simple_unit(library, "time_unit", "s", path);
  header.capacitive_load_unit = load_unit(library, path);
  header.voltage_unit = simple_unit(library, "voltage_unit", "v", path);
  header.current_unit = simple_unit(library, "current_unit", "a", path);
  header.leakage_power_unit = simple_unit(library, "leakage_power_unit", "w", path);
  header.pulling_resistance_unit = simple_unit(library, "pulling_resistance_unit", "ohm", path);

  // nominal corner
  header.nom_process = number(library, "nom_process", path);
  header.nom_temperature = number(library, "nom_temperature", path);
  header.nom_voltage = number(library, "nom_voltage", path);

  // delay template
  const Group *table_template = library.group("lu_table_template", template_name);
  if (!table_template) fail(path, library.line, "lu_table_template (" + template_name + ") is missing");
  expect_variable(*table_template, "variable_1", "input_net_transition", path);
  expect_variable(*table_template, "variable_2", "total_output_net_capacitance", path);
  header.template_name = template_name;
  header.index_1 = axis(*table_template, "index_1", header.time_unit.si, path);
  header.index_2 = axis(*table_template, "index_2", header.capacitive_load_unit.si, path);
  return header;
}

std::vector<double> kit_load_axis(const std::string &path, const std::string &cell) {
  Group root = liberty::parse_file(path);
  const Group &library = library_group(root, path);
  const Group *cell_group = library.group("cell", cell);
  if (!cell_group) return {};

  const Group *cell_rise = first_cell_rise(*cell_group);
  if (!cell_rise) fail(path, cell_group->line, "cell " + cell + " has no cell_rise table");

  // A table without its own index_2 takes the one of its template.
  const Group *source = cell_rise;
  if (!cell_rise->attribute("index_2")) {
    if (cell_rise->names.empty()) fail(path, cell_rise->line, "cell_rise of " + cell + " names no template");
    source = library.group("lu_table_template", cell_rise->names.front());
    if (!source)
      fail(path, cell_rise->line, "cell_rise of " + cell + " has no index_2 and its template " +
                                      cell_rise->names.front() + " is missing");
  }
  return axis(*source, "index_2", load_unit(library, path).si, path);
}

std::vector<std::string> header_differences(const KitHeader &a, const KitHeader &b) {
  std::vector<std::string> names;
  auto number = [&](const char *name, double x, double y) {
    if (x != y) names.push_back(name);
  };
  number("input_threshold_pct_rise", a.input_threshold_rise, b.input_threshold_rise);
  number("input_threshold_pct_fall", a.input_threshold_fall, b.input_threshold_fall);
  number("output_threshold_pct_rise", a.output_threshold_rise, b.output_threshold_rise);
  number("output_threshold_pct_fall", a.output_threshold_fall, b.output_threshold_fall);
  number("slew_lower_threshold_pct_rise", a.slew_lower_rise, b.slew_lower_rise);
  number("slew_lower_threshold_pct_fall", a.slew_lower_fall, b.slew_lower_fall);
  number("slew_upper_threshold_pct_rise", a.slew_upper_rise, b.slew_upper_rise);
  number("slew_upper_threshold_pct_fall", a.slew_upper_fall, b.slew_upper_fall);
  number("slew_derate_from_library", a.slew_derate, b.slew_derate);
  number("nom_process", a.nom_process, b.nom_process);
  auto unit = [&](const char *name, const Unit &x, const Unit &y) {
    if (x.si != y.si) names.push_back(name);
  };
  unit("time_unit", a.time_unit, b.time_unit);
  unit("capacitive_load_unit", a.capacitive_load_unit, b.capacitive_load_unit);
  unit("voltage_unit", a.voltage_unit, b.voltage_unit);
  unit("current_unit", a.current_unit, b.current_unit);
  unit("leakage_power_unit", a.leakage_power_unit, b.leakage_power_unit);
  unit("pulling_resistance_unit", a.pulling_resistance_unit, b.pulling_resistance_unit);
  if (a.template_name != b.template_name) names.push_back("template name");
  if (a.index_1 != b.index_1) names.push_back(a.template_name + " index_1");
  if (a.index_2 != b.index_2) names.push_back(a.template_name + " index_2");
  return names;
}

}  // namespace pecan

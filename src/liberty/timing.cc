#include "liberty/timing.h"

#include <cctype>
#include <sstream>
#include <stdexcept>

#include "liberty/parser.h"
#include "text/text.h"

namespace pecan {

namespace {

double unit_of(const std::string &text, const std::string &path, const std::string &what) {
  // "1ns", "1ps", (1,pf) or (1,ff)
  std::map<std::string, double> sizes = {{"ns", 1e-9}, {"ps", 1e-12}, {"pf", 1e-12}, {"ff", 1e-15}};
  for (const auto &[suffix, size] : sizes)
    if (text.size() > suffix.size() && text.compare(text.size() - suffix.size(), suffix.size(), suffix) == 0) {
      double count = 0;
      std::string head = text.substr(0, text.size() - suffix.size());
      if (!head.empty() && head.back() == ',')
        head.pop_back();
      if (parse_field(head, count) && count > 0)
        return count * size;
    }
  throw std::runtime_error(path + ": cannot read " + what + " '" + text + "'");
}

double number_of(const liberty::Group &group, const std::string &name, const std::string &where) {
  const liberty::Attribute *attribute = group.attribute(name);
  double value = 0;
  if (!attribute || attribute->values.size() != 1 || !parse_field(attribute->values[0], value))
    throw std::runtime_error(where + ": no number " + name);
  return value;
}

Table table_of(const liberty::Group &timing, const std::string &type, double time_unit, const std::string &where) {
  const liberty::Group *group = nullptr;
  for (const liberty::Group *candidate : timing.groups_of(type))
    group = candidate;
  if (!group)
    throw std::runtime_error(where + ": no " + type + " table");
  const liberty::Attribute *index_1 = group->attribute("index_1"), *index_2 = group->attribute("index_2"),
                           *values = group->attribute("values");
  if (!index_1 || !index_2 || !values || index_1->values.size() != 1 || index_2->values.size() != 1)
    throw std::runtime_error(where + ": " + type + " needs index_1, index_2 and values");
  Table table;
  table.index_1 = liberty::parse_number_list(index_1->values[0], where);
  table.index_2 = liberty::parse_number_list(index_2->values[0], where);
  for (const std::string &row : values->values)
    for (double value : liberty::parse_number_list(row, where))
      table.values.push_back(value * time_unit);
  for (double &value : table.index_1)
    value *= time_unit;
  try {
    check_table(table);
  } catch (const std::exception &error) {
    throw std::runtime_error(where + ": " + type + ": " + error.what());
  }
  return table;
}

std::string ties_text(const std::map<std::string, int> &ties) {
  std::string text;
  for (const auto &[pin, level] : ties)
    text += (text.empty() ? "" : " ") + pin + "=" + std::to_string(level);
  return text.empty() ? "no tied inputs" : text;
}

// recursive descent: or := xor ('|'|'+' xor)*, xor := and ('^' and)*,
// and := unary (('&'|'*')? unary)*, unary := '!' unary | atom followed by quotes
class Expression {
 public:
  Expression(const std::string &text, const std::map<std::string, int> &levels) : text_(text), levels_(levels) {}

  bool value() {
    bool result = any();
    skip();
    if (at_ < text_.size())
      fail("unexpected '" + std::string(1, text_[at_]) + "'");
    return result;
  }

 private:
  const std::string &text_;
  const std::map<std::string, int> &levels_;
  std::size_t at_ = 0;

  [[noreturn]] void fail(const std::string &what) {
    throw std::runtime_error("function \"" + text_ + "\": " + what);
  }
  void skip() {
    while (at_ < text_.size() && text_[at_] == ' ')
      ++at_;
  }
  bool take(char c) {
    skip();
    if (at_ < text_.size() && text_[at_] == c) {
      ++at_;
      return true;
    }
    return false;
  }
  bool any() {
    bool result = exclusive();
    while (take('|') || take('+'))
      result = exclusive() || result;
    return result;
  }
  bool exclusive() {
    bool result = conjunction();
    while (take('^'))
      result = result != conjunction();
    return result;
  }
  bool conjunction() {
    bool result = unary();
    for (;;) {
      if (take('&') || take('*')) {
        result = unary() && result;
        continue;
      }
      skip();
      if (at_ < text_.size() && (text_[at_] == '!' || text_[at_] == '(' || std::isalnum((unsigned char)text_[at_]) ||
                                 text_[at_] == '_')) {
        result = unary() && result;
        continue;
      }
      return result;
    }
  }
  bool unary() {
    if (take('!'))
      return !unary();
    bool result = atom();
    while (take('\''))
      result = !result;
    return result;
  }
  bool atom() {
    if (take('(')) {
      bool result = any();
      if (!take(')'))
        fail("missing ')'");
      return result;
    }
    skip();
    std::size_t begin = at_;
    while (at_ < text_.size() && (std::isalnum((unsigned char)text_[at_]) || text_[at_] == '_'))
      ++at_;
    std::string name = text_.substr(begin, at_ - begin);
    if (name.empty())
      fail(at_ < text_.size() ? "unexpected '" + std::string(1, text_[at_]) + "'" : "ends early");
    if (name == "0" || name == "1")
      return name == "1";
    auto level = levels_.find(name);
    if (level == levels_.end())
      fail("pin " + name + " has no level");
    return level->second != 0;
  }
};

}  // namespace

bool function_value(const std::string &function, const std::map<std::string, int> &levels) {
  return Expression(function, levels).value();
}

const LibertyCell &TimingLibrary::cell(const std::string &name) const {
  auto found = cells.find(name);
  if (found == cells.end())
    throw std::runtime_error(path + ": no cell " + name);
  return found->second;
}

const LibertyPin &TimingLibrary::pin(const std::string &cell_name, const std::string &pin_name) const {
  const LibertyCell &found = cell(cell_name);
  auto pin = found.pins.find(pin_name);
  if (pin == found.pins.end())
    throw std::runtime_error(path + ": cell " + cell_name + " has no pin " + pin_name);
  return pin->second;
}

TimingLibrary read_timing_library(const std::string &path) {
  liberty::Group root = liberty::parse_file(path);
  std::vector<const liberty::Group *> libraries = root.groups_of("library");
  if (libraries.size() != 1)
    throw std::runtime_error(path + ": expected one library group");
  const liberty::Group &group = *libraries[0];

  TimingLibrary library;
  library.path = path;
  const liberty::Attribute *time = group.attribute("time_unit");
  const liberty::Attribute *load = group.attribute("capacitive_load_unit");
  if (!time || time->values.size() != 1)
    throw std::runtime_error(path + ": no time_unit");
  if (!load || load->values.size() != 2)
    throw std::runtime_error(path + ": no capacitive_load_unit");
  double time_unit = unit_of(time->values[0], path, "time_unit");
  double load_unit = unit_of(load->values[0] + "," + load->values[1], path, "capacitive_load_unit");

  library.slew_lower_rise = number_of(group, "slew_lower_threshold_pct_rise", path) / 100;
  library.slew_upper_rise = number_of(group, "slew_upper_threshold_pct_rise", path) / 100;
  library.slew_lower_fall = number_of(group, "slew_lower_threshold_pct_fall", path) / 100;
  library.slew_upper_fall = number_of(group, "slew_upper_threshold_pct_fall", path) / 100;
  library.input_threshold = number_of(group, "input_threshold_pct_rise", path) / 100;
  library.output_threshold = number_of(group, "output_threshold_pct_rise", path) / 100;
  library.input_threshold_fall = number_of(group, "input_threshold_pct_fall", path) / 100;
  library.output_threshold_fall = number_of(group, "output_threshold_pct_fall", path) / 100;
  library.slew_derate = number_of(group, "slew_derate_from_library", path);

  for (const liberty::Group *cell_group : group.groups_of("cell")) {
    if (cell_group->names.size() != 1)
      throw std::runtime_error(path + ":" + std::to_string(cell_group->line) + ": a cell without one name");
    LibertyCell cell;
    cell.name = cell_group->names[0];
    for (const liberty::Group *pin_group : cell_group->groups_of("pin")) {
      std::string where = path + ":" + std::to_string(pin_group->line);
      if (pin_group->names.size() != 1)
        throw std::runtime_error(where + ": a pin without one name");
      LibertyPin pin;
      pin.name = pin_group->names[0];
      where += ": " + cell.name + "/" + pin.name;
      const liberty::Attribute *direction = pin_group->attribute("direction");
      pin.direction = direction && direction->values.size() == 1 ? direction->values[0] : "";
      const liberty::Attribute *function = pin_group->attribute("function");
      pin.function = function && function->values.size() == 1 ? function->values[0] : "";
      if (pin.direction == "input") {
        pin.rise_capacitance = number_of(*pin_group, "rise_capacitance", where) * load_unit;
        pin.fall_capacitance = number_of(*pin_group, "fall_capacitance", where) * load_unit;
      }
      for (const liberty::Group *timing : pin_group->groups_of("timing")) {
        std::string at = path + ":" + std::to_string(timing->line) + ": " + cell.name + "/" + pin.name;
        TimingArc arc;
        const liberty::Attribute *related = timing->attribute("related_pin");
        const liberty::Attribute *sense = timing->attribute("timing_sense");
        const liberty::Attribute *when = timing->attribute("when");
        if (!related || related->values.size() != 1 || !sense || sense->values.size() != 1)
          throw std::runtime_error(at + ": a timing group needs related_pin and timing_sense");
        arc.related_pin = related->values[0];
        arc.timing_sense = sense->values[0];
        arc.when = when && when->values.size() == 1 ? when->values[0] : "";
        at += " from " + arc.related_pin;
        arc.cell_rise = table_of(*timing, "cell_rise", time_unit, at);
        arc.cell_fall = table_of(*timing, "cell_fall", time_unit, at);
        arc.rise_transition = table_of(*timing, "rise_transition", time_unit, at);
        arc.fall_transition = table_of(*timing, "fall_transition", time_unit, at);
        for (Table *table : {&arc.cell_rise, &arc.cell_fall, &arc.rise_transition, &arc.fall_transition})
          for (double &value : table->index_2)
            value *= load_unit;
        pin.arcs.push_back(arc);
      }
      cell.pins[pin.name] = pin;
    }
    library.cells[cell.name] = cell;
  }
  if (library.cells.empty())
    throw std::runtime_error(path + ": no cells");
  return library;
}

namespace {

bool conjunction_holds(const std::string &when, const std::string &conjunction,
                       const std::map<std::string, int> &ties) {
  std::istringstream terms(conjunction);
  std::string term;
  bool holds = true, any = false;
  while (std::getline(terms, term, '&')) {
    bool negated = !term.empty() && term[0] == '!';
    std::string pin = negated ? term.substr(1) : term;
    if (pin.empty() || pin.find_first_of("!|() ^") != std::string::npos)
      throw std::runtime_error("when \"" + when + "\": cannot read the term '" + term + "'");
    auto tie = ties.find(pin);
    if (tie == ties.end())
      throw std::runtime_error("when \"" + when + "\": pin " + pin + " is not tied");
    holds = holds && (tie->second != 0) != negated;
    any = true;
  }
  if (!any)
    throw std::runtime_error("when \"" + when + "\" has no terms");
  return holds;
}

}  // namespace

bool when_holds(const std::string &when, const std::map<std::string, int> &ties) {
  if (when.find('|') == std::string::npos)
    return conjunction_holds(when, when, ties);
  std::istringstream parts(when);
  std::string part;
  bool holds = false;
  while (std::getline(parts, part, '|')) {
    if (part.size() < 3 || part.front() != '(' || part.back() != ')')
      throw std::runtime_error("when \"" + when + "\": cannot read the term '" + part + "'");
    holds = conjunction_holds(when, part.substr(1, part.size() - 2), ties) || holds;
  }
  if (when.back() == '|')
    throw std::runtime_error("when \"" + when + "\": cannot read the term ''");
  return holds;
}

const TimingArc &arc_for(const TimingLibrary &library, const std::string &cell, const std::string &output,
                         const std::string &related, const std::map<std::string, int> &ties) {
  const LibertyPin &pin = library.pin(cell, output);
  std::string arc_name = cell + " " + related + " to " + output + " with " + ties_text(ties);

  // the ties must leave the output following the related pin
  std::map<std::string, int> levels = ties;
  for (const auto &[name, input] : library.cell(cell).pins)
    if (input.direction == "input" && name != related && !ties.count(name))
      throw std::runtime_error(library.path + ": " + arc_name + ": input " + name + " is neither switching nor tied");
  levels[related] = 0;
  bool low = function_value(pin.function, levels);
  levels[related] = 1;
  if (low == function_value(pin.function, levels))
    throw std::runtime_error(library.path + ": " + arc_name + ": the tied inputs hold the output still, so no arc "
                             "applies");

  const TimingArc *found = nullptr, *fallback = nullptr;
  bool conditional = false;
  for (const TimingArc &arc : pin.arcs) {
    if (arc.related_pin != related)
      continue;
    if (arc.when.empty()) {
      fallback = &arc;
      continue;
    }
    conditional = true;
    if (!when_holds(arc.when, ties))
      continue;
    if (found)
      throw std::runtime_error(library.path + ": " + arc_name + ": two conditional arcs apply");
    found = &arc;
  }
  if (found)
    return *found;
  if (!conditional && fallback)
    return *fallback;
  throw std::runtime_error(library.path + ": " + arc_name + ": no arc applies");
}

}  // namespace pecan

// The reader works line by line, as OpenRCX writes one entry a line. Names
// are mapped through *NAME_MAP as they are read, each net is collected from its
// *CONN, *CAP and *RES sections, and at *END the net is checked: total
// capacitance, exactly one driver and a resistor tree that spans every node.
#include "rc/spef.h"

#include <cctype>
#include <cmath>
#include <map>
#include <numeric>
#include <optional>
#include <set>
#include <sstream>
#include <stdexcept>
#include <unordered_map>

#include "text/text.h"

namespace pecan {

namespace {

using Words = std::vector<std::string>;

enum class Section { start, header, name_map, ports, power, net, conn, cap, res, between };

struct UnitLine {
  double SpefUnits::*field;
  std::map<std::string, double> scales;
};

// MOHM is read as megaohm, next to KOHM. The standard itself stops at KOHM.
const std::map<std::string, UnitLine> &unit_lines() {
  static const std::map<std::string, UnitLine> lines = {
      {"*T_UNIT", {&SpefUnits::time, {{"NS", 1e-9}, {"PS", 1e-12}, {"US", 1e-6}}}},
      {"*C_UNIT", {&SpefUnits::capacitance, {{"FF", 1e-15}, {"PF", 1e-12}, {"NF", 1e-9}, {"UF", 1e-6}}}},
      {"*R_UNIT", {&SpefUnits::resistance, {{"OHM", 1}, {"KOHM", 1e3}, {"MOHM", 1e6}}}},
      {"*L_UNIT", {&SpefUnits::inductance, {{"HENRY", 1}, {"MH", 1e-3}, {"UH", 1e-6}}}},
  };
  return lines;
}

const std::set<std::string> ignored_header = {"*DESIGN",  "*DATE",        "*VENDOR",       "*PROGRAM",
                                              "*VERSION", "*DESIGN_FLOW", "*BUS_DELIMITER"};

Words split_words(const std::string &line) {
  std::istringstream in(line.substr(0, line.find("//")));
  Words words;
  std::string word;
  while (in >> word)
    words.push_back(word);
  return words;
}

bool is_keyword(const std::string &word) {
  return word.size() > 1 && word[0] == '*' && std::isalpha(static_cast<unsigned char>(word[1]));
}

bool all_digits(const std::string &text) {
  if (text.empty())
    return false;
  for (char c : text)
    if (!std::isdigit(static_cast<unsigned char>(c)))
      return false;
  return true;
}

std::string upper(std::string text) {
  for (char &c : text)
    c = static_cast<char>(std::toupper(static_cast<unsigned char>(c)));
  return text;
}

std::string femtofarads(double farads) {
  std::ostringstream text;
  text.precision(4);
  text << farads * 1e15 << " fF";
  return text.str();
}

struct UnionFind {
  std::vector<std::size_t> parent;

  explicit UnionFind(std::size_t count) : parent(count) { std::iota(parent.begin(), parent.end(), 0); }

  std::size_t find(std::size_t k) {
    while (parent[k] != k)
      k = parent[k] = parent[parent[k]];
    return k;
  }

  // false when a and b were joined already
  bool join(std::size_t a, std::size_t b) {
    a = find(a);
    b = find(b);
    if (a == b)
      return false;
    parent[a] = b;
    return true;
  }
};

struct Driver {
  std::size_t node = 0;
  int line = 0;
};

struct Draft {
  RcNetwork net;
  int line = 0;                                      // the *D_NET line
  double total = 0;                                  // farads
  bool connected = false;                            // *CONN seen
  std::vector<int> node_lines;                       // where each node is first named
  std::vector<bool> named;                           // in *CONN or *CAP, not only in *RES
  std::vector<int> resistor_lines;
  std::vector<Driver> drivers;
  std::unordered_map<std::string, std::size_t> index;
};

class Reader {
 public:
  explicit Reader(const std::string &origin) : origin_(origin) {}
  void read(const std::string &text);

  SpefUnits units;
  std::vector<RcNetwork> nets;

 private:
  [[noreturn]] void fail(const std::string &message) const { fail_at(line_, message); }
  [[noreturn]] void fail_at(int line, const std::string &message) const;
  double number(const std::string &word) const;
  double scaled(const std::string &word, double unit) const;
  std::string mapped(const std::string &word) const;
  void require_units() const;

  void dispatch(const Words &words);
  void keyword(const Words &words);
  void header(const Words &words);
  void unit(const Words &words);
  void entry(const Words &words);
  void name_map_entry(const Words &words);
  void port_entry(const Words &words);
  void trailing_fields(const Words &words, std::size_t first) const;

  void open_net(const Words &words);
  void net_section(const Words &words);
  void conn_entry(const Words &words);
  void cap_entry(const Words &words);
  void res_entry(const Words &words);
  void close_net();
  std::size_t add_node(const std::string &name);
  std::size_t node(const std::string &word);
  bool internal(const std::string &name) const;
  void check_total() const;
  void pick_driver();
  void check_tree() const;

  std::string origin_;
  int line_ = 0;
  Section section_ = Section::start;
  std::string delimiter_ = ":";
  std::map<std::string, std::string> names_;   // *NAME_MAP index to name
  std::map<std::string, int> net_lines_;       // *D_NET line of every net so far
  std::optional<Draft> draft_;
};

void Reader::fail_at(int line, const std::string &message) const {
  std::string where = origin_ + ":" + std::to_string(line) + ": ";
  if (draft_)
    where += "net '" + draft_->net.name + "': ";
  throw std::runtime_error(where + message);
}

double Reader::number(const std::string &word) const {
  double value = 0;
  if (!parse_field(word, value))
    fail("garbled number '" + word + "'");
  return value;
}

double Reader::scaled(const std::string &word, double unit) const {
  double value = number(word);
  if (value < 0)
    fail("negative value '" + word + "'");
  return value * unit;
}

std::string Reader::mapped(const std::string &word) const {
  if (word.size() < 2 || word[0] != '*')
    return word;
  std::size_t end = word.find(delimiter_);
  std::string key = word.substr(1, end == std::string::npos ? std::string::npos : end - 1);
  auto found = names_.find(key);
  if (found == names_.end())
    fail("name '*" + key + "' is not in *NAME_MAP");
  return end == std::string::npos ? found->second : found->second + word.substr(end);
}

void Reader::require_units() const {
  if (units.capacitance == 0)
    fail("no *C_UNIT in the header");
  if (units.resistance == 0)
    fail("no *R_UNIT in the header");
}

void Reader::read(const std::string &text) {
  std::istringstream in(text);
  std::string text_line;
  while (std::getline(in, text_line)) {
    ++line_;
    Words words = split_words(text_line);
    if (!words.empty())
      dispatch(words);
  }

  if (section_ == Section::start)
    fail("no *SPEF line");
  if (draft_)
    fail_at(draft_->line, "no *END");
  require_units();
}

void Reader::dispatch(const Words &words) {
  const std::string &key = words[0];
  if (section_ == Section::start) {
    if (key != "*SPEF")
      fail("the file does not begin with *SPEF");
    section_ = Section::header;
    return;
  }

  // coordinates of a *CONN pin, as OpenRCX writes them
  if (section_ == Section::conn && key == "*N")
    return;

  // *P and *I open entries, not sections
  bool pin = key == "*P" || key == "*I";
  if (is_keyword(key) && !(section_ == Section::conn && pin))
    keyword(words);
  else
    entry(words);
}

void Reader::keyword(const Words &words) {
  const std::string &key = words[0];
  if (key == "*D_NET")
    return open_net(words);
  if (key == "*CONN" || key == "*CAP" || key == "*RES")
    return net_section(words);
  if (key == "*END")
    return close_net();

  if (draft_ || !net_lines_.empty())
    fail("unexpected keyword " + key);
  if (key == "*NAME_MAP")
    section_ = Section::name_map;
  else if (key == "*PORTS")
    section_ = Section::ports;
  else if (key == "*POWER_NETS" || key == "*GROUND_NETS")
    section_ = Section::power;
  else
    header(words);
}

void Reader::header(const Words &words) {
  const std::string &key = words[0];
  if (ignored_header.count(key))
    return;
  if (unit_lines().count(key))
    return unit(words);
  if (key != "*DIVIDER" && key != "*DELIMITER")
    fail("unknown keyword " + key);

  if (words.size() != 2 || words[1].size() != 1)
    fail(key + " must give one character");
  if (key == "*DELIMITER")
    delimiter_ = words[1];
}

void Reader::unit(const Words &words) {
  const std::string &key = words[0];
  const UnitLine &table = unit_lines().at(key);
  if (words.size() != 3)
    fail(key + " must give a multiplier and a unit");
  double multiplier = number(words[1]);
  if (multiplier <= 0)
    fail(key + " multiplier '" + words[1] + "' is not positive");
  auto scale = table.scales.find(upper(words[2]));
  if (scale == table.scales.end())
    fail("unknown unit '" + words[2] + "' in " + key);
  if (units.*table.field != 0)
    fail("second " + key);
  units.*table.field = multiplier * scale->second;
}

void Reader::entry(const Words &words) {
  switch (section_) {
    case Section::name_map: return name_map_entry(words);
    case Section::ports: return port_entry(words);
    case Section::power: return;
    case Section::conn: return conn_entry(words);
    case Section::cap: return cap_entry(words);
    case Section::res: return res_entry(words);
    default: fail("unexpected line beginning '" + words[0] + "'");
  }
}

void Reader::name_map_entry(const Words &words) {
  const std::string &key = words[0];
  if (words.size() != 2 || key[0] != '*' || !all_digits(key.substr(1)))
    fail("a *NAME_MAP entry must be '*index name'");
  if (!names_.emplace(key.substr(1), words[1]).second)
    fail("name " + key + " is mapped twice");
}

void Reader::port_entry(const Words &words) {
  if (words.size() < 2)
    fail("a *PORTS entry must give a name and a direction");
  std::string name = mapped(words[0]);
  const std::string &direction = words[1];
  if (direction != "I" && direction != "O" && direction != "B")
    fail("port '" + name + "' has direction '" + direction + "', not I, O or B");
  trailing_fields(words, 2);
}

// *C x y, *L load and *D cell, which the RC network does not use
void Reader::trailing_fields(const Words &words, std::size_t first) const {
  std::size_t k = first;
  while (k < words.size()) {
    const std::string &field = words[k];
    std::size_t count = field == "*C" ? 2 : field == "*L" || field == "*D" ? 1 : 0;
    if (count == 0 || k + count >= words.size())
      fail("garbled field '" + field + "'");
    if (field != "*D")
      for (std::size_t j = 1; j <= count; ++j)
        number(words[k + j]);
    k += count + 1;
  }
}

void Reader::open_net(const Words &words) {
  if (draft_)
    fail_at(draft_->line, "no *END");
  require_units();
  if (words.size() != 3)
    fail("*D_NET must give a net name and its total capacitance");

  std::string name = mapped(words[1]);
  auto seen = net_lines_.find(name);
  if (seen != net_lines_.end())
    fail("net '" + name + "': second *D_NET, the first is at line " + std::to_string(seen->second));
  net_lines_[name] = line_;

  draft_.emplace();
  draft_->net.name = name;
  draft_->line = line_;
  draft_->total = scaled(words[2], units.capacitance);
  section_ = Section::net;
}

void Reader::net_section(const Words &words) {
  const std::string &key = words[0];
  if (!draft_)
    fail(key + " outside a *D_NET");
  if (words.size() != 1)
    fail("garbled " + key + " line");

  if (key == "*CONN") {
    if (draft_->connected)
      fail("second *CONN");
    draft_->connected = true;
    section_ = Section::conn;
    return;
  }
  if (!draft_->connected)
    fail(key + " before *CONN");
  section_ = key == "*CAP" ? Section::cap : Section::res;
}

void Reader::conn_entry(const Words &words) {
  if (words.size() < 3)
    fail("a *CONN entry must give a pin and a direction");
  bool port = words[0] == "*P";
  std::string name = mapped(words[1]);
  const std::string &direction = words[2];
  if (direction != "I" && direction != "O" && direction != "B")
    fail("pin '" + name + "' has direction '" + direction + "', not I, O or B");
  if (direction == "B")
    fail("bidirectional pin '" + name + "' is not supported");
  if (!port && name.find(delimiter_) == std::string::npos)
    fail("instance pin '" + name + "' has no '" + delimiter_ + "'");
  if (draft_->index.count(name))
    fail("pin '" + name + "' is named twice in *CONN");
  trailing_fields(words, 3);

  // an input port drives the net, an output port receives it
  std::size_t node = add_node(name);
  if (port == (direction == "I"))
    draft_->drivers.push_back({node, line_});
  else
    draft_->net.sinks.push_back(node);
}

void Reader::cap_entry(const Words &words) {
  if (words.size() == 4)
    fail("coupling capacitors are not supported yet");
  if (words.size() != 3 || !all_digits(words[0]))
    fail("a *CAP entry must be 'index node capacitance'");
  std::size_t at = node(words[1]);
  draft_->named[at] = true;
  draft_->net.capacitors.push_back({at, scaled(words[2], units.capacitance)});
}

void Reader::res_entry(const Words &words) {
  if (words.size() != 4 || !all_digits(words[0]))
    fail("a *RES entry must be 'index node node resistance'");
  std::size_t a = node(words[1]);
  std::size_t b = node(words[2]);
  double ohms = scaled(words[3], units.resistance);
  if (!(ohms > 0))
    fail("resistor between '" + draft_->net.nodes[a] + "' and '" + draft_->net.nodes[b] + "' has no resistance");
  draft_->net.resistors.push_back({a, b, ohms});
  draft_->resistor_lines.push_back(line_);
}

std::size_t Reader::add_node(const std::string &name) {
  std::size_t k = draft_->net.nodes.size();
  draft_->index[name] = k;
  draft_->net.nodes.push_back(name);
  draft_->node_lines.push_back(line_);
  draft_->named.push_back(section_ == Section::conn);
  return k;
}

std::size_t Reader::node(const std::string &word) {
  std::string name = mapped(word);
  auto found = draft_->index.find(name);
  if (found != draft_->index.end())
    return found->second;
  if (!internal(name))
    fail("node '" + name + "' is neither in *CONN nor an internal node of the net");
  return add_node(name);
}

// net:N
bool Reader::internal(const std::string &name) const {
  std::string prefix = draft_->net.name + delimiter_;
  return name.compare(0, prefix.size(), prefix) == 0 && all_digits(name.substr(prefix.size()));
}

void Reader::close_net() {
  if (!draft_)
    fail("*END outside a *D_NET");
  for (std::size_t k = 0; k < draft_->named.size(); ++k)
    if (!draft_->named[k])
      fail_at(draft_->node_lines[k], "node '" + draft_->net.nodes[k] + "' is named only in *RES");
  check_total();
  pick_driver();
  check_tree();
  nets.push_back(std::move(draft_->net));
  draft_.reset();
  section_ = Section::between;
}

void Reader::check_total() const {
  double sum = 0;
  for (const GroundCapacitor &capacitor : draft_->net.capacitors)
    sum += capacitor.farads;
  if (std::abs(sum - draft_->total) > 0.01 * draft_->total)
    fail_at(draft_->line, "*D_NET total " + femtofarads(draft_->total) + " is not within 1% of the " +
                              femtofarads(sum) + " of its capacitors");
}

void Reader::pick_driver() {
  const std::vector<Driver> &drivers = draft_->drivers;
  const std::vector<std::string> &nodes = draft_->net.nodes;
  if (drivers.empty())
    fail_at(draft_->line, "no driver in *CONN");
  if (drivers.size() > 1)
    fail_at(drivers[1].line,
            "two drivers, '" + nodes[drivers[0].node] + "' and '" + nodes[drivers[1].node] + "'");
  draft_->net.driver = drivers[0].node;
}

void Reader::check_tree() const {
  const RcNetwork &net = draft_->net;
  std::size_t count = net.nodes.size();

  // every node on a resistor
  std::vector<std::size_t> degree(count, 0);
  for (const Resistor &resistor : net.resistors) {
    ++degree[resistor.a];
    ++degree[resistor.b];
  }
  for (std::size_t k = 0; k < count; ++k)
    if (degree[k] == 0 && count > 1)
      fail_at(draft_->node_lines[k], "node '" + net.nodes[k] + "' is not reached by any resistor");

  // no loop, then one tree
  UnionFind trees(count);
  for (std::size_t k = 0; k < net.resistors.size(); ++k) {
    const Resistor &resistor = net.resistors[k];
    if (!trees.join(resistor.a, resistor.b))
      fail_at(draft_->resistor_lines[k],
              "resistor loop closed between '" + net.nodes[resistor.a] + "' and '" + net.nodes[resistor.b] + "'");
  }
  for (std::size_t k = 0; k < count; ++k)
    if (trees.find(k) != trees.find(net.driver))
      fail_at(draft_->node_lines[k],
              "node '" + net.nodes[k] + "' is not connected to the driver '" + net.nodes[net.driver] + "'");
}

}  // namespace

std::vector<RcNetwork> parse_spef(const std::string &text, const std::string &origin) {
  Reader reader(origin);
  reader.read(text);
  return std::move(reader.nets);
}

std::vector<RcNetwork> read_spef(const std::string &path) {
  return parse_spef(read_text_file(path), path);
}

RcNetwork read_spef_net(const std::string &path, const std::string &net) {
  std::vector<RcNetwork> networks = read_spef(path);
  for (const RcNetwork &network : networks)
    if (network.name == net)
      return network;
  std::string names;
  for (const RcNetwork &network : networks)
    names += (names.empty() ? "" : ", ") + network.name;
  throw std::runtime_error(path + ": no net " + net + " (the file holds " + (names.empty() ? "none" : names) + ")");
}

SpefUnits spef_units(const std::string &text, const std::string &origin) {
  Reader reader(origin);
  reader.read(text);
  return reader.units;
}

}  // namespace pecan

#include "rc/magic.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <functional>
#include <limits>
#include <queue>
#include <sstream>
#include <stdexcept>

#include "rc/transient.h"
#include "text/text.h"

namespace pecan {

namespace fs = std::filesystem;

namespace {

std::string at(const std::string &file, int line) { return file + ":" + std::to_string(line); }

// Words of a line; a "quoted" word loses its quotes. A quote left open throws.
std::vector<std::string> words_of(const std::string &line, const std::string &where) {
  std::vector<std::string> words;
  std::size_t i = 0, n = line.size();
  while (i < n) {
    while (i < n && std::isspace(static_cast<unsigned char>(line[i])))
      ++i;
    if (i >= n)
      break;
    if (line[i] == '"') {
      std::size_t close = line.find('"', i + 1);
      if (close == std::string::npos)
        throw std::runtime_error(where + ": a quoted name is not closed");
      words.push_back(line.substr(i + 1, close - i - 1));
      i = close + 1;
    } else {
      std::size_t end = i;
      while (end < n && !std::isspace(static_cast<unsigned char>(line[end])))
        ++end;
      words.push_back(line.substr(i, end - i));
      i = end;
    }
  }
  return words;
}

std::vector<std::string> plain_words(const std::string &line) {
  std::istringstream in(line);
  std::vector<std::string> words;
  std::string word;
  while (in >> word)
    words.push_back(word);
  return words;
}

double number_at(const std::vector<std::string> &words, std::size_t k, const std::string &where,
                 const std::string &what) {
  double value = 0;
  if (k >= words.size() || !parse_field(words[k], value))
    throw std::runtime_error(where + ": " + what + " is missing or not a number");
  return value;
}

long integer_at(const std::vector<std::string> &words, std::size_t k, const std::string &where,
                const std::string &what) {
  double value = number_at(words, k, where, what);
  if (value != std::floor(value) || std::fabs(value) > 1e15)
    throw std::runtime_error(where + ": " + what + " is not a whole number");
  return static_cast<long>(value);
}

bool same_scale(const MagicScale &a, const MagicScale &b) {
  return a.rscale == b.rscale && a.cscale == b.cscale && a.lscale == b.lscale;
}

MagicScale read_scale(const std::vector<std::string> &words, const std::string &where) {
  MagicScale scale;
  if (words.size() != 4)
    throw std::runtime_error(where + ": the scale line must give rscale, cscale and lscale");
  scale.rscale = number_at(words, 1, where, "rscale");
  scale.cscale = number_at(words, 2, where, "cscale");
  scale.lscale = number_at(words, 3, where, "lscale");
  if (!(scale.rscale > 0) || !(scale.cscale > 0) || !(scale.lscale > 0))
    throw std::runtime_error(where + ": the scale line's figures must be positive");
  return scale;
}

// Lines of a technology file with its includes expanded in place; each keeps
// its file and line.
struct TechLine {
  std::string text, where;
};

void tech_lines(const std::string &path, std::vector<TechLine> &out, int depth) {
  if (depth > 8)
    throw std::runtime_error(path + ": includes nest more than eight deep");
  std::istringstream in(read_text_file(path));
  std::string line;
  int number = 0;
  while (std::getline(in, line)) {
    ++number;
    std::string trimmed = trim(line);
    if (trimmed.empty() || trimmed[0] == '#')
      continue;
    std::vector<std::string> words = plain_words(trimmed);
    if (words[0] == "include") {
      if (words.size() != 2)
        throw std::runtime_error(at(path, number) + ": include names one file");
      fs::path name = fs::path(path).parent_path() / words[1];
      if (!fs::exists(name) && fs::exists(name.string() + ".tech"))
        name = name.string() + ".tech";
      tech_lines(name.string(), out, depth + 1);
      continue;
    }
    out.push_back({trimmed, at(path, number)});
  }
}

bool variant_listed(const std::string &list, const std::string &variant) {
  // "(),(hrhc)" or "*"
  if (list == "*")
    return true;
  std::size_t start = 0;
  while (start <= list.size()) {
    std::size_t comma = list.find(',', start);
    std::string item = list.substr(start, comma == std::string::npos ? std::string::npos : comma - start);
    if (item == variant)
      return true;
    if (comma == std::string::npos)
      break;
    start = comma + 1;
  }
  return false;
}

}  // namespace

double MagicRules::wire_cap_per_um(const std::string &type, double width_um) const {
  auto plane = plane_of_type.find(type);
  if (plane == plane_of_type.end())
    throw std::runtime_error("Magic style " + style + ": no type " + type);
  auto area = area_cap.find(plane->second);
  auto edge = perimeter_cap.find(plane->second);
  if (area == area_cap.end() || edge == perimeter_cap.end())
    throw std::runtime_error("Magic style " + style + ": plane " + plane->second + " of type " + type +
                             " has no defaultareacap or no defaultperimeter");
  return area->second * width_um + 2 * edge->second;
}

MagicRules read_magic_rules(const std::string &tech_path, const std::string &style) {
  std::size_t open = style.find('(');
  if (open == std::string::npos || style.back() != ')' || open == 0)
    throw std::runtime_error("Magic style '" + style + "' is not NAME(VARIANT)");
  std::string base = style.substr(0, open), variant = style.substr(open);

  std::vector<TechLine> lines;
  tech_lines(tech_path, lines, 0);
  MagicRules rules;
  rules.style = style;
  std::string section;
  bool in_style = false, style_found = false, units = false;
  std::string active;   // the variants line in force
  for (const TechLine &line : lines) {
    std::vector<std::string> words = plain_words(line.text);
    if (section.empty()) {
      section = words[0];
      continue;
    }
    if (words[0] == "end" && words.size() == 1) {
      section.clear();
      in_style = false;
      continue;
    }
    if (section == "types") {
      if (words.size() != 2)
        throw std::runtime_error(line.where + ": a types line gives a plane and its type names");
      if (words[0][0] == '-')
        continue;   // not an electrical type
      std::string canonical = words[1].substr(0, words[1].find(','));
      rules.plane_of_type[canonical] = words[0];
    } else if (section == "extract") {
      if (words[0] == "style") {
        in_style = words.size() >= 2 && words[1] == base;
        if (in_style) {
          if (words.size() != 4 || words[2] != "variants" || !variant_listed(words[3], variant))
            throw std::runtime_error(line.where + ": style " + base + " has no variant " + variant);
          style_found = true;
          active = "*";
        }
        continue;
      }
      if (!in_style)
        continue;
      if (words[0] == "variants") {
        if (words.size() != 2)
          throw std::runtime_error(line.where + ": a variants line gives one list");
        active = words[1];
        continue;
      }
      if (!variant_listed(active, variant))
        continue;
      if (words[0] == "units") {
        if (words.size() != 2 || words[1] != "microns")
          throw std::runtime_error(line.where + ": PECAN reads extraction rules in microns only");
        units = true;
      } else if (words[0] == "contact" && words.size() >= 3) {
        std::stringstream types(words[1]);
        std::string type;
        while (std::getline(types, type, ','))
          rules.contacts.insert(type);
      } else if ((words[0] == "defaultareacap" || words[0] == "defaultperimeter") && words.size() == 4) {
        double value = number_at(words, 3, line.where, words[0] + "'s capacitance");
        auto &table = words[0] == "defaultareacap" ? rules.area_cap : rules.perimeter_cap;
        auto found = table.find(words[2]);
        if (found != table.end() && found->second != value)
          throw std::runtime_error(line.where + ": plane " + words[2] + " has a second " + words[0]);
        table[words[2]] = value;
      }
    }
  }
  if (!style_found)
    throw std::runtime_error(tech_path + ": no extract style " + base);
  if (!units)
    throw std::runtime_error(tech_path + ": style " + style + " does not say \"units microns\"");
  if (rules.plane_of_type.empty())
    throw std::runtime_error(tech_path + ": no types section");
  return rules;
}

std::vector<MagicRect> read_mag(const std::string &path, const MagicRules &rules, double internal_per_lambda) {
  static const std::set<std::string> skipped = {"checkpaint", "labels", "properties", "end", "error_p",
                                                "error_s", "error_ps", "comment"};
  std::istringstream in(read_text_file(path));
  std::string line;
  int number = 0;
  std::string layer;
  bool paint = false, header = false;
  std::vector<MagicRect> rects;
  double lambda_per_unit = 1;   // a .mag without magscale is in lambda
  bool any_rect = false;
  while (std::getline(in, line)) {
    ++number;
    std::string where = at(path, number);
    std::vector<std::string> words = words_of(line, where);
    if (words.empty())
      continue;
    if (words[0] == "magscale") {
      if (any_rect || words.size() != 3)
        throw std::runtime_error(where + ": a magscale line gives two figures, before any rect");
      double n = number_at(words, 1, where, "magscale's first figure"), d = number_at(words, 2, where, "magscale's second figure");
      if (!(n > 0) || !(d > 0))
        throw std::runtime_error(where + ": magscale's figures must be positive");
      lambda_per_unit = n / d;
      continue;
    }
    if (number == 1) {
      if (words[0] != "magic")
        throw std::runtime_error(where + ": not a Magic layout (no 'magic' line)");
      header = true;
      continue;
    }
    if (words[0] == "<<") {
      if (words.size() != 3 || words[2] != ">>")
        throw std::runtime_error(where + ": garbled section line");
      layer = words[1];
      paint = !skipped.count(layer);
      if (paint && !rules.plane_of_type.count(layer))
        throw std::runtime_error(where + ": unknown layer " + layer + " for the rules of style " + rules.style);
      continue;
    }
    if (words[0] == "rect") {
      if (words.size() != 5)
        throw std::runtime_error(where + ": a rect line gives four coordinates");
      any_rect = true;
      double scale = lambda_per_unit * internal_per_lambda;
      auto internal = [&](std::size_t k, const char *what) {
        double value = static_cast<double>(integer_at(words, k, where, what)) * scale;
        if (std::fabs(value - std::round(value)) > 1e-9)
          throw std::runtime_error(where + ": a coordinate off Magic's internal grid");
        return static_cast<long>(std::llround(value));
      };
      MagicRect rect{layer, internal(1, "x1"), internal(2, "y1"), internal(3, "x2"), internal(4, "y2")};
      if (rect.x2 <= rect.x1 || rect.y2 <= rect.y1)
        throw std::runtime_error(where + ": a rect without area");
      if (paint)
        rects.push_back(rect);
      else if (layer.empty())
        throw std::runtime_error(where + ": a rect before any layer");
    }
  }
  if (!header)
    throw std::runtime_error(path + ": empty layout");
  return rects;
}

namespace {

struct ExtCell {
  MagicScale scale;
  std::vector<std::string> ports;               // of this cell, with their lines
  std::vector<int> port_lines;
  std::map<std::string, double> node_farads;    // attofarads, scaled
  std::vector<std::pair<std::string, std::string>> joins;   // equiv and merge
  std::vector<std::pair<std::string, double>> merge_farads; // the first name of a merge and its change
  struct Cap {
    std::string a, b;
    double farads;
  };
  std::vector<Cap> caps;
  std::vector<std::pair<std::string, std::string>> uses;    // cell, instance
  std::set<std::string> substrate;
  std::string style;
  int style_line = 0;
};

ExtCell read_ext(const std::string &path) {
  static const std::set<std::string> ignored = {"timestamp", "version", "tech", "resistclasses",
                                                "abstract", "attr", "parameters", "killnode", "distance"};
  std::istringstream in(read_text_file(path));
  std::string line;
  int number = 0;
  bool scaled = false;
  ExtCell cell;
  auto need_scale = [&](const std::string &where, const std::string &key) {
    if (!scaled)
      throw std::runtime_error(where + ": " + key + " line before the scale line");
  };
  while (std::getline(in, line)) {
    ++number;
    std::string where = at(path, number);
    std::vector<std::string> words = words_of(line, where);
    if (words.empty())
      continue;
    const std::string &key = words[0];
    if (key == "scale") {
      MagicScale scale = read_scale(words, where);
      if (scaled && !same_scale(scale, cell.scale))
        throw std::runtime_error(where + ": a second scale line that differs from the first");
      cell.scale = scale;
      scaled = true;
    } else if (key == "style") {
      if (words.size() != 2)
        throw std::runtime_error(where + ": a style line names one style");
      cell.style = words[1];
      cell.style_line = number;
    } else if (ignored.count(key)) {
      continue;
    } else if (key == "use") {
      if (words.size() < 3)
        throw std::runtime_error(where + ": a use line names a cell and an instance");
      cell.uses.push_back({words[1], words[2]});
    } else if (key == "port") {
      need_scale(where, key);
      if (words.size() != 8)
        throw std::runtime_error(where + ": a port line gives name, number, rectangle and layer");
      cell.ports.push_back(words[1]);
      cell.port_lines.push_back(number);
    } else if (key == "node" || key == "substrate") {
      need_scale(where, key);
      if (words.size() < 7)
        throw std::runtime_error(where + ": a " + key + " line gives name, R, C, position and type");
      double farads = number_at(words, 3, where, "the node's capacitance") * cell.scale.cscale * 1e-18;
      cell.node_farads[words[1]] += farads;
      if (key == "substrate")
        cell.substrate.insert(words[1]);
    } else if (key == "equiv") {
      if (words.size() != 3)
        throw std::runtime_error(where + ": an equiv line names two nodes");
      cell.joins.push_back({words[1], words[2]});
    } else if (key == "merge") {
      need_scale(where, key);
      if (words.size() < 3)
        throw std::runtime_error(where + ": a merge line names two nodes");
      cell.joins.push_back({words[1], words[2]});
      if (words.size() > 3)
        cell.merge_farads.push_back({words[1], number_at(words, 3, where, "the merge's capacitance") *
                                                   cell.scale.cscale * 1e-18});
    } else if (key == "cap") {
      need_scale(where, key);
      if (words.size() != 4)
        throw std::runtime_error(where + ": a cap line names two nodes and a capacitance");
      cell.caps.push_back({words[1], words[2], number_at(words, 3, where, "the coupling") * cell.scale.cscale * 1e-18});
    } else {
      throw std::runtime_error(where + ": unknown line '" + key + "'");
    }
  }
  if (!scaled)
    throw std::runtime_error(at(path, number) + ": no scale line");
  return cell;
}

struct UnionFind {
  std::map<std::string, std::string> parent;
  std::string find(const std::string &name) {
    auto it = parent.find(name);
    if (it == parent.end()) {
      parent[name] = name;
      return name;
    }
    if (it->second == name)
      return name;
    std::string root = find(it->second);
    parent[name] = root;
    return root;
  }
  void join(const std::string &a, const std::string &b) {
    std::string ra = find(a), rb = find(b);
    if (ra != rb)
      parent[std::max(ra, rb)] = std::min(ra, rb);
  }
};

struct ResNode {
  std::string name;
  double x = 0, y = 0;   // internal units
  int line = 0;
};

}  // namespace

MagicNet read_magic_net(const std::string &dir, const std::string &cell_name, const MagicRules &rules,
                        const std::string &net_name) {
  std::string ext_path = dir + "/" + cell_name + ".ext";
  std::string res_path = dir + "/" + cell_name + ".res.ext";
  std::string mag_path = dir + "/" + cell_name + ".mag";
  std::string done_path = dir + "/" + cell_name + ".done";
  double internal_per_lambda = 0;
  if (!fs::exists(done_path))
    throw std::runtime_error("no " + done_path + ": magic/extract_net.tcl did not finish in " + dir +
                             " (its log tells why)");
  {
    std::istringstream in(read_text_file(done_path));
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
      ++number;
      std::vector<std::string> words = plain_words(line);
      if (words.size() == 3 && words[0] == "tech_lambda") {
        double n = number_at(words, 1, at(done_path, number), "tech lambda's first figure");
        double d = number_at(words, 2, at(done_path, number), "tech lambda's second figure");
        if (!(n > 0) || !(d > 0))
          throw std::runtime_error(at(done_path, number) + ": tech lambda's figures must be positive");
        internal_per_lambda = d / n;
      }
    }
    if (!(internal_per_lambda > 0))
      throw std::runtime_error(at(done_path, number) + ": no tech_lambda line; the extraction did not finish");
  }
  ExtCell top = read_ext(ext_path);
  if (top.ports.empty())
    throw std::runtime_error(at(ext_path, 1) + ": cell " + cell_name + " has no port; the driver pin must be one");
  if (top.ports.size() > 1 && std::any_of(top.ports.begin(), top.ports.end(),
                                          [&](const std::string &p) { return p != top.ports[0]; }))
    throw std::runtime_error(at(ext_path, top.port_lines[1]) + ": a second port; only the driver pin may be one");
  std::string port = top.ports[0];
  if (top.style != rules.style)
    throw std::runtime_error(at(ext_path, top.style_line) + ": extracted at style '" + top.style + "', not " +
                             rules.style);

  // the whole hierarchy's nodes, joins and couplings, children prefixed
  UnionFind nodes;
  std::map<std::string, double> node_farads = top.node_farads;
  std::vector<std::pair<std::string, double>> merge_farads = top.merge_farads;
  std::vector<ExtCell::Cap> caps = top.caps;
  std::set<std::string> substrate = top.substrate, instances;
  for (const auto &[a, b] : top.joins)
    nodes.join(a, b);
  std::map<std::string, ExtCell> children;
  for (const auto &[child, instance] : top.uses) {
    if (!children.count(child)) {
      children[child] = read_ext(dir + "/" + child + ".ext");
      if (children[child].style != rules.style)
        throw std::runtime_error(at(dir + "/" + child + ".ext", children[child].style_line) + ": extracted at style '" +
                                 children[child].style + "', not " + rules.style);
    }
    const ExtCell &used = children[child];
    instances.insert(instance);
    std::string prefix = instance + "/";
    for (const auto &[name, farads] : used.node_farads)
      node_farads[prefix + name] += farads;
    for (const auto &[a, b] : used.joins)
      nodes.join(prefix + a, prefix + b);
    for (const auto &[name, farads] : used.merge_farads)
      merge_farads.push_back({prefix + name, farads});
    for (const ExtCell::Cap &cap : used.caps)
      caps.push_back({prefix + cap.a, prefix + cap.b, cap.farads});
    for (const std::string &name : used.substrate)
      substrate.insert(prefix + name);
  }
  std::string root = nodes.find(port);
  auto on_net = [&](const std::string &name) { return nodes.find(name) == root; };
  bool ground_root = false;
  for (const std::string &name : substrate)
    ground_root = ground_root || on_net(name);
  if (ground_root)
    throw std::runtime_error(ext_path + ": the port " + port + " is joined to the substrate");

  MagicNet net;
  for (const auto &[name, farads] : node_farads)
    if (on_net(name))
      net.magic_farads += farads;
  for (const auto &[name, farads] : merge_farads)
    if (on_net(name))
      net.magic_farads += farads;
  for (const ExtCell::Cap &cap : caps) {
    bool a = on_net(cap.a), b = on_net(cap.b);
    if (a == b)
      continue;   // another pair of nets, or both ends on this one
    const std::string &other = a ? cap.b : cap.a;
    bool ground = false;
    for (const std::string &name : substrate)
      ground = ground || nodes.find(name) == nodes.find(other);
    net.magic_farads += cap.farads;
    if (!ground) {
      net.grounded_coupling_farads += cap.farads;
      ++net.grounded_couplings;
    }
  }
  if (!(net.magic_farads > 0))
    throw std::runtime_error(ext_path + ": net " + port + " has no capacitance");

  // the resistor network
  std::istringstream in(read_text_file(res_path));
  std::string line;
  int number = 0;
  bool scaled = false;
  MagicScale scale;
  std::vector<ResNode> rnodes;
  std::map<std::string, int> rnode_count;
  double rnode_farads = 0;
  struct Res {
    std::string a, b;
    double ohms;
    int line;
  };
  std::vector<Res> resistors;
  while (std::getline(in, line)) {
    ++number;
    std::string where = at(res_path, number);
    std::vector<std::string> words = words_of(line, where);
    if (words.empty())
      continue;
    if (words[0] == "scale") {
      MagicScale read = read_scale(words, where);
      if (scaled && !same_scale(read, scale))
        throw std::runtime_error(where + ": a second scale line that differs from the first");
      scale = read;
      scaled = true;
    } else if (words[0] == "rnode") {
      if (!scaled)
        throw std::runtime_error(where + ": rnode line before the scale line");
      if (words.size() != 7)
        throw std::runtime_error(where + ": an rnode line gives name, R, C, position and type");
      double farads = number_at(words, 3, where, "the rnode's capacitance") * scale.cscale * 1e-18;
      rnode_farads += std::fabs(farads);
      if (rnode_farads > rnode_share_limit * net.magic_farads)
        throw std::runtime_error(where + ": the rnodes carry " + std::to_string(rnode_farads * 1e15) +
                                 " fF, more than " + std::to_string(rnode_share_limit * 100) + "% of the net's " +
                                 std::to_string(net.magic_farads * 1e15) +
                                 " fF; PECAN spreads the net's capacitance itself and reads no coupling that "
                                 "extresist puts on rnodes");
      rnodes.push_back({words[1], number_at(words, 4, where, "x"), number_at(words, 5, where, "y"), number});
      ++rnode_count[words[1]];
    } else if (words[0] == "resist") {
      if (!scaled)
        throw std::runtime_error(where + ": resist line before the scale line");
      if (words.size() != 4)
        throw std::runtime_error(where + ": a resist line names two nodes and a resistance");
      double ohms = number_at(words, 3, where, "the resistance") * scale.rscale * 1e-3;
      if (!(ohms > 0))
        throw std::runtime_error(where + ": a resistance that is not positive");
      resistors.push_back({words[1], words[2], ohms, number});
    } else {
      throw std::runtime_error(where + ": unknown line '" + words[0] + "'");
    }
  }
  if (!scaled)
    throw std::runtime_error(at(res_path, number) + ": no scale line");
  net.rnode_farads = rnode_farads;
  if (!same_scale(scale, top.scale))
    throw std::runtime_error(res_path + ": its scale line differs from " + ext_path + "'s");
  double um_per_unit = scale.lscale * 0.01;

  // A cell pin's rnodes are one node: the pin of the cell's netlist. Magic
  // walks into the abstract's pin shapes and repeats the pin's name at each
  // place; the resistors between them are the cell's own metal and drop out,
  // and those from one place to the same neighbour are in parallel.
  auto is_pin = [&](const std::string &name) {
    std::size_t slash = name.find('/');
    return slash != std::string::npos && instances.count(name.substr(0, slash)) > 0;
  };
  {
    std::vector<ResNode> kept;
    std::set<std::string> pin_seen;
    for (const ResNode &node : rnodes)
      if (!is_pin(node.name) || pin_seen.insert(node.name).second)
        kept.push_back(node);
    rnodes = kept;
    std::map<std::pair<std::string, std::string>, std::size_t> pair_of;
    std::vector<Res> combined;
    for (const Res &res : resistors) {
      if (res.a == res.b) {
        if (!is_pin(res.a))
          throw std::runtime_error(at(res_path, res.line) + ": resistor from " + res.a + " to itself");
        continue;
      }
      auto key = std::minmax(res.a, res.b);
      auto found = pair_of.find(key);
      bool pinned = is_pin(res.a) || is_pin(res.b);
      if (found != pair_of.end() && pinned) {
        Res &same = combined[found->second];
        same.ohms = 1 / (1 / same.ohms + 1 / res.ohms);
        continue;
      }
      pair_of[key] = combined.size();
      combined.push_back(res);
    }
    resistors = combined;
  }

  // the tree that holds the port's rnode
  std::map<std::string, std::size_t> index;
  for (std::size_t k = 0; k < rnodes.size(); ++k)
    index[rnodes[k].name] = k;
  std::vector<std::vector<std::size_t>> touching(rnodes.size());
  for (std::size_t r = 0; r < resistors.size(); ++r)
    for (const std::string &end : {resistors[r].a, resistors[r].b}) {
      auto found = index.find(end);
      if (found == index.end())
        throw std::runtime_error(at(res_path, resistors[r].line) + ": resistor end " + end + " has no rnode");
      if (rnode_count[end] > 1 && !is_pin(end))
        throw std::runtime_error(at(res_path, resistors[r].line) + ": resistor end " + end +
                                 " names rnodes at " + std::to_string(rnode_count[end]) +
                                 " places, so the resistor's place is unknown");
      touching[found->second].push_back(r);
    }
  auto port_node = index.find(port);
  if (port_node == index.end())
    throw std::runtime_error(res_path + ": no rnode for the port " + port);
  std::vector<long> parent_res(rnodes.size(), -2);   // -2 unseen, -1 the start
  std::vector<std::size_t> order;
  std::queue<std::size_t> queue;
  queue.push(port_node->second);
  parent_res[port_node->second] = -1;
  while (!queue.empty()) {
    std::size_t k = queue.front();
    queue.pop();
    order.push_back(k);
    for (std::size_t r : touching[k]) {
      if (parent_res[k] == static_cast<long>(r))
        continue;
      std::size_t other = index[resistors[r].a] == k ? index[resistors[r].b] : index[resistors[r].a];
      if (parent_res[other] != -2)
        throw std::runtime_error(at(res_path, resistors[r].line) + ": resistor " + resistors[r].a + " to " +
                                 resistors[r].b + " closes a loop; PECAN reads trees only");
      parent_res[other] = static_cast<long>(r);
      queue.push(other);
    }
  }

  // path resistance from the port, and the cell pins on the tree
  std::vector<double> from_port(rnodes.size(), 0);
  for (std::size_t k : order)
    if (parent_res[k] >= 0) {
      const Res &res = resistors[static_cast<std::size_t>(parent_res[k])];
      std::size_t up = index[res.a] == k ? index[res.b] : index[res.a];
      from_port[k] = from_port[up] + res.ohms;
    }
  std::vector<std::size_t> pins;
  for (std::size_t k : order)
    if (is_pin(rnodes[k].name))
      pins.push_back(k);
  for (const auto &[name, farads] : node_farads) {
    (void)farads;
    std::size_t slash = name.find('/');
    if (slash != std::string::npos && instances.count(name.substr(0, slash)) && on_net(name) &&
        !index.count(name) && node_farads.count(name))
      throw std::runtime_error(res_path + ": cell pin " + name + " of the net has no rnode");
  }
  for (std::size_t k : pins)
    if (!on_net(rnodes[k].name))
      throw std::runtime_error(at(res_path, rnodes[k].line) + ": cell pin " + rnodes[k].name +
                               " is on the resistor tree but not on the net of " + ext_path);
  if (pins.size() < 2)
    throw std::runtime_error(res_path + ": the net reaches " + std::to_string(pins.size()) +
                             " cell pins; a driver and at least one sink are needed");
  std::size_t driver = pins[0];
  for (std::size_t k : pins)
    if (from_port[k] < from_port[driver])
      driver = k;

  // the layer under each resistor, and its share of the capacitance
  std::vector<MagicRect> rects = read_mag(mag_path, rules, internal_per_lambda);
  auto under = [&](double x, double y) {
    std::vector<const MagicRect *> found;
    for (const MagicRect &rect : rects)
      if (x >= rect.x1 && x <= rect.x2 && y >= rect.y1 && y <= rect.y2)
        found.push_back(&rect);
    return found;
  };
  // every rnode on a resistor of the wire lies on the layout's paint, which
  // also holds the two files to one unit of length
  for (const Res &res : resistors) {
    if (is_pin(res.a) || is_pin(res.b) || !index.count(res.a) || !index.count(res.b))
      continue;
    for (const std::string &end : {res.a, res.b}) {
      const ResNode &node = rnodes[index[end]];
      if (parent_res[index[end]] != -2 && under(node.x, node.y).empty())
        throw std::runtime_error(at(res_path, node.line) + ": rnode " + node.name + " lies on no paint of " +
                                 mag_path + "; the two files disagree");
    }
  }
  std::vector<double> weight(resistors.size(), 0);
  std::vector<std::string> layer_of(resistors.size());
  double total_weight = 0;
  for (std::size_t k : order) {
    if (parent_res[k] < 0)
      continue;
    std::size_t r = static_cast<std::size_t>(parent_res[k]);
    const Res &res = resistors[r];
    const ResNode &a = rnodes[index[res.a]], &b = rnodes[index[res.b]];
    double x = (a.x + b.x) / 2, y = (a.y + b.y) / 2;
    std::vector<const MagicRect *> found = under(x, y);
    bool via = std::any_of(found.begin(), found.end(), [&](const MagicRect *rect) { return rules.contacts.count(rect->type); });
    double length = (std::fabs(a.x - b.x) + std::fabs(a.y - b.y)) * um_per_unit;
    if (is_pin(res.a) || is_pin(res.b)) {
      // from a via onto the pin, or through the pin's own metal in the cell
      ++net.pin_resistors;
      layer_of[r] = "pin";
      continue;
    }
    if (via) {
      // a contact under a long resistor is a layer change that no label split
      const MagicRect *contact = *std::find_if(found.begin(), found.end(),
                                               [&](const MagicRect *rect) { return rules.contacts.count(rect->type); });
      double size = double(contact->x2 - contact->x1 + contact->y2 - contact->y1);
      if (std::fabs(a.x - b.x) + std::fabs(a.y - b.y) > 2 * size)
        throw std::runtime_error(at(res_path, res.line) + ": resistor " + res.a + " to " + res.b + " runs " +
                                 std::to_string(length) + " um across a " + contact->type +
                                 "; the layout needs a label at each layer change");
      ++net.vias;
      layer_of[r] = "via";
      continue;
    }
    std::set<std::string> types;
    for (const MagicRect *rect : found)
      types.insert(rect->type);
    if (types.size() != 1) {
      std::string named;
      for (const std::string &type : types)
        named += (named.empty() ? "" : " and ") + type;
      throw std::runtime_error(at(res_path, res.line) + ": resistor " + res.a + " to " + res.b + " has its midpoint on " +
                               (types.empty() ? std::string("no paint") : named) + " of " + mag_path);
    }
    const MagicRect &rect = *found.front();
    // the tile's narrow side is the wire's width, on a run and on a jog alike
    double width_units = double(std::min(rect.x2 - rect.x1, rect.y2 - rect.y1));
    double width = width_units * um_per_unit;
    if (std::min(std::fabs(a.x - b.x), std::fabs(a.y - b.y)) > width_units)
      throw std::runtime_error(at(res_path, res.line) + ": resistor " + res.a + " to " + res.b +
                               " bends; the layout needs a label at each bend");
    for (const ResNode *end : {&a, &b}) {
      std::vector<const MagicRect *> at_end = under(end->x, end->y);
      if (std::none_of(at_end.begin(), at_end.end(), [&](const MagicRect *other) {
            return other->type == rect.type || rules.contacts.count(other->type);
          }))
        throw std::runtime_error(at(res_path, res.line) + ": resistor " + res.a + " to " + res.b + " lies on " +
                                 rect.type + " at its midpoint but not at " + end->name +
                                 "; the layout needs a label at each layer change");
    }
    weight[r] = length * rules.wire_cap_per_um(rect.type, width) * 1e-18;
    layer_of[r] = rect.type;
    total_weight += weight[r];
    MagicLayerUse &use = net.layers[rect.type];
    use.length_um += length;
    use.ohms += res.ohms;
  }
  if (!(total_weight > 0))
    throw std::runtime_error(res_path + ": no resistor of the net lies on a wire, so its capacitance has nowhere to go");
  net.rule_farads = total_weight;
  double factor = net.magic_farads / total_weight;
  if (factor < spread_factor_low || factor > spread_factor_high)
    throw std::runtime_error(ext_path + ": Magic's " + std::to_string(net.magic_farads * 1e15) + " fF is " +
                             std::to_string(factor) + " times the wire's " + std::to_string(total_weight * 1e15) +
                             " fF by the rules' figures, outside " + std::to_string(spread_factor_low) + " to " +
                             std::to_string(spread_factor_high) + "; a line of the extraction is missing or wrong");

  // the network, driver first and the rest in the order found from it
  RcNetwork &network = net.network;
  network.name = net_name;
  std::vector<std::size_t> tree_order;
  {
    std::vector<bool> seen(rnodes.size(), false);
    std::queue<std::size_t> again;
    again.push(driver);
    seen[driver] = true;
    while (!again.empty()) {
      std::size_t k = again.front();
      again.pop();
      tree_order.push_back(k);
      std::vector<std::size_t> next;
      for (std::size_t r : touching[k]) {
        std::size_t other = index[resistors[r].a] == k ? index[resistors[r].b] : index[resistors[r].a];
        if (!seen[other]) {
          seen[other] = true;
          next.push_back(other);
        }
      }
      for (std::size_t other : next)
        again.push(other);
    }
  }
  std::map<std::size_t, std::size_t> network_index;
  int internal = 0;
  for (std::size_t k : tree_order) {
    const std::string &name = rnodes[k].name;
    bool pin = std::find(pins.begin(), pins.end(), k) != pins.end();
    std::string spef_name = pin ? name.substr(0, name.find('/')) + ":" + name.substr(name.find('/') + 1)
                                : net_name + ":" + std::to_string(++internal);
    network_index[k] = network.nodes.size();
    network.nodes.push_back(spef_name);
    if (pin && k != driver)
      network.sinks.push_back(network_index[k]);
  }
  network.driver = 0;
  net.driver = network.nodes[0];
  std::vector<double> node_farads_out(network.nodes.size(), 0);
  for (std::size_t k : order) {
    if (parent_res[k] < 0)
      continue;
    std::size_t r = static_cast<std::size_t>(parent_res[k]);
    const Res &res = resistors[r];
    std::size_t a = network_index[index[res.a]], b = network_index[index[res.b]];
    network.resistors.push_back({std::min(a, b), std::max(a, b), res.ohms});
    double share = weight[r] * factor;
    node_farads_out[a] += share / 2;
    node_farads_out[b] += share / 2;
    if (layer_of[r] != "via" && layer_of[r] != "pin")
      net.layers[layer_of[r]].farads += share;
  }
  std::sort(network.resistors.begin(), network.resistors.end(), [](const Resistor &p, const Resistor &q) {
    return p.a != q.a ? p.a < q.a : p.b < q.b;
  });
  // every node, those on vias and pins only with none, so that each is
  // named in the SPEF's *CAP
  for (std::size_t k = 0; k < node_farads_out.size(); ++k)
    network.capacitors.push_back({k, node_farads_out[k]});

  // every sink's path resistance from the driver, on .res.ext's own figures
  std::vector<double> from_driver(rnodes.size(), -1);
  from_driver[driver] = 0;
  for (std::size_t k : tree_order)
    for (std::size_t r : touching[k]) {
      std::size_t other = index[resistors[r].a] == k ? index[resistors[r].b] : index[resistors[r].a];
      if (from_driver[other] < 0)
        from_driver[other] = from_driver[k] + resistors[r].ohms;
    }
  for (std::size_t sink : network.sinks)
    for (const auto &[k, n] : network_index)
      if (n == sink)
        net.path_ohms[network.nodes[sink]] = from_driver[k];
  return net;
}

void check_against_magic(const MagicNet &net, const RcNetwork &read_back, const std::string &origin) {
  double farads = total_capacitance(read_back);
  if (!(std::fabs(farads - net.magic_farads) <= 1e-6 * net.magic_farads))
    throw std::runtime_error(origin + ": total capacitance " + std::to_string(farads * 1e15) + " fF, Magic's " +
                             std::to_string(net.magic_farads * 1e15) + " fF");
  std::vector<double> ohms = path_resistance(read_back);
  if (read_back.sinks.size() != net.path_ohms.size())
    throw std::runtime_error(origin + ": " + std::to_string(read_back.sinks.size()) + " sinks, Magic's net " +
                             std::to_string(net.path_ohms.size()));
  for (std::size_t sink : read_back.sinks) {
    auto magic = net.path_ohms.find(read_back.nodes[sink]);
    if (magic == net.path_ohms.end())
      throw std::runtime_error(origin + ": sink " + read_back.nodes[sink] + " is not on Magic's net");
    if (!(std::fabs(ohms[sink] - magic->second) <= 1e-6 * magic->second))
      throw std::runtime_error(origin + ": path resistance to " + read_back.nodes[sink] + " is " +
                               std::to_string(ohms[sink]) + " ohm, Magic's " + std::to_string(magic->second) + " ohm");
  }
}

namespace {

std::string figure(double value) {
  char text[64];
  std::snprintf(text, sizeof text, "%.9g", value);
  return text;
}

}  // namespace

std::string magic_spef(const MagicNet &net, const std::string &design, const std::string &generator) {
  const RcNetwork &network = net.network;
  std::ostringstream out;
  out << "// Generated by " << generator << "; do not edit.\n";
  out << "*SPEF \"IEEE 1481-1998\"\n*DESIGN \"" << design << "\"\n*DATE \"none\"\n*VENDOR \"PECAN\"\n"
      << "*PROGRAM \"pecan magic-spef\"\n*VERSION \"1\"\n*DESIGN_FLOW \"PIN_CAP NONE\"\n*DIVIDER /\n"
      << "*DELIMITER :\n*BUS_DELIMITER [ ]\n*T_UNIT 1 NS\n*C_UNIT 1 FF\n*R_UNIT 1 OHM\n*L_UNIT 1 HENRY\n\n";
  out << "*D_NET " << network.name << " " << figure(total_capacitance(network) * 1e15) << "\n*CONN\n";
  out << "*I " << network.nodes[network.driver] << " O\n";
  for (std::size_t sink : network.sinks)
    out << "*I " << network.nodes[sink] << " I\n";
  out << "*CAP\n";
  int k = 0;
  for (const GroundCapacitor &cap : network.capacitors)
    out << ++k << " " << network.nodes[cap.node] << " " << figure(cap.farads * 1e15) << "\n";
  out << "*RES\n";
  k = 0;
  for (const Resistor &res : network.resistors)
    out << ++k << " " << network.nodes[res.a] << " " << network.nodes[res.b] << " " << figure(res.ohms) << "\n";
  out << "*END\n";
  return out.str();
}

std::string magic_twin(const MagicNet &net, const std::string &subckt, const std::vector<std::string> &sink_order,
                       const std::string &generator) {
  const RcNetwork &network = net.network;
  std::vector<std::string> names(network.nodes.size());
  auto instance = [&](std::size_t node) { return network.nodes[node].substr(0, network.nodes[node].find(':')); };
  names[network.driver] = instance(network.driver);
  std::set<std::size_t> named = {network.driver};
  std::vector<std::string> ports = {names[network.driver]};
  for (const std::string &sink : sink_order) {
    auto found = std::find_if(network.sinks.begin(), network.sinks.end(),
                              [&](std::size_t node) { return instance(node) == sink; });
    if (found == network.sinks.end())
      throw std::runtime_error("net " + network.name + ": no sink of instance " + sink);
    names[*found] = sink;
    named.insert(*found);
    ports.push_back(sink);
  }
  if (ports.size() != network.sinks.size() + 1)
    throw std::runtime_error("net " + network.name + ": the sink order names " +
                             std::to_string(sink_order.size()) + " of its " + std::to_string(network.sinks.size()) +
                             " sinks");
  int internal = 0;
  for (std::size_t k = 0; k < names.size(); ++k)
    if (!named.count(k))
      names[k] = "n" + std::to_string(++internal);
  std::ostringstream out;
  out << "* Generated by " << generator << "; do not edit.\n";
  out << ".subckt " << subckt;
  for (const std::string &port : ports)
    out << " " << port;
  out << "\n";
  int k = 0;
  for (const Resistor &res : network.resistors)
    out << "R" << ++k << " " << names[res.a] << " " << names[res.b] << " " << figure(res.ohms) << "\n";
  k = 0;
  for (const GroundCapacitor &cap : network.capacitors)
    out << "C" << ++k << " " << names[cap.node] << " 0 " << figure(cap.farads) << "\n";
  out << ".ends " << subckt << "\n";
  return out.str();
}

}  // namespace pecan

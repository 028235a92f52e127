// Reads one .subckt block from a SPICE netlist. We first fold the physical
// lines into logical ones (comments dropped, `+` lines joined) while keeping
// their line numbers, then find the block by name and split every element
// line into nodes, model and parameters.
#include "cell/netlist.h"

#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <set>
#include <sstream>
#include <stdexcept>
#include <utility>

namespace pecan {

namespace {

struct LogicalLine {
  std::string text;
  int first_line = 0;
  int last_line = 0;
};

std::string lower(std::string text) {
  for (char &c : text)
    c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

std::string where(const std::string &origin, int line) {
  return origin + ":" + std::to_string(line);
}

// A `$` starts a comment only at the start of a line or after white space,
// so that it can still appear inside a name.
std::string strip_inline_comment(const std::string &line) {
  for (size_t i = 0; i < line.size(); ++i) {
    if (line[i] == ';')
      return line.substr(0, i);
    if (line[i] == '$' && (i == 0 || std::isspace(static_cast<unsigned char>(line[i - 1]))))
      return line.substr(0, i);
  }
  return line;
}

bool blank(const std::string &text) {
  for (char c : text)
    if (!std::isspace(static_cast<unsigned char>(c)))
      return false;
  return true;
}

std::vector<std::string> split_lines(const std::string &text) {
  std::vector<std::string> lines;
  std::string line;
  std::istringstream stream(text);
  while (std::getline(stream, line)) {
    if (!line.empty() && line.back() == '\r')
      line.pop_back();
    lines.push_back(line);
  }
  return lines;
}

std::vector<LogicalLine> logical_lines(const std::vector<std::string> &lines, const std::string &origin) {
  std::vector<LogicalLine> result;
  for (size_t i = 0; i < lines.size(); ++i) {
    int number = static_cast<int>(i) + 1;
    size_t start = lines[i].find_first_not_of(" \t");
    if (start == std::string::npos || lines[i][start] == '*')
      continue;

    std::string text = strip_inline_comment(lines[i].substr(start));
    if (!text.empty() && text[0] == '+') {
      if (result.empty())
        throw std::runtime_error(where(origin, number) + ": continuation line with no line before it");
      result.back().text += " " + text.substr(1);
      result.back().last_line = number;
      continue;
    }
    if (blank(text))
      continue;
    result.push_back({text, number, number});
  }
  return result;
}

// Spaces around `=` are dropped first, so "w = 1u" reads as the single token "w=1u".
std::vector<std::string> tokens(const std::string &text) {
  std::string joined;
  for (size_t i = 0; i < text.size(); ++i) {
    if (text[i] == '=') {
      while (!joined.empty() && std::isspace(static_cast<unsigned char>(joined.back())))
        joined.pop_back();
      joined += '=';
      while (i + 1 < text.size() && std::isspace(static_cast<unsigned char>(text[i + 1])))
        ++i;
    } else {
      joined += text[i];
    }
  }

  std::vector<std::string> result;
  std::istringstream stream(joined);
  std::string token;
  while (stream >> token)
    result.push_back(token);
  return result;
}

bool is_param(const std::string &token) { return token.find('=') != std::string::npos; }

Device parse_device(const std::vector<std::string> &words, const std::string &cell, const std::string &at) {
  Device device;
  device.name = words[0];
  std::vector<std::string> positional;
  for (size_t i = 1; i < words.size(); ++i) {
    if (is_param(words[i])) {
      size_t equals = words[i].find('=');
      std::string key = lower(words[i].substr(0, equals));
      std::string value = words[i].substr(equals + 1);
      if (key.empty() || value.empty())
        throw std::runtime_error(at + ": " + cell + ": device " + device.name + " has a malformed parameter '" +
                                 words[i] + "'");
      device.params[key] = value;
    } else if (!device.params.empty()) {
      throw std::runtime_error(at + ": " + cell + ": device " + device.name + " has '" + words[i] +
                               "' after its parameters");
    } else {
      positional.push_back(words[i]);
    }
  }

  char kind = static_cast<char>(std::tolower(static_cast<unsigned char>(device.name[0])));
  if (kind == 'x' || kind == 'm') {
    if (positional.size() < 2)
      throw std::runtime_error(at + ": " + cell + ": device " + device.name + " needs nodes and a model name");
    device.model = positional.back();
    positional.pop_back();
    device.nodes = positional;
    std::string model = lower(device.model);
    bool mos = model == "sg13_lv_nmos" || model == "sg13_lv_pmos" || model == "sg13_hv_nmos" ||
               model == "sg13_hv_pmos";
    if ((mos || kind == 'm') && device.nodes.size() != 4)
      throw std::runtime_error(at + ": " + cell + ": MOS device " + device.name + " has " +
                               std::to_string(device.nodes.size()) + " nodes, expected 4 (d g s b)");
    return device;
  }

  // Two-terminal elements keep their value or model name in `model`.
  if (kind == 'r' || kind == 'c' || kind == 'l' || kind == 'd') {
    if (positional.size() != 3)
      throw std::runtime_error(at + ": " + cell + ": device " + device.name +
                               " needs two nodes and a value or model");
    device.nodes = {positional[0], positional[1]};
    device.model = positional[2];
    return device;
  }

  throw std::runtime_error(at + ": " + cell + ": unsupported line '" + words[0] + " ...' in the subcircuit");
}

std::string read_file(const std::string &path, const std::string &cell) {
  std::ifstream file(path, std::ios::binary);
  if (!file)
    throw std::runtime_error("cannot open netlist " + path + " to read cell " + cell);
  std::ostringstream text;
  text << file.rdbuf();
  if (file.bad())
    throw std::runtime_error("cannot read netlist " + path + " for cell " + cell);
  return text.str();
}

}  // namespace

Subckt read_subckt(const std::string &netlist_path, const std::string &cell) {
  return parse_subckt(read_file(netlist_path, cell), cell, netlist_path);
}

Subckt parse_subckt(const std::string &text, const std::string &cell, const std::string &origin) {
  std::vector<std::string> lines = split_lines(text);
  std::vector<LogicalLine> logical = logical_lines(lines, origin);
  std::string wanted = lower(cell);

  // find the block
  size_t begin = logical.size();
  for (size_t i = 0; i < logical.size(); ++i) {
    std::vector<std::string> words = tokens(logical[i].text);
    if (words.size() < 2 || lower(words[0]) != ".subckt" || lower(words[1]) != wanted)
      continue;
    if (begin != logical.size())
      throw std::runtime_error(where(origin, logical[i].first_line) + ": cell " + cell +
                               " is defined a second time (first at line " +
                               std::to_string(logical[begin].first_line) + ")");
    begin = i;
  }
  if (begin == logical.size())
    throw std::runtime_error("cell " + cell + " not found in " + origin);

  // header
  Subckt subckt;
  std::vector<std::string> header = tokens(logical[begin].text);
  subckt.name = header[1];
  std::set<std::string> seen;
  for (size_t i = 2; i < header.size(); ++i) {
    if (is_param(header[i]) || lower(header[i]) == "params:")
      break;
    if (!seen.insert(lower(header[i])).second)
      throw std::runtime_error(where(origin, logical[begin].first_line) + ": cell " + cell + " lists port " +
                               header[i] + " twice");
    subckt.ports.push_back(header[i]);
  }

  // body
  size_t end = begin + 1;
  for (; end < logical.size(); ++end) {
    const LogicalLine &line = logical[end];
    std::string at = where(origin, line.first_line);
    std::vector<std::string> words = tokens(line.text);
    std::string head = lower(words[0]);
    if (head == ".ends")
      break;
    if (head == ".subckt")
      throw std::runtime_error(at + ": cell " + cell + " has a nested .subckt before its .ends");
    if (head[0] == '.')
      throw std::runtime_error(at + ": " + cell + ": unsupported line '" + words[0] + " ...' in the subcircuit");
    subckt.devices.push_back(parse_device(words, cell, at));
  }
  if (end == logical.size())
    throw std::runtime_error(where(origin, logical[begin].first_line) + ": cell " + cell + " has no .ends");

  // the block as written
  for (int number = logical[begin].first_line; number <= logical[end].last_line; ++number)
    subckt.text += lines[number - 1] + "\n";
  return subckt;
}

double spice_number(const std::string &text) {
  auto garbage = [&]() { return std::runtime_error("'" + text + "' is not a SPICE number"); };

  // mantissa
  size_t i = 0;
  if (i < text.size() && (text[i] == '+' || text[i] == '-'))
    ++i;
  size_t digits = 0;
  while (i < text.size() && std::isdigit(static_cast<unsigned char>(text[i]))) {
    ++i;
    ++digits;
  }
  if (i < text.size() && text[i] == '.') {
    ++i;
    while (i < text.size() && std::isdigit(static_cast<unsigned char>(text[i]))) {
      ++i;
      ++digits;
    }
  }
  if (digits == 0)
    throw garbage();
  std::string mantissa = text.substr(0, i);

  // exponent
  long exponent = 0;
  if (i < text.size() && (text[i] == 'e' || text[i] == 'E')) {
    size_t j = i + 1;
    if (j < text.size() && (text[j] == '+' || text[j] == '-'))
      ++j;
    size_t exponent_digits = 0;
    while (j < text.size() && std::isdigit(static_cast<unsigned char>(text[j]))) {
      ++j;
      ++exponent_digits;
    }
    if (exponent_digits == 0 || exponent_digits > 4)
      throw garbage();
    exponent = std::stol(text.substr(i + 1, j - i - 1));
    i = j;
  }

  // scale suffix
  // The power of ten is folded into the exponent, so that 1.12u reads exactly as 1.12e-6 does.
  std::string suffix = lower(text.substr(i));
  static const std::pair<const char *, int> powers[] = {{"", 0},  {"t", 12},   {"g", 9},   {"meg", 6},
                                                        {"k", 3}, {"m", -3},   {"u", -6},  {"n", -9},
                                                        {"p", -12}, {"f", -15}, {"a", -18}};
  double factor = 1.0;
  bool known = false;
  for (const auto &[name, power] : powers) {
    if (suffix == name) {
      exponent += power;
      known = true;
    }
  }
  if (suffix == "mil") {
    factor = 25.4e-6;
    known = true;
  }
  if (!known)
    throw garbage();

  double value = std::strtod((mantissa + "e" + std::to_string(exponent)).c_str(), nullptr) * factor;
  if (!std::isfinite(value))
    throw garbage();
  return value;
}

}  // namespace pecan

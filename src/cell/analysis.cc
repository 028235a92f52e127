// Logic of a cell from its netlist and DC levels. Pin roles come from how the
// ports meet the MOS terminals. The Liberty function is a minimum sum of
// products found by Quine-McCluskey and an exact cover search, written for f
// or for !f, whichever is shorter. Timing arcs and side states come straight
// from the truth table.
#include "cell/analysis.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdint>
#include <limits>
#include <set>
#include <sstream>
#include <stdexcept>
#include <tuple>
#include <unordered_map>

namespace pecan {

namespace {

constexpr size_t max_table_inputs = 20;
constexpr size_t max_function_inputs = 6;

std::string lower(std::string text) {
  for (char &c : text)
    c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

bool same_name(const std::string &a, const std::string &b) { return lower(a) == lower(b); }

bool is_mos(const Device &device) {
  std::string model = lower(device.model);
  return model == "sg13_lv_nmos" || model == "sg13_lv_pmos" || model == "sg13_hv_nmos" ||
         model == "sg13_hv_pmos";
}

std::string vector_string(const std::vector<std::string> &inputs, size_t row) {
  std::string text;
  for (size_t k = 0; k < inputs.size(); ++k) {
    if (k > 0)
      text += " ";
    text += inputs[k] + "=" + std::to_string((row >> k) & 1);
  }
  return text;
}

std::string number_string(double value) {
  std::ostringstream text;
  text << value;
  return text.str();
}

void check_table(const TruthTable &table, size_t max_inputs, const std::string &user) {
  std::string what = user + " for output " + table.output;
  if (table.output.empty())
    throw std::runtime_error(user + ": truth table has no output name");
  if (table.inputs.size() > max_inputs)
    throw std::runtime_error(what + ": " + std::to_string(table.inputs.size()) + " inputs, at most " +
                             std::to_string(max_inputs) + " are supported");
  size_t rows = size_t(1) << table.inputs.size();
  if (table.values.size() != rows)
    throw std::runtime_error(what + ": " + std::to_string(table.values.size()) + " values for " +
                             std::to_string(table.inputs.size()) + " inputs, expected " + std::to_string(rows));
  std::set<std::string> seen;
  for (const std::string &input : table.inputs) {
    if (input.empty())
      throw std::runtime_error(what + ": an input has an empty name");
    if (!seen.insert(lower(input)).second)
      throw std::runtime_error(what + ": input " + input + " is listed twice");
  }
  for (size_t row = 0; row < rows; ++row)
    if (table.values[row] != 0 && table.values[row] != 1)
      throw std::runtime_error(what + ": value " + std::to_string(table.values[row]) + " at " +
                               vector_string(table.inputs, row) + " is not 0 or 1");
}

// A product term: the bits in `care` are fixed to their value in `value`.
struct Cube {
  unsigned value = 0;
  unsigned care = 0;
  bool operator<(const Cube &other) const { return std::tie(care, value) < std::tie(other.care, other.value); }
  bool operator==(const Cube &other) const { return care == other.care && value == other.value; }
};

std::vector<Cube> prime_implicants(const std::vector<size_t> &minterms, size_t inputs) {
  unsigned all = (1u << inputs) - 1;
  std::vector<Cube> level;
  for (size_t row : minterms)
    level.push_back({static_cast<unsigned>(row), all});

  std::vector<Cube> primes;
  while (!level.empty()) {
    std::vector<bool> merged(level.size(), false);
    std::vector<Cube> next;
    for (size_t i = 0; i < level.size(); ++i) {
      for (size_t j = i + 1; j < level.size(); ++j) {
        if (level[i].care != level[j].care)
          continue;
        unsigned differ = level[i].value ^ level[j].value;
        if (differ == 0 || (differ & (differ - 1)) != 0)
          continue;
        merged[i] = merged[j] = true;
        next.push_back({level[i].value & ~differ, level[i].care & ~differ});
      }
    }
    for (size_t i = 0; i < level.size(); ++i)
      if (!merged[i])
        primes.push_back(level[i]);
    std::sort(next.begin(), next.end());
    next.erase(std::unique(next.begin(), next.end()), next.end());
    level = next;
  }
  std::sort(primes.begin(), primes.end());
  return primes;
}

struct Cost {
  size_t terms = 0;
  size_t literals = 0;
  size_t chars = 0;
  bool operator<(const Cost &other) const {
    return std::tie(terms, literals, chars) < std::tie(other.terms, other.literals, other.chars);
  }
};

size_t literal_chars(const Cube &cube, const std::vector<std::string> &inputs) {
  size_t chars = 0;
  for (size_t k = 0; k < inputs.size(); ++k)
    if (cube.care & (1u << k))
      chars += inputs[k].size() + ((cube.value >> k) & 1 ? 0 : 1);
  return chars;
}

Cost operator+(const Cost &a, const Cost &b) {
  return {a.terms + b.terms, a.literals + b.literals, a.chars + b.chars};
}

bool no_worse(const Cost &a, const Cost &b) { return a.literals <= b.literals && a.chars <= b.chars; }

// Exact minimum cover by branch and bound. Every branch takes one of the
// primes over the uncovered row that the fewest primes cover, since one of
// them must be in every cover, so essential primes fall out as single
// branches. Three prunings keep the search short: a prime whose uncovered
// rows another no dearer prime also covers is skipped, a set of rows that no
// prime shares bounds the terms still needed, and an uncovered set already
// reached at no greater cost is not searched again.
struct CoverSearch {
  std::vector<Cube> primes;
  std::vector<uint64_t> covers;   // rows each prime covers
  std::vector<Cost> costs;
  std::vector<uint64_t> neighbours;   // rows sharing a prime with each row
  std::unordered_map<uint64_t, Cost> reached;
  std::vector<size_t> chosen;
  std::vector<size_t> best;
  Cost best_cost{std::numeric_limits<size_t>::max(), 0, 0};

  void run(uint64_t target) {
    neighbours.assign(64, 0);
    for (uint64_t cover : covers)
      for (size_t r = 0; r < 64; ++r)
        if ((cover >> r) & 1)
          neighbours[r] |= cover;
    search(target, Cost{});
  }

  size_t primes_over(size_t row) const {
    size_t count = 0;
    for (uint64_t cover : covers)
      count += (cover >> row) & 1;
    return count;
  }

  // Greedy set of uncovered rows that no prime shares, each time taking the
  // row with the fewest uncovered neighbours.
  size_t terms_needed(uint64_t uncovered) const {
    size_t count = 0;
    while (uncovered != 0) {
      size_t row = 64;
      int fewest = 65;
      for (uint64_t rest = uncovered; rest != 0; rest &= rest - 1) {
        size_t r = static_cast<size_t>(__builtin_ctzll(rest));
        int degree = __builtin_popcountll(neighbours[r] & uncovered);
        if (degree < fewest) {
          fewest = degree;
          row = r;
        }
      }
      uncovered &= ~neighbours[row];
      ++count;
    }
    return count;
  }

  void search(uint64_t uncovered, Cost cost) {
    if (uncovered == 0) {
      if (cost < best_cost) {
        best_cost = cost;
        best = chosen;
      }
      return;
    }
    auto seen = reached.find(uncovered);
    if (seen != reached.end() && !(cost < seen->second))
      return;
    reached[uncovered] = cost;
    if (cost.terms + terms_needed(uncovered) > best_cost.terms)
      return;

    // branching row
    size_t row = 64;
    size_t fewest = std::numeric_limits<size_t>::max();
    for (size_t r = 0; r < 64; ++r) {
      if (!((uncovered >> r) & 1))
        continue;
      size_t count = primes_over(r);
      if (count < fewest) {
        fewest = count;
        row = r;
      }
    }

    // candidates, most rows first
    std::vector<size_t> candidates;
    for (size_t p = 0; p < primes.size(); ++p)
      if ((covers[p] >> row) & 1)
        candidates.push_back(p);
    std::vector<size_t> kept;
    for (size_t p : candidates) {
      uint64_t gain = covers[p] & uncovered;
      bool dominated = false;
      for (size_t q : candidates) {
        uint64_t other = covers[q] & uncovered;
        if (q == p || (gain & ~other) != 0 || !no_worse(costs[q], costs[p]))
          continue;
        bool same = other == gain && no_worse(costs[p], costs[q]);
        if (!same || q < p)
          dominated = true;
      }
      if (!dominated)
        kept.push_back(p);
    }
    std::stable_sort(kept.begin(), kept.end(), [&](size_t a, size_t b) {
      return __builtin_popcountll(covers[a] & uncovered) > __builtin_popcountll(covers[b] & uncovered);
    });

    for (size_t p : kept) {
      Cost next = cost + costs[p];
      if (!(next < best_cost))
        continue;
      chosen.push_back(p);
      search(uncovered & ~covers[p], next);
      chosen.pop_back();
    }
  }
};

// Terms are ordered by their literals in input order, a plain literal before
// its negation and both before an absent input.
std::vector<int> term_key(const Cube &cube, size_t inputs) {
  std::vector<int> key;
  for (size_t k = 0; k < inputs; ++k) {
    if (!(cube.care & (1u << k)))
      key.push_back(2);
    else
      key.push_back((cube.value >> k) & 1 ? 0 : 1);
  }
  return key;
}

std::string sum_of_products(const std::vector<std::string> &inputs, const std::vector<int> &values, int level) {
  std::vector<size_t> minterms;
  for (size_t row = 0; row < values.size(); ++row)
    if (values[row] == level)
      minterms.push_back(row);

  CoverSearch cover;
  cover.primes = prime_implicants(minterms, inputs.size());
  for (const Cube &prime : cover.primes) {
    uint64_t rows = 0;
    for (size_t row = 0; row < values.size(); ++row)
      if ((row & prime.care) == prime.value)
        rows |= uint64_t(1) << row;
    cover.covers.push_back(rows);
    cover.costs.push_back({1, static_cast<size_t>(__builtin_popcount(prime.care)), literal_chars(prime, inputs)});
  }
  uint64_t target = 0;
  for (size_t row : minterms)
    target |= uint64_t(1) << row;
  cover.run(target);
  if (cover.best.empty())
    throw std::runtime_error("liberty_function: no cover found for output level " + std::to_string(level));

  std::vector<Cube> terms;
  for (size_t p : cover.best)
    terms.push_back(cover.primes[p]);
  std::sort(terms.begin(), terms.end(), [&](const Cube &a, const Cube &b) {
    return term_key(a, inputs.size()) < term_key(b, inputs.size());
  });

  std::string text;
  for (size_t t = 0; t < terms.size(); ++t) {
    std::string term;
    int literals = 0;
    for (size_t k = 0; k < inputs.size(); ++k) {
      if (!(terms[t].care & (1u << k)))
        continue;
      if (literals++ > 0)
        term += "&";
      term += ((terms[t].value >> k) & 1 ? "" : "!") + inputs[k];
    }
    if (t > 0)
      text += "|";
    text += (literals > 1 && terms.size() > 1) ? "(" + term + ")" : term;
  }
  return text;
}

void check_levels(const std::map<std::string, int> &levels, const std::vector<std::string> &order,
                  const std::string &user) {
  for (const auto &[name, level] : levels) {
    if (level != 0 && level != 1)
      throw std::runtime_error(user + ": level " + std::to_string(level) + " of " + name + " is not 0 or 1");
    if (std::find(order.begin(), order.end(), name) == order.end())
      throw std::runtime_error(user + ": " + name + " is not in the pin order");
  }
}

}  // namespace

std::vector<std::string> internal_nodes(const Subckt &cell) {
  std::vector<std::string> nodes;
  auto known = [&](const std::string &node) {
    if (node == "0" || same_name(node, "gnd"))
      return true;
    for (const std::string &port : cell.ports)
      if (same_name(port, node))
        return true;
    for (const std::string &seen : nodes)
      if (same_name(seen, node))
        return true;
    return false;
  };
  for (const Device &device : cell.devices)
    for (const std::string &node : device.nodes)
      if (!known(node))
        nodes.push_back(node);
  return nodes;
}

PinRoles pin_roles(const Subckt &cell) {
  PinRoles roles;
  roles.power.clear();
  roles.ground.clear();
  for (const std::string &port : cell.ports) {
    if (same_name(port, "VDD"))
      roles.power = port;
    else if (same_name(port, "VSS"))
      roles.ground = port;
  }
  if (roles.power.empty())
    throw std::runtime_error("cell " + cell.name + " has no supply port VDD");
  if (roles.ground.empty())
    throw std::runtime_error("cell " + cell.name + " has no supply port VSS");

  for (const Device &device : cell.devices)
    if (is_mos(device) && device.nodes.size() != 4)
      throw std::runtime_error("cell " + cell.name + ": MOS device " + device.name + " has " +
                               std::to_string(device.nodes.size()) + " nodes, expected 4 (d g s b)");

  for (const std::string &port : cell.ports) {
    if (port == roles.power || port == roles.ground)
      continue;
    bool gate = false;
    bool channel = false;
    for (const Device &device : cell.devices) {
      if (!is_mos(device))
        continue;
      gate = gate || same_name(device.nodes[1], port);
      channel = channel || same_name(device.nodes[0], port) || same_name(device.nodes[2], port);
    }
    if (gate && channel)
      throw std::runtime_error("cell " + cell.name + ": port " + port +
                               " is on both a MOS gate and a source or drain, which is not supported yet");
    if (!gate && !channel)
      throw std::runtime_error("cell " + cell.name + ": port " + port +
                               " is connected to no MOS gate, source or drain");
    (gate ? roles.inputs : roles.outputs).push_back(port);
  }
  return roles;
}

TruthTable truth_table_from_levels(const std::string &cell, const std::vector<std::string> &inputs,
                                   const std::string &output, const std::vector<double> &volts, double vdd,
                                   double margin) {
  std::string what = cell + ": output " + output;
  if (!(vdd > 0))
    throw std::runtime_error(what + ": supply " + number_string(vdd) + " V is not positive");
  if (!(margin >= 0 && margin < 0.5))
    throw std::runtime_error(what + ": margin " + number_string(margin) + " is outside [0, 0.5)");
  if (inputs.size() > max_table_inputs)
    throw std::runtime_error(what + ": " + std::to_string(inputs.size()) + " inputs, at most " +
                             std::to_string(max_table_inputs) + " are supported");
  size_t rows = size_t(1) << inputs.size();
  if (volts.size() != rows)
    throw std::runtime_error(what + ": " + std::to_string(volts.size()) + " levels for " +
                             std::to_string(inputs.size()) + " inputs, expected " + std::to_string(rows));

  TruthTable table;
  table.inputs = inputs;
  table.output = output;
  double band = margin * vdd;
  for (size_t row = 0; row < rows; ++row) {
    double v = volts[row];
    if (v <= band)
      table.values.push_back(0);
    else if (v >= vdd - band)
      table.values.push_back(1);
    else
      throw std::runtime_error(what + " is " + number_string(v) + " V at " + vector_string(inputs, row) +
                               ", more than " + number_string(margin * 100) + "% of VDD " + number_string(vdd) +
                               " V from both rails");
  }
  return table;
}

std::string liberty_function(const TruthTable &table) {
  check_table(table, max_function_inputs, "liberty_function");
  size_t ones = std::count(table.values.begin(), table.values.end(), 1);
  if (ones == 0 || ones == table.values.size())
    throw std::runtime_error("liberty_function: output " + table.output + " is constant " +
                             std::to_string(table.values[0]) + ", which has no Liberty function");

  std::string plain = sum_of_products(table.inputs, table.values, 1);
  std::string complement = "!(" + sum_of_products(table.inputs, table.values, 0) + ")";
  return complement.size() < plain.size() ? complement : plain;
}

std::vector<ArcSpec> find_arcs(const TruthTable &table) {
  check_table(table, max_table_inputs, "find_arcs");
  std::vector<ArcSpec> arcs;
  size_t rows = table.values.size();
  for (size_t k = 0; k < table.inputs.size(); ++k) {
    ArcSpec arc;
    arc.related_pin = table.inputs[k];
    arc.output = table.output;
    size_t bit = size_t(1) << k;
    for (size_t row = 0; row < rows; ++row) {
      if (row & bit)
        continue;
      int low = table.values[row];
      int high = table.values[row | bit];
      if (low == high)
        continue;
      SideState state;
      for (size_t j = 0; j < table.inputs.size(); ++j)
        if (j != k)
          state.levels[table.inputs[j]] = static_cast<int>((row >> j) & 1);
      state.sense = high == 1 ? "positive_unate" : "negative_unate";
      arc.states.push_back(state);
    }
    if (arc.states.empty())
      continue;
    arc.sense = arc.states[0].sense;
    for (const SideState &state : arc.states)
      if (state.sense != arc.sense)
        arc.sense = "non_unate";
    arcs.push_back(arc);
  }
  return arcs;
}

std::string when_string(const std::map<std::string, int> &levels, const std::vector<std::string> &order) {
  check_levels(levels, order, "when_string");
  std::string text;
  for (const std::string &name : order) {
    auto found = levels.find(name);
    if (found == levels.end())
      continue;
    if (!text.empty())
      text += "&";
    text += (found->second ? "" : "!") + name;
  }
  return text;
}

std::string sdf_cond_string(const std::map<std::string, int> &levels, const std::vector<std::string> &order) {
  check_levels(levels, order, "sdf_cond_string");
  std::string text;
  for (const std::string &name : order) {
    auto found = levels.find(name);
    if (found == levels.end())
      continue;
    if (!text.empty())
      text += " && ";
    text += name + (found->second ? " == 1'b1" : " == 1'b0");
  }
  // parenthesised as the kit writes it, because SDF readers match the text
  return text.empty() ? text : "(" + text + ")";
}

std::string when_any(const std::vector<std::map<std::string, int>> &states, const std::vector<std::string> &order) {
  if (states.empty())
    throw std::runtime_error("when_any: no side state");
  if (states.size() == 1)
    return when_string(states[0], order);
  std::string text;
  for (const auto &levels : states)
    text += (text.empty() ? "(" : "|(") + when_string(levels, order) + ")";
  return text;
}

std::string sdf_cond_any(const std::vector<std::map<std::string, int>> &states,
                         const std::vector<std::string> &order) {
  if (states.empty())
    throw std::runtime_error("sdf_cond_any: no side state");
  std::string text;
  for (const auto &levels : states)
    text += (text.empty() ? "" : " || ") + sdf_cond_string(levels, order);
  return text;
}

int drive_strength(const std::string &cell) {
  size_t underscore = cell.rfind('_');
  std::string digits = underscore == std::string::npos ? "" : cell.substr(underscore + 1);
  bool numeric = !digits.empty() && digits.size() <= 4 &&
                 std::all_of(digits.begin(), digits.end(), [](char c) { return std::isdigit(static_cast<unsigned char>(c)); });
  if (!numeric || std::stoi(digits) == 0)
    throw std::runtime_error("cell " + cell + " has no drive strength suffix _N in its name");
  return std::stoi(digits);
}

}  // namespace pecan

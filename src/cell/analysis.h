// What a cell does, worked out from its transistors: pin roles from the
// netlist, then a truth table from ngspice DC levels, from which come the
// Liberty function, timing senses and side states.
#pragma once

#include <map>
#include <string>
#include <vector>

#include "cell/netlist.h"

namespace pecan {

struct PinRoles {
  std::vector<std::string> inputs;    // in port order
  std::vector<std::string> outputs;
  std::string power = "VDD";
  std::string ground = "VSS";
};

// Ports wired only to MOS gates are inputs, ports on a source or drain are
// outputs; VDD and VSS are the supplies. A port on neither, or a missing
// supply, throws.
PinRoles pin_roles(const Subckt &cell);

// The nodes of the cell's devices that are not ports (nor ground), in the
// order they are first met, as written.
std::vector<std::string> internal_nodes(const Subckt &cell);

// One output's levels over every input vector. Bit k of the row number is
// inputs[k] (so row 5 of inputs A, B, C is A=1, B=0, C=1).
struct TruthTable {
  std::vector<std::string> inputs;
  std::string output;
  std::vector<int> values;            // 0 or 1 per row
};

// Turns DC output voltages into logic levels. A level more than `margin`
// (0.1) of the supply away from both rails throws, naming cell, output and
// input vector.
TruthTable truth_table_from_levels(const std::string &cell, const std::vector<std::string> &inputs,
                                   const std::string &output, const std::vector<double> &volts,
                                   double vdd, double margin = 0.1);

// The shorter of the sum of products of f and of !f written as "!(...)",
// with & | ! and minimal sums from prime implicants. A constant output throws.
std::string liberty_function(const TruthTable &table);

// One side state: an assignment of the other inputs under which the output
// follows the related pin, with the sense it has there.
struct SideState {
  std::map<std::string, int> levels;  // the other inputs
  std::string sense;                  // positive_unate or negative_unate
};

struct ArcSpec {
  std::string related_pin;
  std::string output;
  std::vector<SideState> states;      // in row order
  std::string sense;                  // the states' common sense, or non_unate
};

// Every related pin with at least one side state, in input order.
std::vector<ArcSpec> find_arcs(const TruthTable &table);

// "A&!B" for {A:1, B:0} (Liberty when) and "(A == 1'b1 && B == 1'b0)" (sdf_cond).
std::string when_string(const std::map<std::string, int> &levels, const std::vector<std::string> &order);
std::string sdf_cond_string(const std::map<std::string, int> &levels, const std::vector<std::string> &order);

// The disjunction of several states: "(!A1&!S)|(A1&!S)" and
// "(A1 == 1'b0 && S == 1'b0) || (A1 == 1'b1 && S == 1'b0)"; one state is
// written as above. No state throws.
std::string when_any(const std::vector<std::map<std::string, int>> &states, const std::vector<std::string> &order);
std::string sdf_cond_any(const std::vector<std::map<std::string, int>> &states, const std::vector<std::string> &order);

// The drive strength from the name's last "_N" (sg13g2_buf_8 -> 8). Throws
// when the name has none.
int drive_strength(const std::string &cell);

}  // namespace pecan

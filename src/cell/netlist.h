#pragma once

#include <map>
#include <string>
#include <vector>

namespace pecan {

struct Device {
  std::string name;                       // XN0
  std::vector<std::string> nodes;         // d g s b for a MOS subcircuit instance
  std::string model;                      // sg13_lv_nmos
  std::map<std::string, std::string> params;   // w=740.00n ...
};

struct Subckt {
  std::string name;
  std::vector<std::string> ports;
  std::vector<Device> devices;
  std::string text;                       // the .subckt ... .ends block as written
};

// Reads one subcircuit from a SPICE netlist (continuation lines joined,
// comments dropped, names compared case-insensitively as ngspice does).
// Throws std::runtime_error naming the cell and file when it is absent.
Subckt read_subckt(const std::string &netlist_path, const std::string &cell);
Subckt parse_subckt(const std::string &text, const std::string &cell, const std::string &origin);

// SPICE number with scale suffix (740.00n, 1.12u, 2e-15). Throws on garbage.
double spice_number(const std::string &text);

}  // namespace pecan

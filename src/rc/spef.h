// SPEF (IEEE 1481) reader for the detailed nets written by OpenRCX and by our
// net generator. Every *D_NET becomes one RC tree in SI units.
#pragma once

#include <string>
#include <vector>

#include "rc/network.h"

namespace pecan {

// one SPEF unit in seconds, farads, ohms and henries
struct SpefUnits {
  double time = 0, capacitance = 0, resistance = 0, inductance = 0;
};

// Each *D_NET in file order. A garbled or unsupported file throws
// std::runtime_error "origin:line: message", naming the net where there is one.
std::vector<RcNetwork> parse_spef(const std::string &text, const std::string &origin);
std::vector<RcNetwork> read_spef(const std::string &path);

// One net of a SPEF file by name; throws naming the file and the net when it is absent.
RcNetwork read_spef_net(const std::string &path, const std::string &net);

// The header units of a SPEF text, which is read and checked whole.
SpefUnits spef_units(const std::string &text, const std::string &origin);

}  // namespace pecan

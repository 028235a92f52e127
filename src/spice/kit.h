// The kit's corners and the paths of its files under a PDK root.
#pragma once

#include <string>

#include "liberty/header.h"

namespace pecan {

struct KitCorner {
  std::string name;          // tt
  std::string section;       // mos_tt
  std::string kit_library;   // the kit Liberty of the same corner, read for its header
};

// The corners PECAN knows, by name; throws for any other.
KitCorner kit_corner(const std::string &pdk_root, const std::string &name);

struct CornerSpec {
  std::string name;          // tt
  std::string section;       // mos_tt
  double vdd = 0;            // V
  double temperature = 0;    // C
};

// The simulation corner of a kit corner, at its header's nominal supply and
// temperature.
CornerSpec corner_spec(const KitCorner &corner, const KitHeader &header);

// The kit's standard-cell netlist under a PDK root.
std::string kit_cell_netlist(const std::string &pdk_root);

}  // namespace pecan

// The kit's corners and the paths of its files under a PDK root.
#pragma once

#include <string>

#include "liberty/header.h"

namespace pecan {

struct KitCorner {
  std::string name;          // tt
  std::string section;       // mos_tt
  std::string kit_library;   // the kit Liberty of the same corner, read for its header
  std::string magic_style;   // Magic's extraction style for the corner's wires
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

// The header of the corner's own kit library. A missing or unreadable
// attribute throws std::runtime_error naming the corner, the attribute and
// the file.
KitHeader read_corner_header(const KitCorner &corner);

// The names of the corners PECAN knows, in the order tt, ff, ss.
const char *const *known_corners();
constexpr int known_corner_count = 3;

// The file name of PECAN's library at a corner, from its kit library's name:
// sg13g2_stdcell_fast_1p32V_m40C gives pecan_sg13g2_fast_1p32V_m40C.lib.
std::string pecan_library_file(const KitCorner &corner);

// Throws unless the supply and temperature that a caller was given (signoff's
// SIGNOFF_VDD and SIGNOFF_TEMP, as text; empty when not set) are the corner's.
void check_corner_conditions(const CornerSpec &corner, const std::string &vdd, const std::string &temperature,
                             const std::string &origin);

// The kit's standard-cell netlist under a PDK root.
std::string kit_cell_netlist(const std::string &pdk_root);

}  // namespace pecan

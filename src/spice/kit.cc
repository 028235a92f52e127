#include "spice/kit.h"

#include <stdexcept>

namespace pecan {

KitCorner kit_corner(const std::string &pdk_root, const std::string &name) {
  std::string lib_dir = pdk_root + "/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/";
  if (name == "tt")
    return {"tt", "mos_tt", lib_dir + "sg13g2_stdcell_typ_1p20V_25C.lib"};
  if (name == "ff")
    return {"ff", "mos_ff", lib_dir + "sg13g2_stdcell_fast_1p32V_m40C.lib"};
  if (name == "ss")
    return {"ss", "mos_ss", lib_dir + "sg13g2_stdcell_slow_1p08V_125C.lib"};
  throw std::runtime_error("unknown corner '" + name + "' (tt, ff or ss)");
}

CornerSpec corner_spec(const KitCorner &corner, const KitHeader &header) {
  CornerSpec spec;
  spec.name = corner.name;
  spec.section = corner.section;
  spec.vdd = header.nom_voltage;
  spec.temperature = header.nom_temperature;
  return spec;
}

std::string kit_cell_netlist(const std::string &pdk_root) {
  return pdk_root + "/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice";
}

}  // namespace pecan

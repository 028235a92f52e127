#include "spice/kit.h"

#include <cmath>
#include <cstdio>
#include <stdexcept>

#include "spice/measure.h"

namespace pecan {

KitCorner kit_corner(const std::string &pdk_root, const std::string &name) {
  std::string lib_dir = pdk_root + "/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/";
  if (name == "tt")
    return {"tt", "mos_tt", lib_dir + "sg13g2_stdcell_typ_1p20V_25C.lib", "ngspice()"};
  if (name == "ff")
    return {"ff", "mos_ff", lib_dir + "sg13g2_stdcell_fast_1p32V_m40C.lib", "ngspice(lrlc)"};
  if (name == "ss")
    return {"ss", "mos_ss", lib_dir + "sg13g2_stdcell_slow_1p08V_125C.lib", "ngspice(hrhc)"};
  throw std::runtime_error("unknown corner '" + name + "': PECAN knows tt, ff and ss");
}

const char *const *known_corners() {
  static const char *const names[known_corner_count] = {"tt", "ff", "ss"};
  return names;
}

KitHeader read_corner_header(const KitCorner &corner) {
  try {
    return read_kit_header(corner.kit_library);
  } catch (const std::exception &error) {
    throw std::runtime_error("corner " + corner.name + ", header of " + corner.kit_library + ": " + error.what());
  }
}

std::string pecan_library_file(const KitCorner &corner) {
  std::string file = corner.kit_library.substr(corner.kit_library.find_last_of('/') + 1);
  const std::string prefix = "sg13g2_stdcell_", suffix = ".lib";
  if (file.compare(0, prefix.size(), prefix) != 0 || file.size() <= prefix.size() + suffix.size() ||
      file.compare(file.size() - suffix.size(), suffix.size(), suffix) != 0)
    throw std::runtime_error("corner " + corner.name + ": kit library " + corner.kit_library +
                             " is not named sg13g2_stdcell_*.lib");
  return "pecan_sg13g2_" + file.substr(prefix.size());
}

void check_corner_conditions(const CornerSpec &corner, const std::string &vdd, const std::string &temperature,
                             const std::string &origin) {
  auto check = [&](const std::string &text, double expected, const char *what, const char *unit) {
    if (text.empty())
      return;
    double value = 0;
    if (!parse_field(text, value))
      throw std::runtime_error(origin + ": " + what + " '" + text + "' is not a number");
    if (std::fabs(value - expected) > 1e-9 * std::max(1.0, std::fabs(expected)))
    {
      char expected_text[32];
      std::snprintf(expected_text, sizeof expected_text, "%g", expected);
      throw std::runtime_error(origin + ": " + what + " " + text + " is not corner " + corner.name + "'s " +
                               expected_text + " " + unit);
    }
  };
  check(vdd, corner.vdd, "supply", "V");
  check(temperature, corner.temperature, "temperature", "C");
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

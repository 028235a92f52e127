#include "bench/corner.h"

#include <cmath>
#include <cstdio>
#include <stdexcept>

#include "liberty/parser.h"
#include "spice/measure.h"

namespace pecan {

namespace {

std::string text_of(double value) {
  char buffer[32];
  std::snprintf(buffer, sizeof buffer, "%g", value);
  return buffer;
}

}  // namespace

void check_library_corner(const std::string &library, const CornerSpec &corner) {
  liberty::Group root = liberty::parse_file(library);
  std::vector<const liberty::Group *> groups = root.groups_of("library");
  if (groups.size() != 1)
    throw std::runtime_error(library + ": " + std::to_string(groups.size()) + " library groups, 1 expected");
  auto check = [&](const char *name, double expected) {
    const liberty::Attribute *attribute = groups.front()->attribute(name);
    double value = 0;
    if (!attribute || attribute->values.size() != 1 || !parse_field(attribute->values.front(), value))
      throw std::runtime_error(library + ": no plain " + name + ", so its corner is unknown");
    if (std::fabs(value - expected) > 1e-9 * std::max(1.0, std::fabs(expected)))
      throw std::runtime_error(library + ": " + name + " " + text_of(value) + " is not corner " + corner.name +
                               "'s " + text_of(expected));
  };
  check("nom_voltage", corner.vdd);
  check("nom_temperature", corner.temperature);
}

BenchCorner bench_corner(const BenchCornerRequest &request) {
  std::string name = request.corner;
  if (!request.signoff_corner.empty()) {
    if (!name.empty() && name != request.signoff_corner)
      throw std::runtime_error("--corner " + name + " differs from SIGNOFF_CORNER " + request.signoff_corner);
    name = request.signoff_corner;
  }
  if (name.empty())
    name = "tt";
  BenchCorner corner;
  corner.kit = kit_corner(request.pdk_root, name);
  corner.header = read_corner_header(corner.kit);
  corner.spec = corner_spec(corner.kit, corner.header);
  check_corner_conditions(corner.spec, request.signoff_vdd, request.signoff_temperature,
                          "corner " + name + " under signoff (SIGNOFF_VDD, SIGNOFF_TEMP)");
  if (!request.library.empty())
    corner.library = request.library;
  else if (!request.library_dir.empty())
    corner.library = request.library_dir + "/" + pecan_library_file(corner.kit);
  else
    throw std::runtime_error("corner " + name + ": no library; give --lib FILE or --lib-dir DIR");
  check_library_corner(corner.library, corner.spec);
  return corner;
}

}  // namespace pecan

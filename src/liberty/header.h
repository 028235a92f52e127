// The kit Liberty header: thresholds, derate, units, nominal PVT and the
// delay template axes that seed our grid.
#pragma once

#include <string>
#include <vector>

namespace pecan {

struct Unit {
  std::string text;    // as written in the kit, e.g. "1ns" or "1,pf"
  double si = 0.0;     // the size of one unit in SI (1e-9 for 1ns)
};

struct KitHeader {
  std::string path;
  std::string library_name;

  // all thresholds are fractions of the supply (the file holds percent)
  double input_threshold_rise = 0, input_threshold_fall = 0;
  double output_threshold_rise = 0, output_threshold_fall = 0;
  double slew_lower_rise = 0, slew_lower_fall = 0;
  double slew_upper_rise = 0, slew_upper_fall = 0;
  double slew_derate = 0;

  Unit time_unit, capacitive_load_unit, voltage_unit, current_unit;
  Unit leakage_power_unit, pulling_resistance_unit;

  double nom_process = 0, nom_temperature = 0, nom_voltage = 0;

  std::string template_name;        // TIMING_DELAY_7x7ds1
  std::vector<double> index_1;      // input transition, s
  std::vector<double> index_2;      // load, F, for drive strength 1
};

// Reads only the library-level attributes and the named template. A missing
// attribute or an unreadable group throws std::runtime_error whose message
// names the attribute and the file.
KitHeader read_kit_header(const std::string &path,
                          const std::string &template_name = "TIMING_DELAY_7x7ds1");

// The names of the header values in which two headers differ: thresholds,
// derate, units, nominal process and the template's breakpoints (nominal
// voltage and temperature, which name the corner, are left out).
std::vector<std::string> header_differences(const KitHeader &a, const KitHeader &b);

// The load axis (F) of the first cell_rise table of a cell in a kit library,
// or an empty vector when the library has no such cell.
std::vector<double> kit_load_axis(const std::string &path, const std::string &cell);

}  // namespace pecan

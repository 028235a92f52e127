// Sweep setups on the kit's own cells, shared by the tests that run ngspice.
#pragma once

#include <algorithm>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "characterise/decks.h"
#include "liberty/header.h"
#include "spice/kit.h"
#include "spice/runner.h"
#include "spice/template.h"
#include "support.h"

namespace pecan::test_support {

inline const char *kit_typ = "/opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib";
inline const char *kit_cells = "/opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice";

// The kit's sg13g2_nand2_1, A switching with B high and B switching with A
// high, on the given transitions and loads.
inline CellSetup kit_nand2_setup(const std::vector<double> &slews, const std::vector<double> &loads) {
  CellSetup setup;
  setup.cell = "sg13g2_nand2_1";
  setup.netlist = kit_cells;
  setup.ports = {"Y", "A", "B", "VDD", "VSS"};
  setup.roles.inputs = {"A", "B"};
  setup.roles.outputs = {"Y"};
  setup.output = "Y";
  setup.arcs = {{"A", {{"B", 1}}, "negative_unate"}, {"B", {{"A", 1}}, "negative_unate"}};
  setup.header = read_kit_header(kit_typ);
  setup.corner = {"tt", "mos_tt", 1.2, 25};
  setup.grid.base_slews = setup.grid.slews = slews;
  setup.grid.base_loads = setup.grid.loads = loads;
  return setup;
}

// One sweep deck of the project's template with the given control lines,
// run by ngspice on the kit in a folder of its own.
inline RunResult run_sweep_deck(const CellSetup &setup, const std::string &control) {
  std::string deck = sweep_deck(read_text_file(std::string(PECAN_SOURCE_DIR) + "/templates/arc_sweep.cir"), setup,
                                control, "* unit test deck");
  TempDir temp;
  RunResult result = run_deck(temp.path.string(), deck, kit_spice_env("/opt/pdk"));
  EXPECT_EQ(result.exit_code, 0) << result.output.substr(0, 4000);
  return result;
}

// A point of a marked sweep, listed again with a quarter of its fine step
// throughout (a twentieth of the shorter of its ramp and measured slew) up
// to the given stop time, as a reference for the marked run.
inline Point fine_reference(const CellSetup &setup, Point point, const PointResult &measured, double stop) {
  double ramp = full_ramp(setup.header, setup.grid.slews[point.slew_index],
                          input_rises(setup.arcs[point.arc], point.output_rise));
  point.tstop = stop;
  point.tmax = std::min(ramp, measured.slew * setup.header.slew_derate) / (4 * step_fraction);
  return point;
}

}  // namespace pecan::test_support

#include <gtest/gtest.h>

#include <cstdlib>
#include <functional>
#include <stdexcept>
#include <string>
#include <vector>

#include "cell/analysis.h"
#include "support.h"

namespace pecan {
namespace {

using pecan::test_support::expect_error;

using Names = std::vector<std::string>;

std::string synthetic_path() { return std::string(PECAN_SOURCE_DIR) + "/tests/cases/cell/synthetic.spice"; }

std::string kit_netlist() {
  const char *root = std::getenv("PDK_ROOT");
  return std::string(root ? root : "/opt/pdk") + "/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice";
}


// synthetic cells

TEST(CellPins, SyntheticInverter) {
  PinRoles roles = pin_roles(read_subckt(synthetic_path(), "syn_inv_1"));
  EXPECT_EQ(roles.inputs, Names{"A"});
  EXPECT_EQ(roles.outputs, Names{"Y"});
  EXPECT_EQ(roles.power, "VDD");
  EXPECT_EQ(roles.ground, "VSS");
}

TEST(CellPins, SyntheticNand2MatchesNodesWithoutCase) {
  PinRoles roles = pin_roles(read_subckt(synthetic_path(), "syn_nand2_1"));
  EXPECT_EQ(roles.inputs, (Names{"A", "B"}));
  EXPECT_EQ(roles.outputs, Names{"Y"});
  EXPECT_EQ(roles.power, "vdd");
  EXPECT_EQ(roles.ground, "vss");
}

TEST(CellPins, SyntheticAoi21AndXor2) {
  PinRoles aoi = pin_roles(read_subckt(synthetic_path(), "syn_a21oi_1"));
  EXPECT_EQ(aoi.inputs, (Names{"A1", "A2", "B1"}));
  EXPECT_EQ(aoi.outputs, Names{"Y"});

  PinRoles xor2 = pin_roles(read_subckt(synthetic_path(), "syn_xor2_1"));
  EXPECT_EQ(xor2.inputs, (Names{"A", "B"}));
  EXPECT_EQ(xor2.outputs, Names{"X"});
}

TEST(CellPins, InternalNodesOnceInOrderOfUse) {
  // ports and ground are left out whatever their case; a node used twice is named once
  Subckt cell = parse_subckt(".subckt two Y A B VDD VSS\nXN0 mid A vss VSS sg13_lv_nmos w=1u\n"
                             "XN1 y B MID vss sg13_lv_nmos w=1u\nXP0 Y A Xb VDD sg13_lv_pmos w=1u\n"
                             "XP1 Xb B vdd 0 sg13_lv_pmos w=1u\n.ends\n",
                             "two", "two.spice");
  EXPECT_EQ(internal_nodes(cell), (Names{"mid", "Xb"}));

  EXPECT_EQ(internal_nodes(read_subckt(synthetic_path(), "syn_inv_1")), Names{});
  EXPECT_EQ(internal_nodes(read_subckt(kit_netlist(), "sg13g2_mux4_1")).size(), 13u);
}

TEST(CellPins, FloatingPortThrows) {
  Subckt cell = read_subckt(synthetic_path(), "syn_float_1");
  expect_error([&] { pin_roles(cell); }, {"syn_float_1", "port C", "no MOS"});
}

TEST(CellPins, PortOnGateAndDrainThrows) {
  Subckt cell = read_subckt(synthetic_path(), "syn_keeper_1");
  expect_error([&] { pin_roles(cell); }, {"syn_keeper_1", "port Q", "not supported"});
}

TEST(CellPins, MissingSupplyThrows) {
  Subckt cell = read_subckt(synthetic_path(), "syn_gnd_1");
  expect_error([&] { pin_roles(cell); }, {"syn_gnd_1", "VSS"});

  Subckt no_power = parse_subckt(".subckt np Y A VSS\nXN0 Y A VSS VSS sg13_lv_nmos w=1u\n.ends\n", "np", "np.spice");
  expect_error([&] { pin_roles(no_power); }, {"np", "VDD"});
}

TEST(CellPins, PortOnlyOnBulkOrDiodeThrows) {
  Subckt bulk = parse_subckt(".subckt bk Y A B VDD VSS\nXN0 Y A VSS B sg13_lv_nmos w=1u\n"
                             "XP0 Y A VDD VDD sg13_lv_pmos w=1u\n.ends\n",
                             "bk", "bk.spice");
  expect_error([&] { pin_roles(bulk); }, {"bk", "port B"});

  Subckt antenna = read_subckt(kit_netlist(), "sg13g2_antennanp");
  expect_error([&] { pin_roles(antenna); }, {"sg13g2_antennanp", "port A"});
}

TEST(CellPins, HandBuiltMosWithShortNodeListThrows) {
  Subckt cell;
  cell.name = "hand";
  cell.ports = {"Y", "A", "VDD", "VSS"};
  cell.devices.push_back({"XN0", {"Y", "A"}, "sg13_lv_nmos", {}});
  expect_error([&] { pin_roles(cell); }, {"hand", "XN0"});
}

// kit cells

struct KitCase {
  std::string cell;
  Names inputs;
  Names outputs;
};

TEST(CellPins, KitCells) {
  std::vector<KitCase> cases = {
      {"sg13g2_inv_1", {"A"}, {"Y"}},
      {"sg13g2_nand2_1", {"A", "B"}, {"Y"}},
      {"sg13g2_nand3_1", {"A", "B", "C"}, {"Y"}},
      {"sg13g2_buf_8", {"A"}, {"X"}},
      {"sg13g2_a21oi_2", {"A1", "A2", "B1"}, {"Y"}},
      {"sg13g2_o21ai_1", {"A1", "A2", "B1"}, {"Y"}},
      {"sg13g2_xor2_1", {"A", "B"}, {"X"}},
      {"sg13g2_mux2_1", {"A0", "A1", "S"}, {"X"}},
      {"sg13g2_tiehi", {}, {"L_HI"}},
  };
  for (const KitCase &kit : cases) {
    PinRoles roles = pin_roles(read_subckt(kit_netlist(), kit.cell));
    EXPECT_EQ(roles.inputs, kit.inputs) << kit.cell;
    EXPECT_EQ(roles.outputs, kit.outputs) << kit.cell;
    EXPECT_EQ(roles.power, "VDD") << kit.cell;
    EXPECT_EQ(roles.ground, "VSS") << kit.cell;
  }
}

TEST(CellPins, KitSignalHoldIsNotSupported) {
  Subckt cell = read_subckt(kit_netlist(), "sg13g2_sighold");
  expect_error([&] { pin_roles(cell); }, {"sg13g2_sighold", "port SH", "not supported"});
}

}  // namespace
}  // namespace pecan

#include <gtest/gtest.h>

#include <cstdlib>
#include <functional>
#include <stdexcept>
#include <string>
#include <vector>

#include "cell/netlist.h"
#include "support.h"

namespace pecan {
namespace {

using pecan::test_support::expect_error;

std::string synthetic_path() { return std::string(PECAN_SOURCE_DIR) + "/tests/cases/cell/synthetic.spice"; }

std::string kit_netlist() {
  const char *root = std::getenv("PDK_ROOT");
  return std::string(root ? root : "/opt/pdk") + "/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice";
}


// reading blocks

TEST(CellNetlist, ReadsInverterWithContinuationAndInlineComments) {
  Subckt inv = read_subckt(synthetic_path(), "syn_inv_1");
  EXPECT_EQ(inv.name, "syn_inv_1");
  EXPECT_EQ(inv.ports, (std::vector<std::string>{"Y", "A", "VDD", "VSS"}));
  ASSERT_EQ(inv.devices.size(), 2u);

  const Device &pmos = inv.devices[0];
  EXPECT_EQ(pmos.name, "XP0");
  EXPECT_EQ(pmos.nodes, (std::vector<std::string>{"Y", "A", "VDD", "VDD"}));
  EXPECT_EQ(pmos.model, "sg13_lv_pmos");
  EXPECT_EQ(pmos.params.at("w"), "1.12u");
  EXPECT_EQ(pmos.params.at("m"), "1");
  EXPECT_EQ(pmos.params.count("$"), 0u);

  const Device &nmos = inv.devices[1];
  EXPECT_EQ(nmos.params.at("w"), "740.00n");
  EXPECT_EQ(nmos.params.at("l"), "130.00n");
  EXPECT_EQ(nmos.params.size(), 4u);
}

TEST(CellNetlist, TextIsTheBlockAsWritten) {
  Subckt inv = read_subckt(synthetic_path(), "syn_inv_1");
  EXPECT_EQ(inv.text.rfind(".subckt syn_inv_1 Y A VDD VSS\n", 0), 0u);
  EXPECT_NE(inv.text.find("$ pull-up\n+ m=1\n"), std::string::npos);
  EXPECT_EQ(inv.text.substr(inv.text.size() - 6), ".ends\n");
}

TEST(CellNetlist, NamesMatchWithoutCaseAndKeepTheirCase) {
  Subckt nand = read_subckt(synthetic_path(), "SYN_NAND2_1");
  EXPECT_EQ(nand.name, "syn_nand2_1");
  EXPECT_EQ(nand.ports, (std::vector<std::string>{"Y", "A", "B", "vdd", "vss"}));
  ASSERT_EQ(nand.devices.size(), 4u);
  EXPECT_EQ(nand.devices[0].nodes[0], "y");
  EXPECT_EQ(nand.devices[1].params.at("w"), "1.12u");
  EXPECT_EQ(nand.devices[1].params.at("l"), "130.00n");
}

TEST(CellNetlist, PortsOnContinuationLine) {
  Subckt xor2 = read_subckt(synthetic_path(), "syn_xor2_1");
  EXPECT_EQ(xor2.ports, (std::vector<std::string>{"X", "A", "B", "VDD", "VSS"}));
  EXPECT_EQ(xor2.devices.size(), 12u);
}

TEST(CellNetlist, ReadsKitNand2) {
  Subckt nand = read_subckt(kit_netlist(), "sg13g2_nand2_1");
  EXPECT_EQ(nand.ports, (std::vector<std::string>{"Y", "A", "B", "VDD", "VSS"}));
  ASSERT_EQ(nand.devices.size(), 4u);
  for (const Device &device : nand.devices) {
    EXPECT_EQ(device.nodes.size(), 4u);
    EXPECT_TRUE(device.model == "sg13_lv_nmos" || device.model == "sg13_lv_pmos") << device.model;
  }
}

TEST(CellNetlist, AcceptsHighVoltageDevices) {
  Subckt cell = parse_subckt(".subckt hv Y A VDD VSS\nXN0 Y A VSS VSS sg13_hv_nmos w=1u l=450n\n.ends\n", "hv",
                             "hv.spice");
  ASSERT_EQ(cell.devices.size(), 1u);
  EXPECT_EQ(cell.devices[0].model, "sg13_hv_nmos");
}

// missing and garbled netlists

TEST(CellNetlist, MissingCellNamesCellAndFile) {
  expect_error([] { read_subckt(kit_netlist(), "sg13g2_absent_1"); }, {"sg13g2_absent_1", kit_netlist()});
}

TEST(CellNetlist, MissingFileNamesPath) {
  std::string path = std::string(PECAN_SOURCE_DIR) + "/tests/cases/cell/absent.spice";
  expect_error([&] { read_subckt(path, "sg13g2_inv_1"); }, {path, "sg13g2_inv_1"});
}

TEST(CellNetlist, MissingEndsThrows) {
  expect_error([] { parse_subckt("* deck\n.subckt open Y A VDD VSS\nXN0 Y A VSS VSS sg13_lv_nmos w=1u\n", "open", "open.spice"); },
               {"open.spice:2", "open", ".ends"});
}

TEST(CellNetlist, NestedSubcktThrows) {
  expect_error([] { parse_subckt(".subckt outer A\n.subckt inner B\n.ends\n.ends\n", "outer", "nest.spice"); },
               {"nest.spice:2", "outer", "nested"});
}

TEST(CellNetlist, LeadingContinuationThrows) {
  expect_error([] { parse_subckt("+ w=1u\n.subckt c A\n.ends\n", "c", "lead.spice"); }, {"lead.spice:1", "continuation"});
}

TEST(CellNetlist, MosWithThreeNodesThrows) {
  expect_error([] { parse_subckt(".subckt c Y A VDD VSS\n\nXN0 Y A VSS sg13_lv_nmos w=1u\n.ends\n", "c", "short.spice"); },
               {"short.spice:3", "XN0", "3 nodes"});
}

TEST(CellNetlist, InstanceWithoutModelThrows) {
  expect_error([] { parse_subckt(".subckt c Y\nX1 w=1u\n.ends\n", "c", "bare.spice"); }, {"bare.spice:2", "X1"});
}

TEST(CellNetlist, UnsupportedLineThrows) {
  expect_error([] { parse_subckt(".subckt c Y\n.param w=1u\n.ends\n", "c", "param.spice"); },
               {"param.spice:2", ".param"});
  expect_error([] { parse_subckt(".subckt c Y\nV1 Y 0 1.2\n.ends\n", "c", "source.spice"); }, {"source.spice:2", "V1"});
}

TEST(CellNetlist, DuplicateDefinitionThrows) {
  expect_error([] { parse_subckt(".subckt c Y\n.ends\n.SUBCKT C Y\n.ends\n", "c", "twice.spice"); },
               {"twice.spice:3", "line 1"});
}

TEST(CellNetlist, DuplicatePortThrows) {
  expect_error([] { parse_subckt(".subckt c Y A y\n.ends\n", "c", "ports.spice"); }, {"ports.spice:1", "port y"});
}

TEST(CellNetlist, EmptyParameterThrows) {
  expect_error([] { parse_subckt(".subckt c Y A VDD VSS\nXN0 Y A VSS VSS sg13_lv_nmos w=\n.ends\n", "c", "param.spice"); },
               {"param.spice:2", "XN0"});
}

// numbers

TEST(CellNetlist, SpiceNumbers) {
  EXPECT_DOUBLE_EQ(spice_number("740.00n"), 740e-9);
  EXPECT_EQ(spice_number("1.12u"), 1.12e-6);
  EXPECT_EQ(spice_number("2e-15"), 2e-15);
  EXPECT_EQ(spice_number("1meg"), 1e6);
  EXPECT_EQ(spice_number("1MEG"), 1e6);
  EXPECT_EQ(spice_number("3f"), 3e-15);
  EXPECT_EQ(spice_number("10k"), 1e4);
  EXPECT_EQ(spice_number("1.5"), 1.5);
  EXPECT_EQ(spice_number("2m"), 2e-3);
  EXPECT_EQ(spice_number("-.5p"), -0.5e-12);
  EXPECT_EQ(spice_number("1e3k"), 1e6);
  EXPECT_DOUBLE_EQ(spice_number("1mil"), 25.4e-6);
}

TEST(CellNetlist, GarbageNumbersThrow) {
  for (const std::string text : {"", "abc", "n", "1.2.3", "12q", "1e", "1e+", "1u5", "--1", ".", "1 u", "1e99999"})
    expect_error([&] { spice_number(text); }, {"'" + text + "'"});
}

}  // namespace
}  // namespace pecan

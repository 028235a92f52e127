#include <gtest/gtest.h>

#include <cmath>
#include <string>
#include <vector>

#include "rc/spef.h"
#include "support.h"

namespace {

using pecan::test_support::expect_error;

// one net from u1:Y through w:1 to u2:A, in fF and kilohms
const std::string wire_fF = R"(*SPEF "IEEE 1481-1998"
*DESIGN "wire"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 KOHM

*D_NET w 3.5
*CONN
*I u1:Y O *D sg13g2_inv_1
*I u2:A I *L 1.2 *D sg13g2_inv_1
*CAP
1 u1:Y 0.5
2 w:1 2   // wire middle
3 u2:A 1
*RES
1 u1:Y w:1 0.025
2 w:1 u2:A 0.0375
*END
)";

// the same net in pF and ohms
const std::string wire_pF = R"(*SPEF "IEEE 1481-1998"
*DESIGN "wire"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM

*D_NET w 0.0035
*CONN
*I u1:Y O *D sg13g2_inv_1
*I u2:A I *L 0.0012 *D sg13g2_inv_1
*CAP
1 u1:Y 0.0005
2 w:1 0.002
3 u2:A 0.001
*RES
1 u1:Y w:1 25
2 w:1 u2:A 37.5
*END
)";

std::string replaced(std::string text, const std::string &from, const std::string &to) {
  std::size_t at = text.find(from);
  if (at == std::string::npos)
    throw std::logic_error("'" + from + "' is not in the text");
  return text.replace(at, from.size(), to);
}

std::vector<pecan::RcNetwork> parse(const std::string &text) { return pecan::parse_spef(text, "test.spef"); }

void expect_parse_error(const std::string &text, const std::vector<std::string> &fragments) {
  expect_error([&] { parse(text); }, fragments);
}

std::string small_path() { return std::string(PECAN_SOURCE_DIR) + "/tests/cases/spef/small.spef"; }

const pecan::RcNetwork &net_named(const std::vector<pecan::RcNetwork> &nets, const std::string &name) {
  for (const pecan::RcNetwork &net : nets)
    if (net.name == name)
      return net;
  throw std::logic_error("no net " + name);
}

std::vector<std::string> sink_names(const pecan::RcNetwork &net) {
  std::vector<std::string> names;
  for (std::size_t sink : net.sinks)
    names.push_back(net.nodes[sink]);
  return names;
}

double total_ohms(const pecan::RcNetwork &net) {
  double sum = 0;
  for (const pecan::Resistor &resistor : net.resistors)
    sum += resistor.ohms;
  return sum;
}

double total_farads(const pecan::RcNetwork &net) {
  double sum = 0;
  for (const pecan::GroundCapacitor &capacitor : net.capacitors)
    sum += capacitor.farads;
  return sum;
}

void expect_relative(double actual, double expected, double tolerance) {
  EXPECT_LE(std::abs(actual - expected), tolerance * std::abs(expected)) << actual << " vs " << expected;
}

// small.spef

TEST(Spef, ReadsOpenRoadStyleFile) {
  auto nets = pecan::read_spef(small_path());
  ASSERT_EQ(nets.size(), 4u);
  EXPECT_EQ(nets[0].name, "in");
  EXPECT_EQ(nets[3].name, "out");

  const pecan::RcNetwork &line = net_named(nets, "n1");
  EXPECT_EQ(line.nodes.size(), 4u);
  EXPECT_EQ(line.nodes[line.driver], "u1:Y");
  EXPECT_EQ(sink_names(line), std::vector<std::string>({"u2:A"}));
  EXPECT_EQ(line.resistors.size(), 3u);
  EXPECT_NE(line.find("n1:1"), line.nodes.size());
  EXPECT_NE(line.find("n1:2"), line.nodes.size());
  expect_relative(total_ohms(line), 31.25, 1e-12);
  expect_relative(total_farads(line), 3.4e-15, 1e-12);

  const pecan::RcNetwork &fanout = net_named(nets, "n2");
  EXPECT_EQ(fanout.nodes.size(), 6u);
  EXPECT_EQ(fanout.nodes[fanout.driver], "u2:X");
  EXPECT_EQ(sink_names(fanout), std::vector<std::string>({"u3:A", "u4:A"}));
  expect_relative(total_ohms(fanout), 42.0, 1e-12);
  expect_relative(total_farads(fanout), 4.7e-15, 1e-12);
}

TEST(Spef, PortsDriveAndReceive) {
  auto nets = pecan::read_spef(small_path());

  const pecan::RcNetwork &input = net_named(nets, "in");
  EXPECT_EQ(input.nodes[input.driver], "in");
  EXPECT_EQ(sink_names(input), std::vector<std::string>({"u1:A"}));

  const pecan::RcNetwork &output = net_named(nets, "out");
  EXPECT_EQ(output.nodes[output.driver], "u3:Y");
  EXPECT_EQ(sink_names(output), std::vector<std::string>({"out"}));
  EXPECT_EQ(output.nodes.size(), 3u);
}

TEST(Spef, MissingFileFails) {
  expect_error([] { pecan::read_spef(std::string(PECAN_SOURCE_DIR) + "/tests/cases/spef/absent.spef"); },
               {"absent.spef"});
}

// units

TEST(Spef, UnitsGiveTheSameNetwork) {
  auto femto = parse(wire_fF);
  auto pico = parse(wire_pF);
  ASSERT_EQ(femto.size(), 1u);
  ASSERT_EQ(pico.size(), 1u);
  const pecan::RcNetwork &a = femto[0], &b = pico[0];

  EXPECT_EQ(a.nodes, b.nodes);
  EXPECT_EQ(a.driver, b.driver);
  EXPECT_EQ(a.sinks, b.sinks);
  ASSERT_EQ(a.resistors.size(), b.resistors.size());
  for (std::size_t k = 0; k < a.resistors.size(); ++k) {
    EXPECT_EQ(a.resistors[k].a, b.resistors[k].a);
    EXPECT_EQ(a.resistors[k].b, b.resistors[k].b);
    expect_relative(a.resistors[k].ohms, b.resistors[k].ohms, 1e-12);
  }
  ASSERT_EQ(a.capacitors.size(), b.capacitors.size());
  for (std::size_t k = 0; k < a.capacitors.size(); ++k) {
    EXPECT_EQ(a.capacitors[k].node, b.capacitors[k].node);
    expect_relative(a.capacitors[k].farads, b.capacitors[k].farads, 1e-12);
  }

  // SI values
  expect_relative(a.resistors[0].ohms, 25, 1e-12);
  expect_relative(a.capacitors[1].farads, 2e-15, 1e-12);
}

TEST(Spef, UnitMultiplierScales) {
  std::string text = replaced(replaced(wire_fF, "*C_UNIT 1 FF", "*C_UNIT 10 FF"), "*R_UNIT 1 KOHM", "*R_UNIT 0.5 KOHM");
  auto net = parse(text).at(0);
  expect_relative(net.capacitors[1].farads, 20e-15, 1e-12);
  expect_relative(net.resistors[0].ohms, 12.5, 1e-12);
}

TEST(Spef, TimeUnitIsRead) {
  EXPECT_DOUBLE_EQ(pecan::spef_units(wire_fF, "test.spef").time, 1e-9);
  pecan::SpefUnits units = pecan::spef_units(replaced(wire_pF, "*T_UNIT 1 NS", "*T_UNIT 1 PS"), "test.spef");
  EXPECT_DOUBLE_EQ(units.time, 1e-12);
  EXPECT_DOUBLE_EQ(units.capacitance, 1e-12);
  EXPECT_DOUBLE_EQ(units.resistance, 1);
  EXPECT_DOUBLE_EQ(pecan::spef_units(replaced(wire_pF, "1 NS", "1 US"), "test.spef").time, 1e-6);
}

TEST(Spef, UnknownUnitFails) {
  expect_parse_error(replaced(wire_fF, "1 FF", "1 XF"), {"test.spef:7:", "unknown unit 'XF'", "*C_UNIT"});
  expect_parse_error(replaced(wire_fF, "1 KOHM", "1 GOHM"), {"test.spef:8:", "unknown unit 'GOHM'"});
  expect_parse_error(replaced(wire_fF, "1 NS", "1 FS"), {"test.spef:6:", "unknown unit 'FS'", "*T_UNIT"});
  expect_parse_error(replaced(wire_fF, "*C_UNIT 1 FF", "*C_UNIT 0 FF"), {"test.spef:7:", "not positive"});
}

TEST(Spef, MissingUnitFails) {
  expect_parse_error(replaced(wire_fF, "*C_UNIT 1 FF", ""), {"test.spef:10:", "no *C_UNIT"});
  expect_parse_error(replaced(wire_fF, "*R_UNIT 1 KOHM", ""), {"test.spef:10:", "no *R_UNIT"});
  expect_parse_error("*SPEF \"IEEE 1481-1998\"\n*C_UNIT 1 FF\n", {"test.spef:2:", "no *R_UNIT"});
}

// errors within a net

TEST(Spef, GarbledNumberFails) {
  expect_parse_error(replaced(wire_fF, "2 w:1 2", "2 w:1 2..0"), {"test.spef:16:", "net 'w'", "garbled number '2..0'"});
  expect_parse_error(replaced(wire_fF, "w:1 u2:A 0.0375", "w:1 u2:A 0.0375x"), {"test.spef:20:", "'0.0375x'"});
  expect_parse_error(replaced(wire_fF, "*D_NET w 3.5", "*D_NET w nan"), {"test.spef:10:", "garbled number 'nan'"});
  expect_parse_error(replaced(wire_fF, "*C_UNIT 1 FF", "*C_UNIT one FF"), {"test.spef:7:", "garbled number 'one'"});
  expect_parse_error(replaced(wire_fF, "*L 1.2", "*L 1,2"), {"test.spef:13:", "garbled number '1,2'"});
}

TEST(Spef, UnknownNodeFails) {
  expect_parse_error(replaced(wire_fF, "3 u2:A 1", "3 u9:A 1"),
                     {"test.spef:17:", "net 'w'", "node 'u9:A'", "neither in *CONN nor an internal node"});
  expect_parse_error(replaced(wire_fF, "1 u1:Y w:1 0.025", "1 u1:Y v:1 0.025"), {"test.spef:19:", "node 'v:1'"});
  expect_parse_error(replaced(wire_fF, "1 u1:Y w:1 0.025", "1 u1:Y w:x 0.025"), {"test.spef:19:", "node 'w:x'"});

  // any internal number is fine
  auto net = parse(replaced(replaced(wire_fF, "2 w:1 2", "2 w:17 2"), "u1:Y w:1 0.025\n2 w:1", "u1:Y w:17 0.025\n2 w:17"));
  EXPECT_NE(net.at(0).find("w:17"), net.at(0).nodes.size());
}

TEST(Spef, NodeOnlyInResFails) {
  expect_parse_error(replaced(wire_fF, "2 w:1 u2:A 0.0375", "2 w:1 w:99 0.0375\n3 w:99 u2:A 0.001"),
                     {"test.spef:20:", "net 'w'", "node 'w:99' is named only in *RES"});
}

TEST(Spef, ZeroOhmResistorFails) {
  expect_parse_error(replaced(wire_fF, "2 w:1 u2:A 0.0375", "2 w:1 u2:A 0"),
                     {"test.spef:20:", "net 'w'", "has no resistance"});
}

TEST(Spef, CoordinateLinesAreSkipped) {
  auto nets = parse(replaced(wire_fF, "*I u2:A I *L 1.2 *D sg13g2_inv_1",
                             "*I u2:A I *L 1.2 *D sg13g2_inv_1\n*N w:1 *C 12.5 40.2"));
  EXPECT_EQ(nets.at(0).nodes.size(), 3u);
}

TEST(Spef, CouplingCapacitorFails) {
  expect_parse_error(replaced(wire_fF, "2 w:1 2", "2 w:1 v:1 2"),
                     {"test.spef:16:", "net 'w'", "coupling capacitors are not supported yet"});
}

TEST(Spef, DriverCountFails) {
  expect_parse_error(replaced(wire_fF, "*I u1:Y O", "*I u1:Y I"), {"test.spef:10:", "net 'w'", "no driver"});
  expect_parse_error(replaced(wire_fF, "*I u2:A I", "*I u2:A O"),
                     {"test.spef:13:", "net 'w'", "two drivers", "'u1:Y'", "'u2:A'"});
  expect_parse_error(replaced(wire_fF, "*I u2:A I *L 1.2 *D sg13g2_inv_1", "*I u2:A I *L 1.2 *D sg13g2_inv_1\n*P w I"),
                     {"net 'w'", "two drivers", "'w'"});
}

TEST(Spef, ResistorLoopFails) {
  expect_parse_error(replaced(wire_fF, "*END", "3 u1:Y u2:A 1\n*END"),
                     {"test.spef:21:", "net 'w'", "resistor loop", "'u1:Y'", "'u2:A'"});
  expect_parse_error(replaced(wire_fF, "*END", "3 w:1 w:1 1\n*END"), {"test.spef:21:", "resistor loop"});
}

TEST(Spef, UnreachedNodeFails) {
  // a pin on no resistor
  expect_parse_error(replaced(wire_fF, "2 w:1 u2:A 0.0375\n", ""),
                     {"test.spef:13:", "net 'w'", "node 'u2:A' is not reached by any resistor"});

  // an island of two internal nodes
  std::string island = replaced(replaced(wire_fF, "2 w:1 u2:A 0.0375", "2 w:1 u2:A 0.0375\n3 w:2 w:3 0.01"),
                                "3 u2:A 1", "3 u2:A 1\n4 w:2 0\n5 w:3 0");
  expect_parse_error(island, {"test.spef:18:", "net 'w'", "node 'w:2' is not connected to the driver 'u1:Y'"});
}

TEST(Spef, TotalCapacitanceIsChecked) {
  expect_parse_error(replaced(wire_fF, "*D_NET w 3.5", "*D_NET w 3.6"),
                     {"test.spef:10:", "net 'w'", "not within 1%"});
  EXPECT_NO_THROW(parse(replaced(wire_fF, "*D_NET w 3.5", "*D_NET w 3.52")));
}

// errors between nets

TEST(Spef, DuplicateNetFails) {
  std::string net = wire_fF.substr(wire_fF.find("*D_NET"));
  expect_parse_error(wire_fF + net, {"test.spef:22:", "net 'w'", "second *D_NET", "line 10"});
}

TEST(Spef, MissingEndFails) {
  expect_parse_error(replaced(wire_fF, "*END\n", ""), {"test.spef:10:", "net 'w'", "no *END"});

  std::string net = replaced(wire_fF.substr(wire_fF.find("*D_NET")), "w", "v");
  expect_parse_error(replaced(wire_fF, "*END\n", "") + net, {"test.spef:10:", "net 'w'", "no *END"});
}

TEST(Spef, NameMapIsApplied) {
  std::string text = replaced(wire_fF, "\n*D_NET w 3.5", "*NAME_MAP\n*1 w\n*2 u1\n\n*D_NET *1 3.5");
  text = replaced(replaced(text, "*I u1:Y O", "*I *2:Y O"), "1 u1:Y w:1", "1 *2:Y *1:1");
  auto nets = parse(text);
  EXPECT_EQ(nets.at(0).name, "w");
  EXPECT_EQ(nets.at(0).nodes[nets.at(0).driver], "u1:Y");
  EXPECT_NE(nets.at(0).find("w:1"), nets.at(0).nodes.size());

  expect_parse_error(replaced(text, "*2 u1", "*3 u1"), {"'*2' is not in *NAME_MAP"});
}

TEST(Spef, GarbledStructureFails) {
  expect_parse_error(replaced(wire_fF, "*SPEF", "*SPEX"), {"test.spef:1:", "*SPEF"});
  expect_parse_error(replaced(wire_fF, "*CAP\n", "*CAPS\n"), {"test.spef:14:", "unexpected keyword *CAPS"});
  expect_parse_error(replaced(wire_fF, "*I u2:A I", "*I u2:A B"), {"test.spef:13:", "bidirectional"});
  expect_parse_error(replaced(wire_fF, "*I u2:A I", "*I u2:A X"), {"test.spef:13:", "not I, O or B"});
  expect_parse_error(replaced(wire_fF, "*CAP\n", "*DESIGN \"wire\"\n*CAP\n"), {"test.spef:14:", "unexpected keyword *DESIGN"});
  expect_parse_error(replaced(wire_fF, "*CONN\n*I u1:Y O *D sg13g2_inv_1\n*I u2:A I *L 1.2 *D sg13g2_inv_1\n", ""),
                     {"test.spef:11:", "*CAP before *CONN"});
  expect_parse_error(replaced(wire_pF, "*DESIGN", "*DESIGNER"), {"test.spef:2:", "unknown keyword *DESIGNER"});
}

TEST(Spef, NetByNameOrAClearError) {
  std::string path = std::string(PECAN_SOURCE_DIR) + "/tests/cases/nets/line_long.spef";
  pecan::RcNetwork net = pecan::read_spef_net(path, "drv_net");
  EXPECT_EQ(net.name, "drv_net");
  expect_error([&] { pecan::read_spef_net(path, "clk_net"); }, {"line_long.spef", "no net clk_net", "drv_net"});
  expect_error([&] { pecan::read_spef_net(path + ".absent", "drv_net"); }, {"line_long.spef.absent"});
}

}  // namespace

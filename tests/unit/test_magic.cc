#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <string>

#include "rc/magic.h"
#include "rc/spef.h"
#include "support.h"

namespace {

using pecan::test_support::expect_error;
using pecan::test_support::TempDir;

std::string kit_tech() {
  const char *root = std::getenv("PDK_ROOT");
  return std::string(root && *root ? root : "/opt/pdk") + "/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.tech";
}

// A straight wire in two segments, its Magic files spelled out here: 100 um
// of Metal2 from the port p0, a via2, then 50 um of Metal3, between a driver
// pin drv/Y and a receiver pin rcv1/A (each reached through a via1).
struct Wire {
  std::map<std::string, std::string> files;

  Wire() {
    files["net.ext"] =
        "timestamp 0\nversion 8.3\ntech ihp-sg13g2\nstyle ngspice()\nscale 1000 1 0.5\n"
        "resistclasses 3000000 67000 110 88 88 88 88 18 11 7000 260000 1360000\n"
        "use cellx rcv1 1 0 30000 0 1 0\n"
        "use cellx drv 1 0 0 0 1 0\n"
        "port \"p0\" 1 0 0 40 40 m2\n"
        "node \"p0\" 100 10000 0 0 m2 0 0\n"
        "equiv \"p0\" \"a\"\n"
        "cap \"rcv1/Y\" \"rcv1/A\" 20\n"
        "cap \"rcv1/A\" \"SUB\" 10\n"
        "substrate \"SUB\" 0 0 0 0 space\n"
        "merge \"rcv1/A\" \"drv/Y\" -30 0 0\n"
        "merge \"drv/Y\" \"p0\"\n";
    files["cellx.ext"] =
        "timestamp 0\nversion 8.3\ntech ihp-sg13g2\nstyle ngspice()\nscale 1000 1 0.5\nabstract\n"
        "port \"Y\" 2 0 0 10 10 m1\nport \"A\" 3 0 0 10 10 m1\n"
        "node \"Y\" 1 100 0 0 m1 0 0\nnode \"A\" 1 50 0 0 m1 0 0\n"
        "node \"SUB\" 0 0 0 0 space 0 0\n";
    files["net.res.ext"] =
        "scale 1000 1 0.5\n"
        "rnode \"drv/Y\" 0 0 0 0 0\n"
        "rnode \"p0\" 0 0 0 0 0\n"
        "rnode \"a\" 0 0 20000 0 0\n"
        "rnode \"b\" 0 0 20020 20 0\n"
        "rnode \"c\" 0 0 30020 20 0\n"
        "rnode \"rcv1/A\" 0 0 30000 0 0\n"
        "resist \"drv/Y\" \"p0\" 9\n"
        "resist \"p0\" \"a\" 44\n"
        "resist \"a\" \"b\" 9\n"
        "resist \"b\" \"c\" 22\n"
        "resist \"c\" \"rcv1/A\" 9\n";
    files["net.mag"] =
        "magic\ntech ihp-sg13g2\ntimestamp 0\n"
        "<< via1 >>\nrect 0 0 20 20\nrect 15000 0 15020 20\n"
        "<< metal2 >>\nrect 0 0 10020 20\n"
        "<< via2 >>\nrect 10000 0 10020 20\n"
        "<< metal3 >>\nrect 10000 0 15020 20\n"
        "<< end >>\n";
    files["net.done"] = "net ngspice()\ntech_lambda 1 2\n";
  }

  void replace(const std::string &file, const std::string &from, const std::string &to) {
    std::string &text = files.at(file);
    std::size_t at = text.find(from);
    ASSERT_NE(at, std::string::npos) << from;
    text.replace(at, from.size(), to);
  }

  pecan::MagicNet read(const TempDir &dir) const {
    for (const auto &[name, text] : files)
      std::ofstream(dir.path / name) << text;
    static const pecan::MagicRules rules = pecan::read_magic_rules(kit_tech(), "ngspice()");
    return pecan::read_magic_net(dir.path.string(), "net", rules, "drv_net");
  }
};

double node_farads(const pecan::RcNetwork &network, const std::string &node) {
  std::size_t index = network.find(node);
  for (const pecan::GroundCapacitor &cap : network.capacitors)
    if (cap.node == index)
      return cap.farads;
  ADD_FAILURE() << "no capacitor on " << node;
  return 0;
}

TEST(Magic, StylesReadTheirOwnFiguresFromTheKitRules) {
  pecan::MagicRules typical = pecan::read_magic_rules(kit_tech(), "ngspice()");
  pecan::MagicRules slow = pecan::read_magic_rules(kit_tech(), "ngspice(hrhc)");
  pecan::MagicRules fast = pecan::read_magic_rules(kit_tech(), "ngspice(lrlc)");
  // Metal2 at 0.2 um: area 18.180 aF/um2 and fringe 34.798 aF/um typical
  EXPECT_NEAR(typical.wire_cap_per_um("metal2", 0.2), 18.180 * 0.2 + 2 * 34.798, 1e-9);
  EXPECT_NEAR(slow.wire_cap_per_um("metal2", 0.2), 19.561 * 0.2 + 2 * 38.041, 1e-9);
  EXPECT_NEAR(fast.wire_cap_per_um("metal2", 0.2), 16.737 * 0.2 + 2 * 31.517, 1e-9);
  EXPECT_NEAR(typical.wire_cap_per_um("metal3", 0.2), 11.994 * 0.2 + 2 * 31.352, 1e-9);
  EXPECT_TRUE(typical.contacts.count("via1"));
  EXPECT_TRUE(typical.contacts.count("via3"));
  expect_error([] { pecan::read_magic_rules(kit_tech(), "ngspice(nokit)"); }, {"no variant (nokit)"});
  expect_error([] { pecan::read_magic_rules(kit_tech(), "nokit()"); }, {"no extract style nokit"});
  expect_error([] { pecan::read_magic_rules(kit_tech(), "ngspice"); }, {"not NAME(VARIANT)"});
}

TEST(Magic, TwoSegmentWireSpreadsByLengthTimesTheLayersFigure) {
  TempDir dir;
  pecan::MagicNet net = Wire().read(dir);

  // Magic's total: 10000 aF on the net, 100 and 50 aF of pins, -30 aF of the
  // pin merge, 20 aF of coupling to rcv1/Y and 10 aF to the substrate
  const double total = 10150e-18;
  EXPECT_NEAR(net.magic_farads, total, 1e-24);
  EXPECT_NEAR(net.grounded_coupling_farads, 20e-18, 1e-24);
  EXPECT_EQ(net.grounded_couplings, 1);

  // the hand calculation: 100 um x 73.232 aF/um on Metal2 and 50 um x 65.1028 aF/um on
  // Metal3, scaled to the total, half of each to either end
  double metal2 = 100 * (18.180 * 0.2 + 2 * 34.798), metal3 = 50 * (11.994 * 0.2 + 2 * 31.352);
  double scale = 10150 / (metal2 + metal3);
  EXPECT_NEAR(net.rule_farads, (metal2 + metal3) * 1e-18, 1e-24);
  const pecan::RcNetwork &network = net.network;
  EXPECT_EQ(network.nodes[network.driver], "drv:Y");
  ASSERT_EQ(network.sinks.size(), 1u);
  EXPECT_EQ(network.nodes[network.sinks[0]], "rcv1:A");
  EXPECT_NEAR(node_farads(network, "drv:Y"), 0, 1e-30);
  EXPECT_NEAR(node_farads(network, "rcv1:A"), 0, 1e-30);
  double sum = 0;
  for (const pecan::GroundCapacitor &cap : network.capacitors)
    sum += cap.farads;
  EXPECT_NEAR(sum, total, 1e-27);
  // p0, a, b and c in the order found from the driver
  EXPECT_NEAR(node_farads(network, "drv_net:1"), metal2 * scale / 2 * 1e-18, 1e-27);
  EXPECT_NEAR(node_farads(network, "drv_net:2"), metal2 * scale / 2 * 1e-18, 1e-27);
  EXPECT_NEAR(node_farads(network, "drv_net:3"), metal3 * scale / 2 * 1e-18, 1e-27);
  EXPECT_NEAR(node_farads(network, "drv_net:4"), metal3 * scale / 2 * 1e-18, 1e-27);
  EXPECT_EQ(net.vias, 1);
  EXPECT_EQ(net.pin_resistors, 2);
  EXPECT_NEAR(net.layers.at("metal2").length_um, 100, 1e-9);
  EXPECT_NEAR(net.layers.at("metal3").length_um, 50, 1e-9);
  // 88 mohm a square at 0.2 um is 0.44 ohm/um, the figure the report gives
  EXPECT_NEAR(net.layers.at("metal2").ohms / net.layers.at("metal2").length_um, 0.088 / 0.2, 1e-12);
  EXPECT_NEAR(net.layers.at("metal2").farads + net.layers.at("metal3").farads, total, 1e-27);
  EXPECT_NEAR(net.path_ohms.at("rcv1:A"), 93, 1e-9);
}

TEST(Magic, WrittenSpefKeepsMagicsPathResistanceAndTotal) {
  TempDir dir;
  pecan::MagicNet net = Wire().read(dir);
  std::string spef = pecan::magic_spef(net, "net", "a test");
  std::vector<pecan::RcNetwork> read = pecan::parse_spef(spef, "net.spef");
  ASSERT_EQ(read.size(), 1u);
  double farads = 0, ohms = 0;
  for (const pecan::GroundCapacitor &cap : read[0].capacitors)
    farads += cap.farads;
  for (const pecan::Resistor &res : read[0].resistors)
    ohms += res.ohms;
  EXPECT_NEAR(farads, net.magic_farads, 1e-9 * net.magic_farads);
  EXPECT_NEAR(ohms, net.path_ohms.at("rcv1:A"), 1e-6);
  pecan::check_against_magic(net, read[0], "net.spef");
  pecan::RcNetwork wrong = read[0];
  wrong.resistors.back().ohms *= 1.001;
  expect_error([&] { pecan::check_against_magic(net, wrong, "net.spef"); }, {"net.spef", "path resistance to rcv1:A"});
  wrong = read[0];
  for (pecan::GroundCapacitor &cap : wrong.capacitors)
    cap.farads *= 1.00001;
  expect_error([&] { pecan::check_against_magic(net, wrong, "net.spef"); }, {"net.spef", "total capacitance"});
  std::string twin = pecan::magic_twin(net, "net", {"rcv1"}, "a test");
  EXPECT_NE(twin.find(".subckt net drv rcv1\n"), std::string::npos) << twin;
  expect_error([&] { pecan::magic_twin(net, "net", {"rcv2"}, "a test"); }, {"no sink of instance rcv2"});
}

TEST(Magic, MagscaleOrLambdaGiveTheSameNet) {
  TempDir plain, scaled;
  Wire wire;
  pecan::MagicNet first = wire.read(plain);
  // the same layout saved at the internal scale
  wire.files["net.mag"] =
      "magic\ntech ihp-sg13g2\nmagscale 1 2\ntimestamp 0\n"
      "<< via1 >>\nrect 0 0 40 40\nrect 30000 0 30040 40\n"
      "<< metal2 >>\nrect 0 0 20040 40\n"
      "<< via2 >>\nrect 20000 0 20040 40\n"
      "<< metal3 >>\nrect 20000 0 30040 40\n";
  pecan::MagicNet second = wire.read(scaled);
  ASSERT_EQ(first.network.capacitors.size(), second.network.capacitors.size());
  for (std::size_t k = 0; k < first.network.capacitors.size(); ++k)
    EXPECT_DOUBLE_EQ(first.network.capacitors[k].farads, second.network.capacitors[k].farads);
}

TEST(Magic, DriverIsThePinNearestThePortInEitherOrder) {
  TempDir first_dir, second_dir;
  Wire wire;
  EXPECT_EQ(wire.read(first_dir).driver, "drv:Y");
  // the port moved to the receiver's end: rcv1/A is then nearer
  wire.replace("net.ext", "port \"p0\" 1 0 0 40 40 m2", "port \"c\" 1 0 0 40 40 m2");
  wire.replace("net.ext", "node \"p0\" 100", "node \"c\" 100");
  wire.replace("net.ext", "equiv \"p0\" \"a\"", "equiv \"c\" \"a\"\nequiv \"c\" \"p0\"");
  wire.replace("net.ext", "merge \"drv/Y\" \"p0\"", "merge \"drv/Y\" \"c\"");
  EXPECT_EQ(wire.read(second_dir).driver, "rcv1:A");
}

TEST(Magic, GarbledOrMissingScaleLineFailsWithFileAndLine) {
  {
    TempDir dir;
    Wire wire;
    wire.replace("net.ext", "scale 1000 1 0.5", "scale 1000 x 0.5");
    expect_error([&] { wire.read(dir); }, {"net.ext:5:", "cscale"});
  }
  {
    TempDir dir;
    Wire wire;
    wire.replace("net.ext", "scale 1000 1 0.5\n", "");
    expect_error([&] { wire.read(dir); }, {"net.ext:8:", "before the scale line"});
  }
  {
    TempDir dir;
    Wire wire;
    wire.replace("net.res.ext", "scale 1000 1 0.5\n", "");
    expect_error([&] { wire.read(dir); }, {"net.res.ext:1:", "before the scale line"});
  }
  {
    TempDir dir;
    Wire wire;
    wire.replace("net.res.ext", "scale 1000 1 0.5", "scale 1000 1 0");
    expect_error([&] { wire.read(dir); }, {"net.res.ext:1:", "positive"});
  }
}

TEST(Magic, ResistanceScaleIsTheFilesOwn) {
  TempDir dir;
  Wire wire;
  // resistances in units of 2 ohms in both files
  wire.replace("net.res.ext", "scale 1000 1 0.5", "scale 2000 1 0.5");
  wire.replace("net.ext", "scale 1000 1 0.5", "scale 2000 1 0.5");
  wire.replace("net.res.ext", "\"p0\" \"a\" 44", "\"p0\" \"a\" 22");
  wire.replace("net.res.ext", "\"b\" \"c\" 22", "\"b\" \"c\" 11");
  EXPECT_NEAR(wire.read(dir).path_ohms.at("rcv1:A"), 2 * (9 + 22 + 9 + 11 + 9), 1e-9);
}

TEST(Magic, ScaleLinesThatDisagreeAreRefused) {
  for (const char *line : {"scale 2000 1 0.5", "scale 1000 2 0.5", "scale 1000 1 1"}) {
    TempDir dir;
    Wire wire;
    wire.replace("net.res.ext", "scale 1000 1 0.5", line);
    expect_error([&] { wire.read(dir); }, {"net.res.ext", "scale line differs"});
  }
}

TEST(Magic, UnknownLayerFailsWithFileAndLine) {
  TempDir dir;
  Wire wire;
  wire.replace("net.mag", "<< metal3 >>", "<< metal9 >>");
  expect_error([&] { wire.read(dir); }, {"net.mag:11:", "unknown layer metal9"});
}

TEST(Magic, NetWithoutAPortFailsWithFileAndLine) {
  TempDir dir;
  Wire wire;
  wire.replace("net.ext", "port \"p0\" 1 0 0 40 40 m2\n", "");
  expect_error([&] { wire.read(dir); }, {"net.ext:1:", "no port"});
}

TEST(Magic, SecondPortIsRefused) {
  TempDir dir;
  Wire wire;
  wire.replace("net.ext", "port \"p0\" 1 0 0 40 40 m2\n", "port \"p0\" 1 0 0 40 40 m2\nport \"c\" 2 0 0 40 40 m3\n");
  expect_error([&] { wire.read(dir); }, {"net.ext:10:", "second port"});
}

TEST(Magic, RnodeCapacitanceJustPastTheLimitIsRefused) {
  // the net holds 10150 aF, so 0.1% is 10.15 aF
  {
    TempDir dir;
    Wire wire;
    wire.replace("net.res.ext", "rnode \"a\" 0 0 20000", "rnode \"a\" 0 10.1 20000");
    EXPECT_NEAR(wire.read(dir).rnode_farads, 10.1e-18, 1e-24);
  }
  {
    TempDir dir;
    Wire wire;
    wire.replace("net.res.ext", "rnode \"a\" 0 0 20000", "rnode \"a\" 0 10.2 20000");
    expect_error([&] { wire.read(dir); }, {"net.res.ext:4:", "spreads the net's capacitance itself"});
  }
}

// p0 to c as one 145 um resistor, with no node at the layer change
void one_resistor_from_p0_to_c(Wire &wire) {
  wire.replace("net.res.ext", "resist \"p0\" \"a\" 44\nresist \"a\" \"b\" 9\nresist \"b\" \"c\" 22\n",
               "resist \"p0\" \"c\" 75\n");
  wire.replace("net.res.ext", "rnode \"c\" 0 0 30020 20 0", "rnode \"c\" 0 0 29000 0 0");
  wire.replace("net.ext", "equiv \"p0\" \"a\"", "equiv \"p0\" \"c\"");
  wire.replace("net.res.ext", "rnode \"a\" 0 0 20000 0 0\nrnode \"b\" 0 0 20020 20 0\n", "");
}

TEST(Magic, LongResistorOverAViaOrABendOrTwoLayersIsRefused) {
  {
    // the via2 under the midpoint of that resistor
    TempDir dir;
    Wire wire;
    wire.replace("net.mag", "rect 10000 0 10020 20", "rect 7250 0 7270 20");
    one_resistor_from_p0_to_c(wire);
    expect_error([&] { wire.read(dir); }, {"net.res.ext:", "across a via2", "label at each layer change"});
  }
  {
    // the same resistor with the via off its midpoint: Metal2 there, Metal3 at c
    TempDir dir;
    Wire wire;
    one_resistor_from_p0_to_c(wire);
    expect_error([&] { wire.read(dir); }, {"net.res.ext:", "not at c", "label at each layer change"});
  }
  {
    // b moved 80 units up beside a jog whose tile lies under the midpoint of
    // b to c: that resistor no longer runs straight
    TempDir dir;
    Wire wire;
    wire.replace("net.mag", "<< metal3 >>\nrect 10000 0 15020 20",
                 "<< metal3 >>\nrect 10000 0 15020 20\nrect 10000 20 10020 60\nrect 12500 20 12520 60");
    wire.replace("net.res.ext", "rnode \"b\" 0 0 20020 20 0", "rnode \"b\" 0 0 20000 100 0");
    expect_error([&] { wire.read(dir); }, {"net.res.ext:", "bends"});
  }
}

TEST(Magic, ViaAndBendLimitsJustPast) {
  // the via2 square is 40 units a side, so a resistor over it may run 160
  auto via_run = [](long from, long to) {
    TempDir dir;
    Wire wire;
    wire.replace("net.res.ext", "rnode \"a\" 0 0 20000 0 0", "rnode \"a\" 0 0 " + std::to_string(from) + " 0 0");
    wire.replace("net.res.ext", "rnode \"b\" 0 0 20020 20 0", "rnode \"b\" 0 0 " + std::to_string(to) + " 0 0");
    return wire.read(dir).vias;
  };
  EXPECT_EQ(via_run(19920, 20080), 1);
  expect_error([&] { via_run(19920, 20081); }, {"net.res.ext:10:", "across a via2"});

  // the Metal3 wire is 40 units wide, so b to c may be offset by 40 across it
  auto offset_run = [](long offset, bool widen) {
    TempDir dir;
    Wire wire;
    wire.replace("net.res.ext", "rnode \"c\" 0 0 30020 20 0", "rnode \"c\" 0 0 30020 0 0");
    wire.replace("net.res.ext", "rnode \"b\" 0 0 20020 20 0", "rnode \"b\" 0 0 20020 " + std::to_string(offset) + " 0");
    if (widen)
      wire.replace("net.mag", "<< metal3 >>\nrect 10000 0 15020 20", "<< metal3 >>\nrect 10000 0 15020 20\nrect 10000 20 10020 30");
    return wire.read(dir).layers.at("metal3").length_um;
  };
  EXPECT_NEAR(offset_run(40, false), (10000 + 40) * 0.005, 1e-9);
  expect_error([&] { offset_run(42, true); }, {"net.res.ext:11:", "bends"});
}

TEST(Magic, MissingNodeOrMergeLineIsRefused) {
  {
    // the net's own node line gone: Magic's total falls far below the wire's
    TempDir dir;
    Wire wire;
    wire.replace("net.ext", "node \"p0\" 100 10000 0 0 m2 0 0\n", "");
    expect_error([&] { wire.read(dir); }, {"net.ext", "times the wire's", "missing or wrong"});
  }
  {
    // the receiver pin's merge gone: rcv1/A is on the tree but not on the net
    TempDir dir;
    Wire wire;
    wire.replace("net.ext", "merge \"rcv1/A\" \"drv/Y\" -30 0 0\n", "");
    expect_error([&] { wire.read(dir); }, {"net.res.ext:7:", "rcv1/A", "not on the net"});
  }
  {
    TempDir dir;
    Wire wire;
    wire.replace("cellx.ext", "style ngspice()", "style ngspice(lrlc)");
    expect_error([&] { wire.read(dir); }, {"cellx.ext:4:", "not ngspice()"});
  }
}

TEST(Magic, SpreadFactorJustPastEitherBoundIsRefused) {
  // the wire holds 10578.34 aF by the rules; the net's own node sets the factor
  double rules = 100 * (18.180 * 0.2 + 2 * 34.798) + 50 * (11.994 * 0.2 + 2 * 31.352);
  auto with_total = [&](double factor) {
    TempDir dir;
    Wire wire;
    char node[96];
    std::snprintf(node, sizeof node, "node \"p0\" 100 %.6f 0 0 m2 0 0", factor * rules - 150);
    wire.replace("net.ext", "node \"p0\" 100 10000 0 0 m2 0 0", node);
    return wire.read(dir).magic_farads;
  };
  EXPECT_NO_THROW(with_total(0.901));
  EXPECT_NO_THROW(with_total(1.099));
  expect_error([&] { with_total(0.899); }, {"outside 0.9"});
  expect_error([&] { with_total(1.101); }, {"outside 0.9"});
}

TEST(Magic, RnodeCapacitanceOfEitherSignCounts) {
  TempDir dir;
  Wire wire;
  wire.replace("net.res.ext", "rnode \"a\" 0 0 20000", "rnode \"a\" 0 -6 20000");
  wire.replace("net.res.ext", "rnode \"b\" 0 0 20020", "rnode \"b\" 0 6 20020");
  expect_error([&] { wire.read(dir); }, {"net.res.ext:5:", "spreads the net's capacitance itself"});
}

TEST(Magic, MidpointOffThePaintOrALoopOrAGarbledLineFails) {
  {
    TempDir dir;
    Wire wire;
    // the Metal3 rectangle ends short of c
    wire.replace("net.mag", "rect 10000 0 15020 20", "rect 10000 0 12000 20");
    expect_error([&] { wire.read(dir); }, {"net.res.ext:", "no paint"});
  }
  {
    TempDir dir;
    Wire wire;
    wire.replace("net.res.ext", "resist \"c\" \"rcv1/A\" 9\n", "resist \"c\" \"rcv1/A\" 9\nresist \"a\" \"c\" 30\n");
    expect_error([&] { wire.read(dir); }, {"net.res.ext:", "loop"});
  }
  {
    TempDir dir;
    Wire wire;
    wire.replace("net.res.ext", "resist \"b\" \"c\" 22", "resist \"b\" \"c\" 2x2");
    expect_error([&] { wire.read(dir); }, {"net.res.ext:11:", "resistance"});
  }
  {
    TempDir dir;
    Wire wire;
    wire.replace("net.ext", "equiv \"p0\" \"a\"", "fet nfet 0 0 0 0");
    expect_error([&] { wire.read(dir); }, {"net.ext:11:", "unknown line 'fet'"});
  }
  {
    TempDir dir;
    Wire wire;
    wire.files.erase("net.done");
    expect_error([&] { wire.read(dir); }, {"net.done"});
  }
  {
    TempDir dir;
    Wire wire;
    wire.replace("net.ext", "style ngspice()", "style ngspice(hrhc)");
    expect_error([&] { wire.read(dir); }, {"net.ext:4:", "not ngspice()"});
  }
}

}  // namespace

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <fstream>
#include <functional>
#include <stdexcept>

#include "bench/pi_playback.h"
#include "liberty/parser.h"
#include "spice/inputs.h"
#include "spice/runner.h"
#include "spice/template.h"
#include "support.h"

namespace {

using pecan::test_support::expect_error;
using pecan::test_support::TempDir;

std::string playback_template() {
  return pecan::read_text_file(std::string(PECAN_SOURCE_DIR) + "/templates/pi_playback.cir");
}

// Rise and fall thresholds differ, so that a deck taking the wrong edge's shows.
pecan::KitHeader uneven_header() {
  pecan::KitHeader h;
  h.path = "test header";
  h.input_threshold_rise = 0.45;
  h.input_threshold_fall = 0.55;
  h.output_threshold_rise = 0.4;
  h.output_threshold_fall = 0.6;
  h.slew_lower_rise = 0.2;
  h.slew_upper_rise = 0.8;
  h.slew_lower_fall = 0.3;
  h.slew_upper_fall = 0.7;
  h.slew_derate = 1;
  return h;
}

pecan::PiPlaybackSetup a21oi_setup() {
  pecan::PiPlaybackSetup setup;
  setup.net = "line_long";
  setup.netlist = "/kit/cells.spice";
  setup.driver = {"drv", "sg13g2_a21oi_2", "Y", "A1", {{"A2", 1}, {"B1", 0}}};
  setup.driver_ports = {"Y", "A1", "A2", "B1", "VDD", "VSS"};
  setup.inverting = true;
  setup.header = uneven_header();
  setup.corner = {"tt", "mos_tt", 1.2, 25};
  setup.transition = 300e-12;
  setup.twin = "/nets/line_long.sp";
  setup.receiver_capacitance = {2.5e-15, 3.25e-15};
  setup.stop = 5e-9;
  setup.step = 1e-12;
  return setup;
}

bool holds(const std::string &deck, const std::string &line) { return deck.find(line) != std::string::npos; }

TEST(PiPlayback, PiDeckPutsC1AtThePinAndC2BeyondR) {
  pecan::PiModel pi{19.1e-15, 305, 95.7e-15, false, 1e-11};
  std::string deck = pecan::pi_deck(playback_template(), a21oi_setup(), true, pi, "* header");
  EXPECT_EQ(deck.rfind("PECAN pi playback line_long input rise into the pi model\n", 0), 0u) << deck;
  EXPECT_TRUE(holds(deck, "\ncpi1 drv 0 1.91e-14\nrpi drv far 305\ncpi2 far 0 9.57e-14\n")) << deck;
  EXPECT_TRUE(holds(deck, "\nxdrv drv in VDD VSS VDD VSS sg13g2_a21oi_2\n")) << deck;
  EXPECT_FALSE(holds(deck, "xnet"));
  EXPECT_TRUE(holds(deck, "\n.option num_threads=1\n"));
  EXPECT_TRUE(holds(deck, "\ntran 1e-12 5e-09 0 1e-12\n"));
}

TEST(PiPlayback, LumpedDeckHoldsOneCapacitor) {
  pecan::PiModel lumped{12.5e-15, 0, 0, true, 1e-14};
  std::string deck = pecan::pi_deck(playback_template(), a21oi_setup(), false, lumped, "* header");
  EXPECT_EQ(deck.rfind("PECAN pi playback line_long input fall into the lumped capacitor\n", 0), 0u) << deck;
  EXPECT_TRUE(holds(deck, "\ncpi1 drv 0 1.25e-14\n")) << deck;
  EXPECT_FALSE(holds(deck, "rpi"));
  EXPECT_FALSE(holds(deck, "cpi2"));

  // a pi model that cannot be simulated
  pecan::PiModel open{19.1e-15, 0, 95.7e-15, false, 1e-11};
  EXPECT_THROW(pecan::pi_deck(playback_template(), a21oi_setup(), true, open, ""), std::runtime_error);
}

TEST(PiPlayback, RampAndMeasuresFollowTheInputEdgeAndTheSense) {
  pecan::PiModel pi{19.1e-15, 305, 95.7e-15, false, 1e-11};
  // 300 ps between 20% and 80% rising, between 30% and 70% falling
  std::string rise = pecan::pi_deck(playback_template(), a21oi_setup(), true, pi, "");
  EXPECT_TRUE(holds(rise, "\nvin in 0 pwl(0 0 1e-11 0 5.1e-10 1.2)\n")) << rise;
  EXPECT_TRUE(holds(rise, "trig v(in) val=0.54 rise=1 targ v(drv) val=0.72 fall=1\n")) << rise;
  EXPECT_TRUE(holds(rise, "trig v(drv) val=0.84 fall=1 targ v(drv) val=0.36 fall=1\n")) << rise;

  std::string fall = pecan::pi_deck(playback_template(), a21oi_setup(), false, pi, "");
  EXPECT_TRUE(holds(fall, "\nvin in 0 pwl(0 1.2 1e-11 1.2 7.6e-10 0)\n")) << fall;
  EXPECT_TRUE(holds(fall, "trig v(in) val=0.66 fall=1 targ v(drv) val=0.48 rise=1\n")) << fall;
  EXPECT_TRUE(holds(fall, "trig v(drv) val=0.24 rise=1 targ v(drv) val=0.96 rise=1\n")) << fall;

  // a non-inverting driver keeps the input's edge
  pecan::PiPlaybackSetup buffer = a21oi_setup();
  buffer.inverting = false;
  std::string same = pecan::pi_deck(playback_template(), buffer, true, pi, "");
  EXPECT_TRUE(holds(same, "trig v(in) val=0.54 rise=1 targ v(drv) val=0.48 rise=1\n")) << same;
}

TEST(PiPlayback, TreeDeckLoadsEveryTwinPort) {
  std::string deck = pecan::tree_deck(playback_template(), a21oi_setup(), true, "* header");
  EXPECT_EQ(deck.rfind("PECAN pi playback line_long input rise into the tree\n", 0), 0u) << deck;
  EXPECT_TRUE(holds(deck, "\n.include /nets/line_long.sp\nxnet drv r1 r2 line_long\ncrcv1 r1 0 2.5e-15\n"
                          "crcv2 r2 0 3.25e-15\n"))
      << deck;
  EXPECT_FALSE(holds(deck, "cpi1"));
}

TEST(PiPlayback, DriverPortNeitherDrivenTiedNorSupplyFails) {
  pecan::PiPlaybackSetup setup = a21oi_setup();
  setup.driver.ties.erase("B1");
  expect_error([&] { pecan::tree_deck(playback_template(), setup, true, ""); }, {"line_long", "B1"});
}

pecan::RunResult printed(const std::string &output, int exit_code = 0) {
  pecan::RunResult run;
  run.output = output;
  run.exit_code = exit_code;
  return run;
}

TEST(PiPlayback, ReadsDelayAndSlew) {
  pecan::PinWaveform pin = pecan::read_playback(printed("PP delay=3.69925E-10 slew=3.41273E-10\n"), "net");
  EXPECT_DOUBLE_EQ(pin.delay, 3.69925e-10);
  EXPECT_DOUBLE_EQ(pin.slew, 3.41273e-10);
  // the smallest positive value is a value
  EXPECT_DOUBLE_EQ(pecan::read_playback(printed("PP delay=1e-15 slew=1e-15\n"), "net").delay, 1e-15);
}

TEST(PiPlayback, MissingGarbledOrFailedValueFailsNamingNetAndEdge) {
  for (const std::string &where : {pecan::playback_where("line_buf8", false, "pi model"),
                                   pecan::playback_where("line_buf8", false, "tree")}) {
    for (const pecan::RunResult &run :
         {printed(""), printed("PP delay=1.7e-10\n"), printed("PP delay=1.7e-10 slew=-1\n"),
          printed("PP delay=-1 slew=7e-11\n"), printed("PP delay=0 slew=7e-11\n"), printed("PP delay= slew=7e-11\n"),
          printed("PP delay=1.7e-10 slew=x\n"), printed("PP delay=1.7e-10 slew=nan\n"),
          printed("PP delay=1.7e-10 slew=7e-11\nPP delay=1.7e-10 slew=7e-11\n"),
          printed("PP delay=1.7e-10 slew=7e-11\n", 1)})
      expect_error([&] { pecan::read_playback(run, where); }, {"line_buf8 input fall into the"});
  }
}

const char *library_text = R"(
library (test) {
  cell (syn_xor2_1) {
    pin (X) {
      timing () { related_pin : "A"; timing_sense : non_unate; }
      timing () { related_pin : "A"; timing_sense : positive_unate; when : "!B"; }
      timing () { related_pin : "A"; timing_sense : negative_unate; when : "B"; }
      timing () { related_pin : "B"; timing_sense : negative_unate; when : "A&!C"; }
    }
  }
  cell (syn_nand2_1) {
    pin (Y) {
      timing () { related_pin : "A"; timing_sense : negative_unate; }
      timing () { related_pin : "B"; timing_sense : negative_unate; }
    }
  }
  cell (syn_twice_1) {
    pin (Y) {
      timing () { related_pin : "A"; timing_sense : negative_unate; }
      timing () { related_pin : "A"; timing_sense : negative_unate; }
    }
  }
  cell (syn_odd_1) {
    pin (Y) {
      timing () { related_pin : "A"; timing_sense : non_unate; }
    }
  }
}
)";

pecan::NetInstance driven(const std::string &cell, const std::string &output, const std::string &input,
                          std::map<std::string, int> ties) {
  return {"drv", cell, output, input, ties};
}

TEST(PiPlayback, SenseFromTheArcOfTheTies) {
  pecan::liberty::Group library = pecan::liberty::parse_text(library_text, "test.lib");
  EXPECT_FALSE(pecan::inverting_arc(library, driven("syn_xor2_1", "X", "A", {{"B", 0}})));
  EXPECT_TRUE(pecan::inverting_arc(library, driven("syn_xor2_1", "X", "A", {{"B", 1}})));
  // a pin with one side state has its arc without when
  EXPECT_TRUE(pecan::inverting_arc(library, driven("syn_nand2_1", "Y", "A", {{"B", 1}})));

  // every tie must match the when, and the when every tie
  expect_error([&] { pecan::inverting_arc(library, driven("syn_xor2_1", "X", "A", {})); }, {"syn_xor2_1", "A->X"});
  expect_error([&] { pecan::inverting_arc(library, driven("syn_xor2_1", "X", "B", {{"A", 1}})); }, {"no arc"});
  expect_error([&] { pecan::inverting_arc(library, driven("syn_xor2_1", "X", "B", {{"A", 1}, {"C", 0}, {"D", 0}})); },
               {"no arc"});
  expect_error([&] { pecan::inverting_arc(library, driven("syn_twice_1", "Y", "A", {})); }, {"no arc"});
  expect_error([&] { pecan::inverting_arc(library, driven("syn_odd_1", "Y", "A", {})); }, {"non_unate"});
  expect_error([&] { pecan::inverting_arc(library, driven("syn_absent_1", "Y", "A", {})); }, {"syn_absent_1"});
  EXPECT_TRUE(pecan::inverting_arc(library, driven("syn_xor2_1", "X", "B", {{"A", 1}, {"C", 0}})));
}

TEST(PiPlayback, DifferenceAgainstTheTree) {
  EXPECT_NEAR(pecan::playback_difference(105e-12, 100e-12), 0.05, 1e-12);
  EXPECT_NEAR(pecan::playback_difference(95e-12, 100e-12), -0.05, 1e-12);
  EXPECT_NEAR(pecan::playback_difference(2e-15, 1e-15), 1, 1e-12);
  EXPECT_THROW(pecan::playback_difference(100e-12, 0), std::runtime_error);
  EXPECT_THROW(pecan::playback_difference(100e-12, -1), std::runtime_error);
  EXPECT_THROW(pecan::playback_difference(NAN, 100e-12), std::runtime_error);
}

pecan::PiPlaybackRow row(const std::string &net, double delay_share, double slew_share) {
  pecan::PiPlaybackRow result;
  result.net = net;
  result.into_tree = {100e-12, 50e-12};
  result.into_pi = {100e-12 * (1 + delay_share), 50e-12 * (1 + slew_share)};
  return result;
}

TEST(PiPlayback, LargestDifferenceByMagnitudeInEitherOrder) {
  // delay: -5% beats +4.9%; slew: +3% beats -2.9%
  std::vector<pecan::PiPlaybackRow> rows = {row("a", 0.049, -0.029), row("b", -0.05, 0.01), row("c", 0.001, 0.03)};
  EXPECT_EQ(pecan::largest_difference(rows, false).net, "b");
  EXPECT_EQ(pecan::largest_difference(rows, true).net, "c");
  std::reverse(rows.begin(), rows.end());
  EXPECT_EQ(pecan::largest_difference(rows, false).net, "b");
  EXPECT_EQ(pecan::largest_difference(rows, true).net, "c");
  EXPECT_THROW(pecan::largest_difference({}, false), std::runtime_error);
}

// The synthetic drivers are ideal copies of the input behind 2 kOhm, so into
// a lumped 50 fF the pin follows a 100 ps RC from the rail-to-rail ramp.
pecan::PiPlaybackSetup synthetic_setup(const std::string &cell, bool inverting) {
  pecan::PiPlaybackSetup setup;
  setup.net = "hand";
  setup.netlist = std::string(PECAN_SOURCE_DIR) + "/tests/cases/cell/driver.spice";
  setup.driver = {"drv", cell, inverting ? "Y" : "X", "A", {}};
  setup.driver_ports = {setup.driver.pin, "A", "VDD", "VSS"};
  setup.inverting = inverting;
  pecan::KitHeader &h = setup.header;
  h.input_threshold_rise = h.input_threshold_fall = h.output_threshold_rise = h.output_threshold_fall = 0.5;
  h.slew_lower_rise = h.slew_lower_fall = 0.2;
  h.slew_upper_rise = h.slew_upper_fall = 0.8;
  h.slew_derate = 1;
  setup.corner = {"tt", "mos_tt", 1.2, 25};
  setup.transition = 100e-12;
  setup.stop = 2e-9;
  setup.step = 1e-12;
  return setup;
}

// The first time the response of an RC of tau to a ramp of length ramp
// reaches fraction of the swing, by bisection.
double ramp_into_rc(double ramp, double tau, double fraction) {
  auto response = [&](double t) {
    if (t <= ramp)
      return (t - tau * (1 - std::exp(-t / tau))) / ramp;
    return 1 - tau / ramp * std::expm1(ramp / tau) * std::exp(-t / tau);
  };
  double low = 0, high = ramp + 30 * tau;
  for (int k = 0; k < 200; ++k) {
    double middle = (low + high) / 2;
    (response(middle) < fraction ? low : high) = middle;
  }
  return (low + high) / 2;
}

pecan::PinWaveform simulate(const std::string &deck, const std::string &where) {
  TempDir temp;
  return pecan::read_playback(pecan::run_deck(temp.path.string(), deck, pecan::kit_spice_env("/opt/pdk")), where);
}

TEST(PiPlayback, LumpedLoadMatchesTheRampIntoRcByHand) {
  const double ramp = 100e-12 / 0.6, tau = 2e3 * 50e-15;
  const double delay = ramp_into_rc(ramp, tau, 0.5) - ramp / 2;
  const double slew = ramp_into_rc(ramp, tau, 0.8) - ramp_into_rc(ramp, tau, 0.2);
  pecan::PiModel lumped{50e-15, 0, 0, true, 0};
  for (const auto &[cell, inverting] : {std::pair<std::string, bool>{"syn_buf_1", false}, {"syn_inv_1", true}})
    for (bool rise : {true, false}) {
      std::string where = cell + " " + pecan::playback_where("hand", rise, "lumped capacitor");
      pecan::PinWaveform pin =
          simulate(pecan::pi_deck(playback_template(), synthetic_setup(cell, inverting), rise, lumped, ""), where);
      EXPECT_NEAR(pin.delay, delay, 1e-3 * delay) << where;
      EXPECT_NEAR(pin.slew, slew, 1e-3 * slew) << where;
    }
}

TEST(PiPlayback, PiModelEqualsATwinHoldingTheSamePi) {
  // the twin is the pi's R with C1 inside it, and C2 is the receiver's pin
  TempDir temp;
  std::string twin = (temp.path / "pi_twin.sp").string();
  std::ofstream(twin) << ".subckt hand drv rcv1\nR1 drv rcv1 3k\nC1 drv 0 10f\n.ends\n";
  pecan::PiPlaybackSetup setup = synthetic_setup("syn_buf_1", false);
  setup.twin = twin;
  setup.receiver_capacitance = {40e-15};
  pecan::PiModel pi{10e-15, 3e3, 40e-15, false, 0};
  pecan::PiModel swapped{40e-15, 3e3, 10e-15, false, 0};
  for (bool rise : {true, false}) {
    std::string where = pecan::playback_where("hand", rise, "pi model");
    pecan::PinWaveform tree = simulate(pecan::tree_deck(playback_template(), setup, rise, ""), where);
    pecan::PinWaveform into_pi = simulate(pecan::pi_deck(playback_template(), setup, rise, pi, ""), where);
    EXPECT_NEAR(into_pi.delay, tree.delay, 1e-3 * tree.delay) << where;
    EXPECT_NEAR(into_pi.slew, tree.slew, 1e-3 * tree.slew) << where;
    // C1 and C2 exchanged would show
    pecan::PinWaveform wrong = simulate(pecan::pi_deck(playback_template(), setup, rise, swapped, ""), where);
    EXPECT_GT(std::fabs(wrong.delay - tree.delay), 0.2 * tree.delay) << where;
  }
}

}  // namespace

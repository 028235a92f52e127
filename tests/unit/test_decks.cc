#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <functional>
#include <map>
#include <regex>
#include <set>
#include <sstream>
#include <stdexcept>
#include <utility>

#include "characterise/characterise.h"
#include "characterise/decks.h"
#include "support.h"

namespace {

namespace test_support = pecan::test_support;

pecan::CellSetup small_setup() {
  pecan::CellSetup setup;
  setup.cell = "sg13g2_inv_1";
  setup.netlist = "/nonexistent/cells.spice";
  setup.ports = {"Y", "A", "VDD", "VSS"};
  setup.roles.inputs = {"A"};
  setup.roles.outputs = {"Y"};
  setup.output = "Y";
  setup.arcs = {{"A", {}, "negative_unate"}};
  setup.grid.slews = {18.6e-12, 96.6e-12};
  setup.grid.loads = {1e-15, 23.4e-15};
  setup.grid.base_slews = setup.grid.slews;
  setup.grid.base_loads = setup.grid.loads;
  setup.leakage = {80e-12, 40e-12};
  setup.supply_leakage = {80e-12, 30e-12};
  pecan::KitHeader &h = setup.header;
  h.input_threshold_rise = h.input_threshold_fall = 0.5;
  h.output_threshold_rise = h.output_threshold_fall = 0.5;
  h.slew_lower_rise = h.slew_lower_fall = 0.2;
  h.slew_upper_rise = h.slew_upper_fall = 0.8;
  h.slew_derate = 1;
  setup.corner = {"tt", "mos_tt", 1.2, 25};
  return setup;
}

const char *sweep_template =
    "title {{cell}} {{corner}}\n{{header}}\n.lib x {{section}}\n.include {{netlist}}\n.temp {{temperature}}\n"
    "{{nodesets}}\n.option chgtol={{charge_tolerance}}\n"
    "vdd VDD 0 {{vdd}}\n{{sources}}cload {{output}} 0 1f\nxdut {{ports}} {{cell}}\n.control\n{{points}}\n.endc\n";

// The numbers of "compose NAME values ..." in text, and the count N of each
// "while NAME < N", for the first of each name.
struct DeckTables {
  std::map<std::string, std::vector<double>> vectors;
  std::map<std::string, int> counts;

  explicit DeckTables(const std::string &text) {
    std::istringstream lines(text);
    std::string line;
    while (std::getline(lines, line)) {
      std::istringstream words(line);
      std::string first, name, keyword, op;
      words >> first;
      if (first == "compose" && words >> name >> keyword && !vectors.count(name)) {
        double value = 0;
        while (words >> value)
          vectors[name].push_back(value);
      } else if (first == "while" && words >> name >> op && op == "<" && !counts.count(name)) {
        int count = 0;
        if (words >> count)
          counts[name] = count;
      }
    }
  }
};

// Control lines without their indentation, which follows the loops' depth.
std::string flat(const std::string &text) {
  std::istringstream lines(text);
  std::string line, out;
  while (std::getline(lines, line))
    out += line.substr(std::min(line.find_first_not_of(' '), line.size())) + "\n";
  return out;
}

// The section of a deck's control block that starts with a comment.
std::string section(const std::string &deck, const std::string &comment) {
  std::size_t start = deck.find(comment);
  if (start == std::string::npos)
    return "";
  std::size_t end = deck.find("\n* ", start + comment.size());
  return deck.substr(start, end == std::string::npos ? std::string::npos : end - start);
}

// The PT and PC lines of a compact deck, every point and capacitance run
// in the deck's own order, each point answered by `point` from its indices
// and its transition (s) and load (F).
using PointAnswer = std::function<std::string(std::size_t, bool, std::size_t, std::size_t, double, double)>;

std::string answer_deck(const std::string &deck, const PointAnswer &point) {
  std::string output;
  std::string grid = section(deck, "* every arc and output edge over the whole grid");
  if (!grid.empty()) {
    DeckTables tables(grid);
    for (int a = 0; a < tables.counts.at("arc"); ++a)
      for (int rise = 1; rise >= 0; --rise)
        for (int s = 0; s < tables.counts.at("si"); ++s)
          for (int l = 0; l < tables.counts.at("li"); ++l)
            output += point(a, rise == 1, s, l, tables.vectors.at("slews").at(s), tables.vectors.at("loads").at(l));
  }
  std::string listed = section(deck, "* listed points");
  if (!listed.empty()) {
    DeckTables tables(listed);
    for (int p = 0; p < tables.counts.at("p"); ++p) {
      auto s = static_cast<std::size_t>(tables.vectors.at("point_slew").at(p));
      auto l = static_cast<std::size_t>(tables.vectors.at("point_load").at(p));
      output += point(static_cast<std::size_t>(tables.vectors.at("point_arc").at(p)),
                      tables.vectors.at("point_rise").at(p) == 1, s, l, tables.vectors.at("slews").at(s),
                      tables.vectors.at("loads").at(l));
    }
  }
  std::string caps = section(deck, "* capacitance runs");
  if (!caps.empty()) {
    DeckTables tables(caps);
    int per_edge = tables.counts.at("si") * 2;
    int runs = tables.counts.at("arc") * 2 * per_edge;
    for (int run = 0; run < runs; ++run)
      output += "PC c" + std::to_string(run) + ((run / per_edge) % 2 == 0 ? " charge=-3.6e-15\n" : " charge=3.6e-15\n");
  }
  return output;
}

// Answers every point and capacitance run of a compact deck, except the
// listed points: an unfinished one misses its crossings `failures` times
// before it passes, a broken one prints its crossings with a failed
// end-of-run level, and a silent one prints nothing.
struct FakeSpice {
  std::map<std::string, int> failures;
  std::set<std::string> broken, silent;
  std::vector<std::string> decks;

  std::string answer(std::size_t arc, bool rise, std::size_t slew, std::size_t load) {
    std::string id = pecan::point_id(arc, rise, slew, load);
    std::string head = "PT arc=" + std::to_string(arc) + " rise=" + (rise ? "1" : "0") +
                       " slew=" + std::to_string(slew) + " load=" + std::to_string(load);
    if (silent.count(id))
      return "";
    if (failures.count(id) && failures[id] > 0) {
      --failures[id];
      return head + " delay= first= second= tstop=1e-09 tmax=5e-13 charge=-2.5e-14 qload=1.5e-14 vstart=1e-06 vend=1.2 tend=1e-09 runs=1 resolved=1\n";
    }
    if (broken.count(id))
      return head + " delay=3.0e-11 first=2.0e-11 second=4.5e-11 tstop=1e-09 tmax=5e-13 charge=-2.5e-14 qload=1.5e-14 vstart=1e-06 vend=-100 tend=1e-09 runs=1 resolved=1\n";
    return head + " delay=3.0e-11 first=2.0e-11 second=4.5e-11 tstop=1e-09 tmax=5e-13 charge=-2.5e-14 qload=1.5e-14 vstart=1e-06 vend=1.2 tend=1e-09 runs=1 resolved=1\n";
  }

  std::vector<pecan::RunResult> operator()(const std::vector<pecan::Job> &jobs) {
    std::vector<pecan::RunResult> results;
    for (const pecan::Job &job : jobs) {
      decks.push_back(job.deck_text);
      pecan::RunResult result;
      result.output = answer_deck(job.deck_text, [&](std::size_t arc, bool rise, std::size_t slew_index,
                                                     std::size_t load_index, double, double) {
        return answer(arc, rise, slew_index, load_index);
      });
      results.push_back(result);
    }
    return results;
  }
};

TEST(Decks, FullRampFromThresholds) {
  pecan::CellSetup setup = small_setup();
  // 18.6 ps between 20% and 80% is a 31 ps ramp from rail to rail
  EXPECT_NEAR(pecan::full_ramp(setup.header, 18.6e-12, true), 31e-12, 1e-18);
  setup.header.slew_lower_fall = 0.3;
  setup.header.slew_upper_fall = 0.7;
  EXPECT_NEAR(pecan::full_ramp(setup.header, 18.6e-12, false), 46.5e-12, 1e-18);
  setup.header.slew_upper_fall = 0.3;
  EXPECT_THROW(pecan::full_ramp(setup.header, 18.6e-12, false), std::runtime_error);
}

TEST(Decks, NegativeUnateEdges) {
  pecan::ArcSweep arc{"A", {}, "negative_unate"};
  EXPECT_FALSE(pecan::input_rises(arc, true));
  EXPECT_TRUE(pecan::input_rises(arc, false));
  arc.sense = "positive_unate";
  EXPECT_TRUE(pecan::input_rises(arc, true));
  arc.sense = "non_unate";
  EXPECT_THROW(pecan::input_rises(arc, true), std::runtime_error);
}

TEST(Decks, GridLinesMeasureTheRightEdges) {
  pecan::CellSetup setup = small_setup();
  std::string lines = flat(pecan::grid_lines(setup));
  // an inverter's output rises on a falling input
  EXPECT_NE(lines.find("compose arc_positive values 0 0\n"), std::string::npos) << lines;
  EXPECT_NE(lines.find("let in_rise = out_rise\nif arc_positive[arc] = 0\nlet in_rise = 1 - out_rise\nend\n"),
            std::string::npos);
  EXPECT_NE(lines.find("meas tran dly trig v($related) val=$vin $in_dir=1 targ v(y) val=$vout $out_dir=1"),
            std::string::npos);
  // a falling output crosses 80% before 20%
  EXPECT_NE(lines.find("if out_rise = 1\nset out_dir = rise\nset vout = 0.6\nset first_v = 0.24\n"
                       "set second_v = 0.96\nelse\nset out_dir = fall\nset vout = 0.6\nset first_v = 0.96\n"
                       "set second_v = 0.24\nend\n"),
            std::string::npos)
      << lines;
  EXPECT_NE(lines.find("meas tran ts1 when v(y)=$first_v $out_dir=1"), std::string::npos);
  EXPECT_NE(lines.find("alter @vpin_a[pulse] = [ 1.2 0 1e-11 $&ramp $&ramp 1 2 ]"), std::string::npos);
}

TEST(Decks, GridLinesHoldSideInputsAtTheirLevels) {
  pecan::CellSetup setup = small_setup();
  setup.roles.inputs = {"A", "B"};
  setup.arcs = {{"A", {{"B", 1}}, "negative_unate", {}}, {"B", {{"A", 0}}, "positive_unate", {}}};
  std::string lines = flat(pecan::grid_lines(setup));
  EXPECT_NE(lines.find("compose arc_pin values 0 1\n"), std::string::npos) << lines;
  EXPECT_NE(lines.find("compose arc_positive values 0 1\n"), std::string::npos);
  EXPECT_NE(lines.find("compose side_a values 0 0\n"), std::string::npos);
  EXPECT_NE(lines.find("compose side_b values 1 0\n"), std::string::npos);
  // a side level's one corner lies a second out, past every run
  EXPECT_NE(lines.find("if side_b[arc] = 1\nalter @vpin_b[pulse] = [ 1.2 1.2 1 1e-12 1e-12 1 2 ]\n"
                       "else\nalter @vpin_b[pulse] = [ 0 0 1 1e-12 1e-12 1 2 ]\n"),
            std::string::npos)
      << lines;
  EXPECT_NE(lines.find("while arc < 2\n"), std::string::npos);
}

TEST(Decks, InternalNodesStartAtHalfTheSupply) {
  pecan::CellSetup setup = small_setup();
  setup.internal_nodes = {"net1", "Xb"};
  std::string deck = pecan::sweep_deck(sweep_template, setup, "", "* header");
  EXPECT_NE(deck.find("\n.nodeset v(xdut.net1)=0.6 v(xdut.xb)=0.6\n"), std::string::npos) << deck;

  setup.corner.vdd = 1.08;
  deck = pecan::sweep_deck(sweep_template, setup, "", "* header");
  EXPECT_NE(deck.find("\n.nodeset v(xdut.net1)=0.54 v(xdut.xb)=0.54\n"), std::string::npos) << deck;

  setup.internal_nodes.clear();
  deck = pecan::sweep_deck(sweep_template, setup, "", "* header");
  EXPECT_EQ(deck.find(".nodeset"), std::string::npos) << deck;
  EXPECT_NE(deck.find("\n* no internal nodes\n"), std::string::npos) << deck;
}

TEST(Decks, GridLinesDoNotGrowWithTheLoads) {
  pecan::CellSetup setup = small_setup();
  std::string two = pecan::grid_lines(setup);
  setup.grid.loads = {1e-15, 3.8e-15, 6.6e-15, 9.4e-15, 12.2e-15, 15e-15, 17.8e-15, 20.6e-15, 23.4e-15, 31.2e-15,
                      39e-15, 51.9e-15, 64.8e-15, 86.4e-15, 108e-15, 144e-15, 180e-15, 240e-15, 300e-15};
  std::string nineteen = pecan::grid_lines(setup);
  auto lines = [](const std::string &text) { return std::count(text.begin(), text.end(), '\n'); };
  EXPECT_EQ(lines(two), lines(nineteen));
  // only the load vector and the loop's count grow, by one number per load
  EXPECT_LT(nineteen.size() - two.size(), 17 * 10u);
  EXPECT_NE(nineteen.find("while li < 19\n"), std::string::npos);
}

TEST(Decks, FailedPointMovesTheChainOn) {
  pecan::CellSetup setup = small_setup();
  std::string lines = flat(pecan::grid_lines(setup));
  // a point without its crossings hands its own stop time to the next
  EXPECT_NE(lines.find("let ts1 = -1\nlet ts2 = -1\nmeas tran dly"), std::string::npos);
  EXPECT_NE(lines.find("else\nlet tend_prev = tstop - 1e-11\nlet slew_prev = 0\nend\n"), std::string::npos);
  // the second load of a row takes its edge from the first, with a weak driver's step
  EXPECT_NE(lines.find("if li = 1\nlet tend_est = tend_prev + 10000 * load_step\n"), std::string::npos) << lines;
  EXPECT_NE(lines.find("let tstop = start + 2 * tend_est\n"), std::string::npos) << lines;
  EXPECT_NE(lines.find("let load_step = cap - loads[li - 1]"), std::string::npos);
}

TEST(Decks, ListedPointsNeedTheirOwnStopTime) {
  pecan::CellSetup setup = small_setup();
  std::vector<pecan::Point> points = pecan::sweep_points(setup);
  EXPECT_THROW(pecan::point_lines(setup, {points[1]}), std::runtime_error);
  points[1].tstop = 2e-9;
  points[1].tmax = 5e-13;
  points[6].tstop = 4e-9;
  points[6].tmax = 1e-12;
  std::string lines = pecan::point_lines(setup, {points[1], points[6]});
  EXPECT_NE(lines.find("compose point_arc values 0 0\ncompose point_rise values 1 0\n"
                       "compose point_slew values 0 1\ncompose point_load values 1 0\n"
                       "compose point_tstop values 2e-09 4e-09\ncompose point_tmax values 5e-13 1e-12\n"),
            std::string::npos)
      << lines;
  EXPECT_NE(lines.find("while p < 2\n"), std::string::npos);
}

// Each listed point carries its own tail; the grid's chained points take a
// quarter slew.
TEST(Decks, MarkedEdgeTailPerPoint) {
  pecan::CellSetup setup = small_setup();
  std::vector<pecan::Point> points = pecan::sweep_points(setup);
  for (pecan::Point &point : points) {
    point.tstop = 1e-9;
    point.tmax = 1e-12;
  }
  points[1].tail = 1;
  std::string listed = flat(pecan::point_lines(setup, points));
  EXPECT_NE(listed.find("compose point_tail values 0.25 1 0.25 0.25 0.25 0.25 0.25 0.25\n"), std::string::npos)
      << listed;
  EXPECT_NE(listed.find("let tail = point_tail[p]\n"), std::string::npos);
  EXPECT_NE(listed.find("let edge_end = 1e-11 + tend_est + tail * slew_est + late\n"), std::string::npos);

  std::string grid = flat(pecan::grid_lines(setup));
  EXPECT_NE(grid.find("let tail = 0.25\n"), std::string::npos) << grid;
  EXPECT_NE(grid.find("let edge_begin = 1e-11 + tend_est - 2 * slew_est - late\n"), std::string::npos);
}

TEST(Decks, LongVectorsAreFilledInPieces) {
  pecan::CellSetup setup = small_setup();
  std::vector<pecan::Point> points;
  for (int k = 0; k < 450; ++k) {
    pecan::Point point = pecan::sweep_points(setup)[static_cast<std::size_t>(k % 8)];
    point.tstop = 1e-9;
    point.tmax = 1e-12;
    points.push_back(point);
  }
  std::string lines = pecan::point_lines(setup, points);
  EXPECT_NE(lines.find("let point_arc = vector(450)\n"), std::string::npos);
  EXPECT_NE(lines.find("  let point_arc[400 + k] = piece[k]\n"), std::string::npos);
  EXPECT_EQ(lines.find("compose point_arc"), std::string::npos);
}

TEST(Decks, ReadPointsRejectsMissingAndGarbledFields) {
  pecan::CellSetup setup = small_setup();
  std::vector<pecan::Point> points = pecan::sweep_points(setup);
  const std::string tail = " tstop=1e-09 tmax=5e-13 charge=-2.5e-14 qload=1.5e-14 vstart=1e-06 vend=1.2 tend=1e-09 runs=1 resolved=1\n";
  std::string output = "PT arc=0 rise=1 slew=0 load=0 delay=3e-11 first=2e-11 second=4.5e-11" + tail +
                       "PT arc=0 rise=1 slew=0 load=1 delay= first=2e-11 second=4.5e-11" + tail +
                       "PT arc=0 rise=1 slew=1 load=0 delay=3e-11 first=nan second=4.5e-11" + tail +
                       "PT arc=0 rise=1 slew=1 load=1 delay=3e-11 first=5e-11 second=4.5e-11" + tail +
                       "PT arc=0 rise=0 slew=0 load=1 first=2e-11 second=4.5e-11" + tail +
                       "PT arc=0 rise=0 slew=1 load=0 delay=3e-11x first=2e-11 second=4.5e-11" + tail;
  auto results = pecan::read_points(output, setup, points);
  EXPECT_TRUE(results["a0rs0l0"].ok);
  EXPECT_NEAR(results["a0rs0l0"].slew, 25e-12, 1e-20);
  EXPECT_FALSE(results["a0rs0l1"].ok);
  EXPECT_FALSE(results["a0rs1l0"].ok);
  // the second threshold before the first is not a slew
  EXPECT_FALSE(results["a0rs1l1"].ok);
  // a delay that is missing or garbled
  EXPECT_FALSE(results["a0fs0l1"].ok);
  EXPECT_FALSE(results["a0fs1l0"].ok);
  // a crossing the session did not find keeps the -1 set before the measure
  auto missed = pecan::read_points("PT arc=0 rise=1 slew=0 load=0 delay=3e-11 first=-1 second=-1" + tail, setup, points);
  EXPECT_FALSE(missed["a0rs0l0"].ok);
  EXPECT_FALSE(results["a0fs0l0"].ok);
  EXPECT_NEAR(results["a0rs0l0"].charge, 2.5e-14, 1e-26);
  EXPECT_NEAR(results["a0rs0l0"].out_end, 1.2, 1e-12);

  // a line whose point cannot be told stands for no point
  const std::string values = " delay=3e-11 first=2e-11 second=4.5e-11" + tail;
  for (const std::string &head : {std::string("PT arc=0 rise=1 slew=0 load="), std::string("PT arc=0 rise=1 slew=0.5 load=0"),
                                  std::string("PT arc=0 rise=2 slew=0 load=0"), std::string("PT arc=-1 rise=1 slew=0 load=0"),
                                  std::string("PT rise=1 slew=0 load=0"), std::string("PT a0rs0l0")})
    EXPECT_FALSE(pecan::read_points(head + values, setup, points)["a0rs0l0"].ok) << head;

  // a supply measure that failed keeps its preset: 1 C, or -100 V
  const std::string good = "PT arc=0 rise=1 slew=0 load=0 delay=3e-11 first=2e-11 second=4.5e-11 tstop=1e-09 tmax=5e-13";
  for (const std::string &supply : {std::string(" charge=1 qload=1.5e-14 vstart=0 vend=1.2 tend=1e-09 runs=1 resolved=1"), std::string(" charge=-2e-14 qload=1.5e-14 vstart=-100 vend=1.2 tend=1e-09 runs=1 resolved=1"),
                                    std::string(" charge=-2e-14 qload=1.5e-14 vstart=0 vend=-100 tend=1e-09 runs=1 resolved=1"), std::string(" charge= qload=1.5e-14 vstart=0 vend=1.2 tend=1e-09 runs=1 resolved=1"),
                                    std::string(" vstart=0 vend=1.2 tend=1e-09 runs=1 resolved=1"),
                                    std::string(" charge=-2e-14 qload=1 vstart=0 vend=1.2 tend=1e-09 runs=1 resolved=1"),
                                    std::string(" charge=-2e-14 qload= vstart=0 vend=1.2 tend=1e-09 runs=1 resolved=1"),
                                    std::string(" charge=-2e-14 qload=1.5f-14 vstart=0 vend=1.2 tend=1e-09 runs=1 resolved=1"),
                                    std::string(" charge=-2e-14 vstart=0 vend=1.2 tend=1e-09 runs=1 resolved=1")})
    EXPECT_FALSE(pecan::read_points(good + supply + "\n", setup, points)["a0rs0l0"].ok) << supply;

  // the load charge is taken as printed, and the supply charge with ngspice's sign turned
  pecan::PointResult read = pecan::read_points(
      good + " charge=-2e-14 qload=1.5e-14 vstart=0 vend=1.2 tend=1e-09 runs=1 resolved=1\n", setup, points)["a0rs0l0"];
  ASSERT_TRUE(read.ok) << read.fault;
  EXPECT_DOUBLE_EQ(read.charge, 2e-14);
  EXPECT_DOUBLE_EQ(read.load_charge, 1.5e-14);
}

TEST(Decks, MissedCrossingsAloneAreUnfinished) {
  pecan::CellSetup setup = small_setup();
  std::vector<pecan::Point> points = pecan::sweep_points(setup);
  const std::string stop = " tstop=1e-09 tmax=5e-13 charge=-2.5e-14 qload=1.5e-14 vstart=1e-06";
  std::string output = "PT arc=0 rise=1 slew=0 load=0 delay= first=2e-11 second=-1" + stop + " vend=0.7 tend=1e-09 runs=1 resolved=1\n"
                       "PT arc=0 rise=1 slew=0 load=1 delay=3e-11 first=2e-11 second=4.5e-11" + stop + " vend=nan tend=1e-09 runs=1 resolved=1\n"
                       "PT arc=0 rise=1 slew=1 load=0 delay= first=-1 second=-1" + stop + " vend=1.2 tend=4e-10 runs=1 resolved=1\n"
                       "PT arc=0 rise=1 slew=1 load=1 delay= first=-1 second=-1" + stop + " vend=1.2 tend=garbled runs=1 resolved=1\n";
  auto results = pecan::read_points(output, setup, points);

  // the output had not finished its swing: a longer run can cure it
  EXPECT_FALSE(results["a0rs0l0"].ok);
  EXPECT_TRUE(results["a0rs0l0"].unfinished);
  EXPECT_NE(results["a0rs0l0"].fault.find("no delay, second crossing"), std::string::npos) << results["a0rs0l0"].fault;

  // a garbled level, a run that ended short and a garbled end are not cured by a longer run
  EXPECT_FALSE(results["a0rs0l1"].unfinished);
  EXPECT_NE(results["a0rs0l1"].fault.find("vend garbled ('nan')"), std::string::npos) << results["a0rs0l1"].fault;
  EXPECT_FALSE(results["a0rs1l0"].unfinished);
  EXPECT_NE(results["a0rs1l0"].fault.find("short of its stop time"), std::string::npos) << results["a0rs1l0"].fault;
  EXPECT_FALSE(results["a0rs1l1"].unfinished);
  EXPECT_NE(results["a0rs1l1"].fault.find("tend garbled"), std::string::npos) << results["a0rs1l1"].fault;

  // no line at all
  EXPECT_FALSE(results["a0fs0l0"].unfinished);
  EXPECT_EQ(results["a0fs0l0"].fault, "the session printed no PT line");
}

// A point may take 1 to 3 runs, and its last run must have resolved the
// output edge; anything else, or a missing or garbled field, is a fault
// that no longer stop time cures.
TEST(Decks, RunCountAndResolvedEdge) {
  pecan::CellSetup setup = small_setup();
  std::vector<pecan::Point> points = pecan::sweep_points(setup);
  auto at = [&](const std::string &tail) {
    return pecan::read_points("PT arc=0 rise=1 slew=0 load=0 delay=3e-11 first=2e-11 second=4.5e-11 tstop=1e-09 "
                              "tmax=5e-13 charge=-2.5e-14 qload=1.5e-14 vstart=1e-06 vend=1.2 tend=1e-09" + tail + "\n",
                              setup, points)["a0rs0l0"];
  };
  EXPECT_TRUE(at(" runs=1 resolved=1").ok);
  EXPECT_EQ(at(" runs=1 resolved=1").runs, 1);
  EXPECT_TRUE(at(" runs=3 resolved=1").ok);
  EXPECT_EQ(at(" runs=3 resolved=1").runs, 3);
  for (const std::string &bad : {std::string(" runs=4 resolved=1"), std::string(" runs=0 resolved=1"),
                                 std::string(" runs=1.5 resolved=1"), std::string(" runs= resolved=1"),
                                 std::string(" runs=x resolved=1"), std::string(" resolved=1"),
                                 std::string(" runs=1 resolved=2"), std::string(" runs=1 resolved="),
                                 std::string(" runs=1")}) {
    pecan::PointResult result = at(bad);
    EXPECT_FALSE(result.ok) << bad;
    EXPECT_FALSE(result.unfinished) << bad;
  }
  pecan::PointResult unresolved = at(" runs=3 resolved=0");
  EXPECT_FALSE(unresolved.ok);
  EXPECT_FALSE(unresolved.unfinished);
  EXPECT_NE(unresolved.fault.find("output edge not resolved at the fine step after 3 runs"), std::string::npos)
      << unresolved.fault;
}

// A run counts as complete when its last point is within a step and the six
// printed digits (1e-5 of the stop time) of the stop time: with 1 ns and
// 0.5 ps that is 0.99949 ns.
TEST(Decks, RunEndJustPastTheLimit) {
  pecan::CellSetup setup = small_setup();
  std::vector<pecan::Point> points = pecan::sweep_points(setup);
  auto at = [&](const std::string &tend) {
    return pecan::read_points("PT arc=0 rise=1 slew=0 load=0 delay=3e-11 first=2e-11 second=4.5e-11 tstop=1e-09 tmax=5e-13 "
                              "charge=-2.5e-14 qload=1.5e-14 vstart=1e-06 vend=1.2 tend=" + tend + " runs=1 resolved=1\n",
                              setup, points)["a0rs0l0"];
  };
  EXPECT_TRUE(at("1e-09").ok);
  EXPECT_NEAR(at("1e-09").window_end, 1e-9, 1e-21);
  EXPECT_TRUE(at("9.995e-10").ok);
  pecan::PointResult short_run = at("9.994e-10");
  EXPECT_FALSE(short_run.ok);
  EXPECT_FALSE(short_run.unfinished);
  EXPECT_NE(short_run.fault.find("run ended at 9.994e-10 s, short of its stop time 1e-09 s"), std::string::npos)
      << short_run.fault;
}

TEST(Decks, WindowEndsAtTheLastTimePoint) {
  pecan::CellSetup setup = small_setup();
  std::string lines = flat(pecan::grid_lines(setup));
  EXPECT_NE(lines.find("let last = length(time) - 1\nlet tend = time[last]\nlet vend = v(y)[last]\n"),
            std::string::npos)
      << lines;
  EXPECT_EQ(lines.find("at=$&tend"), std::string::npos) << lines;
}

TEST(Decks, SlewIsDividedByDerate) {
  pecan::CellSetup setup = small_setup();
  setup.header.slew_derate = 0.5;
  auto results = pecan::read_points("PT arc=0 rise=1 slew=0 load=0 delay=3e-11 first=2e-11 second=4.5e-11 tstop=1e-09 tmax=5e-13 charge=-2.5e-14 qload=1.5e-14 vstart=1e-06 vend=1.2 tend=1e-09 runs=1 resolved=1\n",
                                    setup, pecan::sweep_points(setup));
  EXPECT_NEAR(results["a0rs0l0"].slew, 50e-12, 1e-20);
}

TEST(Decks, CapacitanceRunsCoverStatesEdgesTransitionsAndTwoLoads) {
  pecan::CellSetup setup = small_setup();
  setup.grid.base_loads = {1e-15, 23.4e-15, 39e-15};
  auto runs = pecan::cap_runs(setup);
  // one state, two edges, two transitions, the smallest and the middle load
  ASSERT_EQ(runs.size(), 8u);
  EXPECT_TRUE(runs[0].input_rise);
  EXPECT_DOUBLE_EQ(runs[0].load, 1e-15);
  EXPECT_DOUBLE_EQ(runs[1].load, 23.4e-15);
  EXPECT_DOUBLE_EQ(runs[2].slew, 96.6e-12);
  EXPECT_FALSE(runs[7].input_rise);
  std::string lines = pecan::cap_lines(setup);
  EXPECT_NE(lines.find("compose cap_slews values 1.86e-11 9.66e-11\ncompose cap_loads values 1e-15 2.34e-14\n"),
            std::string::npos)
      << lines;
  EXPECT_NE(lines.find("echo \"PC c$&run charge=$&q\""), std::string::npos);
}

TEST(Decks, CapacitanceIntegratesToTheThreshold) {
  pecan::CellSetup setup = small_setup();
  setup.header.input_threshold_rise = 0.4;
  setup.header.input_threshold_fall = 0.4;
  std::string lines = flat(pecan::cap_lines(setup));
  // a rising input reaches 40% after 40% of its ramp, a falling one comes
  // down to 40% after 60% of it
  EXPECT_NE(lines.find("if in_rise = 1\nlet cross = 1e-11 + ramp * 0.4\nelse\nlet cross = 1e-11 + ramp * 0.6\nend\n"),
            std::string::npos)
      << lines;
  EXPECT_NE(lines.find("meas tran q integ i($source) from=1e-11 to=$&cross"), std::string::npos);
  // the run ends two steps past the crossing, not at the end of the ramp
  EXPECT_NE(lines.find("let cap_step = ramp / 40\nlet cap_stop = cross + 2 * cap_step\n"
                       "tran $&cap_step $&cap_stop 0 $&cap_step\n"),
            std::string::npos)
      << lines;
  EXPECT_NEAR(pecan::threshold_swing(setup, true), 0.48, 1e-12);
  EXPECT_NEAR(pecan::threshold_swing(setup, false), 0.72, 1e-12);
}

std::string all_charges(const std::vector<pecan::CapRun> &runs, const std::string &replace_id,
                        const std::string &replacement) {
  std::string text;
  for (const pecan::CapRun &run : runs)
    if (run.id == replace_id)
      text += replacement;
    else
      text += "PC " + run.id + (run.input_rise ? " charge=-3e-15\n" : " charge=3e-15\n");
  return text;
}

TEST(Decks, CapacitanceLinesMustBePresent) {
  pecan::CellSetup setup = small_setup();
  auto runs = pecan::cap_runs(setup);
  const std::string last = runs.back().id;
  for (const std::string &bad : {std::string(""), "PC " + last + " charge=garbage\n", "PC " + last + " charge=\n",
                                 "PC " + last + " charge=0\n", "PC " + last + " charge=-3e-15\n"}) {
    try {
      pecan::read_caps(all_charges(runs, last, bad), setup.cell, runs);
      FAIL() << "accepted '" << bad << "'";
    } catch (const std::runtime_error &error) {
      std::string message = error.what();
      EXPECT_NE(message.find("sg13g2_inv_1"), std::string::npos) << message;
      EXPECT_NE(message.find("pin A"), std::string::npos) << message;
      EXPECT_NE(message.find("input fall"), std::string::npos) << message;
    }
  }
  auto charges = pecan::read_caps(all_charges(runs, "", ""), setup.cell, runs);
  EXPECT_DOUBLE_EQ(charges["c0"], 3e-15);
}

TEST(Sweep, RetriedPointPassesOnItsThirdRetry) {
  pecan::CellSetup setup = small_setup();
  FakeSpice spice;
  spice.failures["a0fs1l1"] = 3;
  auto outcomes = pecan::sweep_cells({setup}, sweep_template, {"* header"}, std::ref(spice));
  ASSERT_EQ(outcomes.size(), 1u);
  EXPECT_TRUE(outcomes[0].points["a0fs1l1"].ok);
  ASSERT_EQ(spice.decks.size(), 4u);
  // each retry doubles the stop time of the one before, and runs that point alone
  EXPECT_NE(spice.decks[1].find("compose point_tstop values 2e-09 0\n"), std::string::npos) << spice.decks[1];
  EXPECT_NE(spice.decks[2].find("compose point_tstop values 4e-09 0\n"), std::string::npos);
  EXPECT_NE(spice.decks[3].find("compose point_tstop values 8e-09 0\n"), std::string::npos);
  EXPECT_NE(spice.decks[3].find("compose point_slew values 1 0\ncompose point_load values 1 0\n"), std::string::npos);
  EXPECT_NE(spice.decks[3].find("while p < 1\n"), std::string::npos);
}

TEST(Sweep, PointFailingFourTimesStopsTheCell) {
  pecan::CellSetup setup = small_setup();
  FakeSpice spice;
  spice.failures["a0fs1l1"] = 4;
  try {
    pecan::sweep_cells({setup}, sweep_template, {"* header"}, std::ref(spice));
    FAIL() << "a point that failed four times gave a value";
  } catch (const std::runtime_error &error) {
    std::string message = error.what();
    EXPECT_NE(message.find("sg13g2_inv_1"), std::string::npos) << message;
    EXPECT_NE(message.find("arc A->Y"), std::string::npos) << message;
    EXPECT_NE(message.find("output fall"), std::string::npos) << message;
    EXPECT_NE(message.find("load 0.0234 pF"), std::string::npos) << message;
    EXPECT_NE(message.find("point a0fs1l1"), std::string::npos) << message;
    EXPECT_NE(message.find("crossing by the stop time of 1e-09 s, still after 3 retries"), std::string::npos)
        << message;
  }
  EXPECT_EQ(spice.decks.size(), 4u);
}

TEST(Sweep, BrokenPointStopsWithoutARetry) {
  pecan::CellSetup setup = small_setup();
  FakeSpice spice;
  spice.broken.insert("a0fs1l0");
  test_support::expect_error([&] { pecan::sweep_cells({setup}, sweep_template, {"* header"}, std::ref(spice)); },
                             {"sg13g2_inv_1 arc A->Y output fall, transition 0.0966 ns, load 0.001 pF",
                              "point a0fs1l0", "vend off the rails (-100 V)", "cannot cure"});
  EXPECT_EQ(spice.decks.size(), 1u);
}

TEST(Sweep, RetryThatComesBackBrokenStopsAtOnce) {
  pecan::CellSetup setup = small_setup();
  FakeSpice spice;
  spice.failures["a0rs0l1"] = 1;
  spice.broken.insert("a0rs0l1");
  test_support::expect_error([&] { pecan::sweep_cells({setup}, sweep_template, {"* header"}, std::ref(spice)); },
                             {"point a0rs0l1", "vend off the rails", "cannot cure"});
  EXPECT_EQ(spice.decks.size(), 2u);
}

TEST(Sweep, PointWithoutALineStopsAtOnce) {
  pecan::CellSetup setup = small_setup();
  FakeSpice spice;
  spice.silent.insert("a0rs1l1");
  test_support::expect_error([&] { pecan::sweep_cells({setup}, sweep_template, {"* header"}, std::ref(spice)); },
                             {"sg13g2_inv_1", "point a0rs1l1", "printed no PT line"});
  EXPECT_EQ(spice.decks.size(), 1u);
}

TEST(Sweep, AssembledTablesPutEdgesInTheirTables) {
  pecan::CellSetup setup = small_setup();
  FakeSpice spice;
  auto outcomes = pecan::sweep_cells({setup}, sweep_template, {"* header"}, std::ref(spice));
  pecan::CellSamples samples = pecan::dense_samples(setup, outcomes[0]);
  std::vector<pecan::PinArcs> pins = pecan::cell_arcs(setup, pecan::sample_tables(setup, samples));
  pecan::CellData cell = pecan::assemble_cell(setup, samples, pins, "!A", 3.6);
  ASSERT_EQ(cell.outputs.size(), 1u);
  ASSERT_EQ(cell.outputs[0].timing.size(), 1u);
  EXPECT_DOUBLE_EQ(cell.outputs[0].timing[0].cell_rise.at(1, 1), 3e-11);
  EXPECT_DOUBLE_EQ(cell.outputs[0].max_capacitance, 23.4e-15);
  ASSERT_EQ(cell.inputs.size(), 1u);
  // 3.6 fC up to the 50% threshold of 1.2 V
  EXPECT_NEAR(cell.inputs[0].capacitance, 6.0e-15, 1e-21);
}

// Answers every PT line from the point's own transition and load in the deck: the
// output rise delay is `rise_delay` of the transition (s) and load (F), the
// fall delay and both slews are flat. Points for which `garbled` holds print
// a delay that is not a number. Capacitance runs get a fixed charge.
struct ShapedSpice {
  explicit ShapedSpice(std::function<double(double, double)> delay) : rise_delay(std::move(delay)) {}

  std::function<double(double, double)> rise_delay;
  std::function<bool(double, double)> garbled = [](double, double) { return false; };
  std::vector<std::string> decks;

  std::vector<pecan::RunResult> operator()(const std::vector<pecan::Job> &jobs) {
    std::vector<pecan::RunResult> results;
    for (const pecan::Job &job : jobs) {
      decks.push_back(job.deck_text);
      pecan::RunResult result;
      result.output = answer_deck(job.deck_text, [&](std::size_t arc, bool rise, std::size_t slew_index,
                                                     std::size_t load_index, double slew, double load) {
        std::ostringstream delay;
        delay.precision(12);
        if (garbled(slew, load))
          delay << "garbage";
        else
          delay << (rise ? rise_delay(slew, load) : 30e-12);
        return "PT arc=" + std::to_string(arc) + " rise=" + (rise ? "1" : "0") + " slew=" +
               std::to_string(slew_index) + " load=" + std::to_string(load_index) + " delay=" + delay.str() +
               " first=2.0e-11 second=4.5e-11 tstop=1e-09 tmax=5e-13 charge=-2.5e-14 qload=1.5e-14 vstart=1e-06 vend=1.2 "
               "tend=1e-09 runs=1 resolved=1\n";
      });
      results.push_back(result);
    }
    return results;
  }
};

// A plane of about 100 ps over the small grid (18.6 and 96.6 ps, 1 and
// 23.4 fF), and a bump that is zero on the grid's lines and at its centre
// misses the plane by `share` of the 2.5% limit.
double small_plane(double slew, double load) { return 100e-12 + 0.1 * slew + 0.5e-12 * load * 1e15; }

std::function<double(double, double)> small_bump(double share) {
  return [share](double slew, double load) {
    double along_slew = (slew - 18.6e-12) / 78e-12, along_load = (load - 1e-15) / 22.4e-15;
    double shape = along_slew > 0 && along_slew < 1 && along_load > 0 && along_load < 1
                       ? std::sin(M_PI * along_slew) * std::sin(M_PI * along_load)
                       : 0.0;
    double centre = small_plane(57.6e-12, 12.2e-15);
    return small_plane(slew, load) + shape * 0.025 * share * centre / (1 - 0.025 * share);
  };
}

std::vector<pecan::CellSamples> dense_run(const pecan::CellSetup &setup, ShapedSpice &spice) {
  auto outcomes = pecan::sweep_cells({setup}, sweep_template, {"* header"}, std::ref(spice));
  return {pecan::dense_samples(setup, outcomes[0])};
}

TEST(CentreRounds, MissAtTheCentreGetsABreakpointThere) {
  pecan::CellSetup setup = small_setup();
  ShapedSpice spice(small_bump(1.5));
  std::vector<pecan::CellSamples> samples = dense_run(setup, spice);
  auto arcs = pecan::centre_rounds({setup}, samples, sweep_template, {"* header"}, std::ref(spice));

  const pecan::Table &rise = arcs[0][0].arcs[0].cell_rise;
  ASSERT_EQ(rise.rows(), 3u);
  ASSERT_EQ(rise.cols(), 3u);
  EXPECT_NEAR(rise.index_1[1], 57.6e-12, 1e-20);
  EXPECT_NEAR(rise.index_2[1], 12.2e-15, 1e-23);
  // the centre is a simulated vertex now, not an interpolated one
  EXPECT_NEAR(rise.at(1, 1), small_bump(1.5)(57.6e-12, 12.2e-15), 1e-15);
  EXPECT_EQ(arcs[0][0].arcs[0].cell_fall.rows(), 2u);

  // one centre per edge, then the new row and column of the rise edge, then
  // the four quarter centres, which pass
  EXPECT_EQ(samples[0].centre_points, 6);
  EXPECT_EQ(samples[0].added_points, 4);
  EXPECT_EQ(samples[0].added_breakpoints, 2);
  EXPECT_EQ(samples[0].centre_rounds, 1);
  // the new points run with a fixed stop time and step from their neighbours
  ASSERT_EQ(spice.decks.size(), 4u);
  EXPECT_NE(spice.decks[1].find("let tstop = "), std::string::npos);
  EXPECT_EQ(spice.decks[1].find("tend_prev"), std::string::npos);
}

TEST(CentreRounds, CentreJustInsideTheLimitAddsNothing) {
  pecan::CellSetup setup = small_setup();
  ShapedSpice spice(small_bump(0.99));
  std::vector<pecan::CellSamples> samples = dense_run(setup, spice);
  auto arcs = pecan::centre_rounds({setup}, samples, sweep_template, {"* header"}, std::ref(spice));
  EXPECT_EQ(arcs[0][0].arcs[0].cell_rise.rows(), 2u);
  EXPECT_EQ(arcs[0][0].arcs[0].cell_rise.cols(), 2u);
  EXPECT_EQ(samples[0].centre_points, 2);
  EXPECT_EQ(samples[0].added_points, 0);
  EXPECT_EQ(samples[0].centre_rounds, 0);
}

TEST(CentreRounds, TableStillMissingAfterTheLastRoundStopsTheCell) {
  pecan::CellSetup setup = small_setup();
  ShapedSpice spice(small_bump(1.5));
  std::vector<pecan::CellSamples> samples = dense_run(setup, spice);
  try {
    pecan::centre_rounds({setup}, samples, sweep_template, {"* header"}, std::ref(spice), 0);
    FAIL() << "a table that misses at its centre was written";
  } catch (const std::runtime_error &error) {
    std::string message = error.what();
    EXPECT_NE(message.find("sg13g2_inv_1 arc A->Y cell_rise still misses"), std::string::npos) << message;
    EXPECT_NE(message.find("0.0576 ns"), std::string::npos) << message;
  }
}

TEST(CentreRounds, MissingOrGarbledCentreMeasurementFails) {
  pecan::CellSetup setup = small_setup();
  ShapedSpice spice(small_bump(0.5));
  std::vector<pecan::CellSamples> samples = dense_run(setup, spice);
  // every centre prints a delay that is not a number, which no longer run cures, so it is not retried
  spice.garbled = [](double slew, double) { return slew > 20e-12 && slew < 90e-12; };
  try {
    pecan::centre_rounds({setup}, samples, sweep_template, {"* header"}, std::ref(spice));
    FAIL() << "a garbled centre gave a value";
  } catch (const std::runtime_error &error) {
    std::string message = error.what();
    EXPECT_NE(message.find("sg13g2_inv_1 arc A->Y"), std::string::npos) << message;
    EXPECT_NE(message.find("transition 0.0576 ns"), std::string::npos) << message;
  }
  EXPECT_EQ(spice.decks.size(), 2u);
}

TEST(Levels, MissingLevelFails) {
  pecan::PinRoles roles;
  roles.inputs = {"A", "B"};
  roles.outputs = {"Y"};
  std::string good = "LV 0 Y volts=1.2\nLV 1 Y volts=1.2\nLV 2 Y volts=1.2\nLV 3 Y volts=2e-07\n";
  auto volts = pecan::read_levels(good, "sg13g2_nand2_1", roles);
  EXPECT_DOUBLE_EQ(volts["Y"][3], 2e-07);
  EXPECT_THROW(pecan::read_levels("LV 0 Y volts=1.2\nLV 1 Y volts=1.2\nLV 3 Y volts=0\n", "sg13g2_nand2_1", roles),
               std::runtime_error);
  EXPECT_THROW(pecan::read_levels("LV 0 Y volts=1.2\nLV 1 Y volts=1.2\nLV 2 Y volts=\nLV 3 Y volts=0\n",
                                  "sg13g2_nand2_1", roles),
               std::runtime_error);
}

}  // namespace

namespace {

// The probe's centre takes its stop time from the latest corner, its fine
// step and marked edge from the four corners of its edge, interpolated:
// 57.6 ps lies halfway from 18.6 to 96.6 ps and 6.6 fF a quarter of the way
// from 1 to 23.4 fF.
TEST(ProbeCentre, StopTimeAndEdgeFromTheCorners) {
  pecan::CellSetup corners = small_setup();
  pecan::SweepOutcome measured;
  for (const pecan::Point &point : pecan::sweep_points(corners)) {
    pecan::PointResult &result = measured.points[point.id];
    result.ok = true;
    // corners of the rise edge end at 100, 200, 300 and 400 ps after the input starts
    double tend = (point.output_rise ? 100e-12 : 50e-12) * (1 + point.slew_index * 2 + point.load_index);
    result.second_crossing = pecan::input_delay + tend;
    result.slew = point.output_rise ? 40e-12 : 120e-12;
  }
  pecan::CellSetup centre = corners;
  centre.grid.slews = centre.grid.base_slews = {57.6e-12};
  centre.grid.loads = centre.grid.base_loads = {6.6e-15};
  std::vector<pecan::Point> points = pecan::centre_points(centre, corners, measured);
  ASSERT_EQ(points.size(), 2u);
  const pecan::Point &rise = points[0], &fall = points[1];
  EXPECT_TRUE(rise.output_rise);
  EXPECT_EQ(rise.id, "a0rs0l0");
  double ramp = 57.6e-12 / 0.6;
  EXPECT_NEAR(*rise.tstop, pecan::input_delay + ramp + 2 * 400e-12, 1e-18);
  EXPECT_NEAR(rise.settle, 225e-12, 1e-18);
  EXPECT_NEAR(rise.output_slew, 40e-12, 1e-18);
  EXPECT_NEAR(*rise.tmax, 40e-12 / 20, 1e-18);
  EXPECT_NEAR(*fall.tstop, pecan::input_delay + ramp + 2 * 200e-12, 1e-18);
  EXPECT_NEAR(fall.settle, 112.5e-12, 1e-18);
  EXPECT_NEAR(*fall.tmax, ramp / 20, 1e-18);
  // the centre's edge comes from far corners, so its marks run a full slew past it
  EXPECT_EQ(rise.tail, 1.0);
  EXPECT_EQ(fall.tail, 1.0);

  // a corner without a measurement stops the probe
  measured.points["a0fs1l0"].ok = false;
  measured.points["a0fs1l0"].fault = "no delay crossing";
  pecan::test_support::expect_error([&] { pecan::centre_points(centre, corners, measured); },
               {"sg13g2_inv_1", "probe corner not measured", "no delay crossing"});
}

}  // namespace

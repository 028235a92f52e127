// The pi playback bench. Each test net's transistor-level driver from the kit
// netlist takes a ramp at the template's middle transition on both edges and
// drives, in separate ngspice runs, the net's pi model and the generator's
// SPICE twin with each receiver's pin capacitance at its port. The driver
// pin's delay and slew into the two are compared; the plan sets no bound.
#pragma once

#include <string>
#include <vector>

#include "bench/nets.h"
#include "liberty/header.h"
#include "liberty/parser.h"
#include "rc/moments.h"
#include "spice/kit.h"
#include "spice/runner.h"

namespace pecan {

struct PiPlaybackSetup {
  std::string net;                          // line_long
  std::string netlist;                      // holds the driver's subcircuit
  NetInstance driver;                       // cell, input pin, output pin on drv, ties
  std::vector<std::string> driver_ports;    // in the subcircuit's order
  bool inverting = false;                   // negative_unate from input to output
  KitHeader header;
  CornerSpec corner;
  double transition = 0;                    // s, the template's, between the slew thresholds
  std::string twin;                         // absolute path of the SPICE twin
  std::vector<double> receiver_capacitance; // F, at twin ports rcv1, rcv2 ...
  double stop = 0, step = 0;                // s
};

// The setup of one net's playback: its driver from the kit netlist, the given
// capacitor at each twin port, and a stop time for a driver no weaker than
// 5 kOhm.
PiPlaybackSetup playback_setup(const TestNet &net, const std::string &netlist, const KitHeader &header,
                               const CornerSpec &corner, double transition, bool inverting,
                               const std::vector<double> &receiver_capacitance);

// "line_long input rise into the pi model", for progress lines and errors.
std::string playback_where(const std::string &net, bool input_rise, const std::string &load);

// The deck of one edge into the pi model (C1 at drv, R to far, C2 at far, or
// C1 alone when lumped) or into the loaded twin. header holds the version and
// input hashes.
std::string pi_deck(const std::string &template_text, const PiPlaybackSetup &setup, bool input_rise,
                    const PiModel &pi, const std::string &header, const std::string &bench = "pi playback");
std::string tree_deck(const std::string &template_text, const PiPlaybackSetup &setup, bool input_rise,
                      const std::string &header, const std::string &bench = "pi playback");

struct PinWaveform {
  double delay = 0;                         // s, input's delay threshold to the pin's
  double slew = 0;                          // s, between the slew thresholds, as measured
};

// The PP line of a run. A failed run, or a missing, repeated, garbled or
// non-positive value, throws naming where.
PinWaveform read_playback(const RunResult &run, const std::string &where);

// The timing sense of the driver's arc under its ties, from the written
// Liberty: the arc whose when sets exactly the tied inputs, or the one without
// when if nothing is tied. No such arc, several, or a non-unate sense throws.
bool inverting_arc(const liberty::Group &library, const NetInstance &driver);

struct PiPlaybackRow {
  std::string net, driver;                  // sg13g2_a21oi_2 A1->Y
  bool input_rise = false, output_rise = false;
  PiModel pi;
  PinWaveform into_pi, into_tree;
};

// (pi - tree) / tree; a tree value that is not positive throws.
double playback_difference(double pi, double tree);

// The row with the largest difference in magnitude, in delay or in slew; the
// first on a tie. No rows throws.
const PiPlaybackRow &largest_difference(const std::vector<PiPlaybackRow> &rows, bool slew);

struct PiPlaybackOptions {
  std::string library;                      // the written Liberty
  std::string nets_dir = "tests/cases/nets";
  std::string corner = "tt";                // tt, ff or ss
  std::string pdk_root;
  std::string template_dir = "templates";
  std::string work_dir = "build/bench";
  int jobs = 1;
};

struct PiPlaybackRun {
  KitHeader header;
  double transition = 0;                    // s
  std::vector<PiPlaybackRow> rows;            // net by net, input rise then fall
};

PiPlaybackRun run_pi_playback(const PiPlaybackOptions &options);
std::string pi_playback_report(const PiPlaybackRun &run, const std::string &command);

}  // namespace pecan

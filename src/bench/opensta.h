// OpenSTA's timing of one stage, for the stage bench. A prelude written into
// the work folder sets the stage's files, calculator, input transition and
// edge, output load and tied pins, then sources sta/stage.tcl in one `sta`
// process, whose tagged lines give the arrival and slew at the driver pin and
// at every receiver input.
#pragma once

#include <map>
#include <string>
#include <vector>

namespace pecan {

struct OpenStaStage {
  std::string library;                  // Liberty
  std::string nets_dir = "tests/cases/nets";
  std::string net;                      // NET.v holds module NET, NET.spef its one net
  std::string calculator;               // dmp_ceff_elmore, arnoldi
  double input_transition = 0;          // s, as the Liberty gives a slew
  bool input_rise = true;
  double output_load = 5e-15;           // F on every module output
  std::string work_dir = "build/bench/opensta";
  std::string script = "sta/stage.tcl";
};

struct OpenStaSink {
  std::string pin;                      // rcv1/A
  bool rise = true;                     // the edge at the pin
  double delay = 0;                     // from in's 50% crossing, s
  double slew = 0;                      // s
};

struct OpenStaTiming {
  std::string arc_from, arc_to;         // drv/A1, drv/Y
  std::string condition;                // the arc's when, "-" for none
  bool default_arcs_enabled = false;    // sta_cond_default_arcs_enabled as timed
  OpenStaSink driver;                   // the driver's output pin
  std::vector<OpenStaSink> sinks;       // in the order of the receivers asked for
};

// The stage as the prelude gives it to OpenSTA, from NET.v and NET.spef.
struct OpenStaDesign {
  std::string module, verilog, spef;    // absolute paths
  std::vector<std::string> receivers;   // rcv1/A1, ...
  std::map<std::string, int> ties;      // every pin tied to 1'b0 or 1'b1
};

OpenStaDesign opensta_design(const OpenStaStage &stage);

// A script of sta/ from the working folder, or else from the source tree PECAN
// was built from; throws when neither holds it.
std::string sta_script(const std::string &name);

// A path or text in Tcl braces; throws for one that braces cannot hold.
std::string braced(const std::string &text, const std::string &what);

// Runs `sta -exit prelude` with its output in log_path; returns the exit
// status, or throws naming context when sta cannot start or outruns its time.
int run_sta(const std::string &prelude, const std::string &log_path, const std::string &context);

// Throws for a path that Tcl braces cannot hold.
std::string opensta_prelude(const OpenStaStage &stage, const OpenStaDesign &design);

// Reads sta's whole output. Throws, naming context, for a line holding
// "Warning" or "Error", a tagged line it cannot read or that repeats a pin,
// a missing arc, driver or end line, or a receiver without a line of its own.
OpenStaTiming read_opensta_output(const std::string &output, const std::vector<std::string> &receivers,
                                  const std::string &context);

// Runs sta once; throws naming the net, calculator and edge for a missing sta,
// a non-zero exit, a time-out or any output that read_opensta_output refuses.
OpenStaTiming opensta_timing(const OpenStaStage &stage);
std::vector<OpenStaSink> opensta_stage(const OpenStaStage &stage);

// The delay a calculator puts on the wire to the stage's far sink (the one of
// largest Elmore delay), for both input edges.
struct WireDelayCheck {
  std::string calculator, net, sink;
  double elmore = 0;                    // PECAN's, driver pin to sink with pin capacitances, s
  double rise = 0, fall = 0;            // sink less driver pin arrival, per input edge, s
  bool puts_delay = false;              // both at least half the Elmore delay
};

WireDelayCheck check_wire_delay(const OpenStaStage &stage);
bool calculator_puts_delay_on_wire(const OpenStaStage &stage);

}  // namespace pecan

// The timing view of a written Liberty file that the delay calculator needs:
// thresholds, input pin capacitances and every timing arc's delay and slew
// tables, in SI units.
#pragma once

#include <map>
#include <string>
#include <vector>

#include "liberty/library.h"

namespace pecan {

struct LibertyPin {
  std::string name;
  std::string direction;
  std::string function;         // output pins
  double rise_capacitance = 0, fall_capacitance = 0;   // F
  std::vector<TimingArc> arcs;
};

struct LibertyCell {
  std::string name;
  std::map<std::string, LibertyPin> pins;
};

struct TimingLibrary {
  std::string path;
  double slew_lower_rise = 0, slew_upper_rise = 0;   // fractions
  double slew_lower_fall = 0, slew_upper_fall = 0;
  double input_threshold = 0, output_threshold = 0;               // rise, fractions of the supply
  double input_threshold_fall = 0, output_threshold_fall = 0;
  double slew_derate = 0;
  std::map<std::string, LibertyCell> cells;

  // throws naming the file for a cell or pin it does not hold
  const LibertyCell &cell(const std::string &name) const;
  const LibertyPin &pin(const std::string &cell, const std::string &pin) const;
};

// Reads the whole file; throws std::runtime_error naming the file and what it
// could not read.
TimingLibrary read_timing_library(const std::string &path);

// True when every literal of a conjunction such as "!A1&B", or of one
// parenthesised conjunction of a disjunction such as "(!A1&!S)|(A1&!S)",
// holds under ties; throws for a literal whose pin is not tied or a term that
// is not a literal.
bool when_holds(const std::string &when, const std::map<std::string, int> &ties);

// Evaluates a Liberty function such as "(A0&!S)|(A1&S)" with !, ', &, *, |, +,
// ^ and parentheses; throws for a pin without a level or an unreadable term.
bool function_value(const std::string &function, const std::map<std::string, int> &levels);

// The arc from related to output under the tied side inputs: the conditional
// arc whose when holds, or the default arc where the pin has no conditional
// arcs. Throws naming cell, pins and ties when an input is neither related nor
// tied, when the ties hold the output still, or when no arc or two apply.
const TimingArc &arc_for(const TimingLibrary &library, const std::string &cell, const std::string &output,
                         const std::string &related, const std::map<std::string, int> &ties);

}  // namespace pecan

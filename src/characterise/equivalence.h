// The delay-equivalence check of the written input capacitance. An
// sg13g2_inv_1 driver with a straight input ramp drives the real pin of a
// receiver and, separately, a capacitor of the written rise_capacitance or
// fall_capacitance; the driver's 50% delays into the two loads must agree
// within 3% for both edges.
#pragma once

#include <map>
#include <utility>
#include <string>
#include <vector>

#include "characterise/decks.h"
#include "liberty/header.h"
#include "project/pending.h"

namespace pecan {

struct EquivalenceCase {
  std::string receiver;                 // sg13g2_nand3_1
  std::string pin;                      // B
  std::map<std::string, int> side;      // the receiver's other inputs: A=1, C=1
};

// The fixed list that make check runs.
std::vector<EquivalenceCase> equivalence_cases();

constexpr double equivalence_bound = 0.03;
constexpr double driver_ramp = 50e-12;  // s, rail to rail
const char *const driver_cell = "sg13g2_inv_1";

// (delay_cap - delay_pin) / delay_pin. A delay that is not finite or not
// positive throws.
double equivalence_error(double delay_pin, double delay_cap);
bool equivalence_passes(double error, double bound = equivalence_bound);

struct EquivalenceSetup {
  EquivalenceCase check;
  std::string netlist;
  std::vector<std::string> driver_ports, receiver_ports;
  KitHeader header;
  CornerSpec corner;
  double receiver_load = 0;             // F, on the receiver's output
  std::string receiver_output;
  double rise_capacitance = 0, fall_capacitance = 0;   // F, written
};

std::string equivalence_deck(const std::string &template_text, const EquivalenceSetup &setup,
                             const std::string &header);

struct EquivalenceEdge {
  bool receiver_rise = false;           // the receiver's input edge, which is the driver's output edge
  double capacitance = 0;               // F
  double delay_pin = 0, delay_cap = 0;  // s
  double error = 0;
};

// Reads the DE lines of both edges. A missing, garbled or non-positive delay
// throws, naming receiver, pin and edge.
std::vector<EquivalenceEdge> read_equivalence(const std::string &output, const EquivalenceSetup &setup);

// "sg13g2_nand3_1/B", the item's name in reports and pending rows.
std::string equivalence_item(const EquivalenceCase &check);

// The written rise_capacitance and fall_capacitance (F) of a pin in a
// library. A missing cell, pin or attribute, or an unknown load unit, throws
// naming the library.
std::pair<double, double> written_capacitance(const std::string &library_path, const std::string &cell,
                                              const std::string &pin);

struct EquivalenceOptions {
  std::string library;                  // the written Liberty
  std::string pdk_root;
  std::string corner = "tt";
  std::string build_dir = "build";
  std::string template_dir = "templates";
  int jobs = 1;
};

struct EquivalenceResult {
  EquivalenceCase check;
  std::vector<EquivalenceEdge> edges;
};

// Runs every case of equivalence_cases() through ngspice (cached under
// build/cache) and returns the measured delays.
std::vector<EquivalenceResult> run_equivalence(const EquivalenceOptions &options);

// A listed miss is the pending row
// plan:char:delay_equivalence:CORNER:CELL/PIN/EDGE (EDGE is the receiver's
// input edge, rise or fall), whose reason starts with the measured error in
// percent, such as +3.55%.
const char *const equivalence_pending_prefix = "plan:char:delay_equivalence:";
struct ListedMiss {
  std::string item;                     // sg13g2_inv_1/A/rise
  double error = 0;                     // as a fraction
  std::string corner = "tt";
};
// The listed misses among the pending rows. A row under the prefix whose
// reason does not start with a signed percentage, or whose key names no
// corner PECAN knows, throws, naming its line.
std::vector<ListedMiss> listed_misses(const std::vector<PendingRow> &rows, const std::string &origin);

// How far, in fraction, a listed miss may drift from its row's figure.
constexpr double listed_drift = 0.002;

// "sg13g2_inv_1/A/rise"
std::string equivalence_edge_item(const EquivalenceCase &check, bool receiver_rise);

// What fails the check, one message each: an edge that misses the bound and
// is not listed, a listed edge that passes (its row must go) or whose error
// has drifted from the row's figure, and a listed edge the check does not run.
std::vector<std::string> equivalence_failures(const std::vector<EquivalenceResult> &results,
                                              const std::vector<ListedMiss> &listed);

// The report: one row per case and edge, with pass, miss or listed miss.
// The listed misses of one corner.
std::vector<ListedMiss> corner_misses(const std::vector<ListedMiss> &listed, const std::string &corner);

// reports/delay_equivalence.md, one section per corner.
struct CornerEquivalence {
  std::string corner, section, library;
  double vdd = 0, temperature = 0;
  std::vector<EquivalenceResult> results;
  std::vector<ListedMiss> listed;       // this corner's
};
std::string equivalence_report(const std::vector<CornerEquivalence> &corners, const std::string &command);

}  // namespace pecan

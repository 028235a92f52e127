// Nets extracted by Magic: its extraction rules, the layout it saved, the
// lumped extraction (.ext) and the resistor network of extresist (.res.ext),
// read into one RC tree with the ground capacitance spread over the wire.
//
// Magic leaves a net's whole ground capacitance on one node and names no
// layer in its resistor list, so the tree is read from .res.ext, each
// resistor's layer from the saved layout at the resistor's midpoint, and the
// capacitance of .ext spread over the resistors by length times that layer's
// capacitance per micron from the style's rules, half to either end, scaled
// so that the net's total equals Magic's. A via's resistor gets none.
#pragma once

#include <map>
#include <set>
#include <string>
#include <vector>

#include "rc/network.h"

namespace pecan {

// The parts of a Magic technology file that the reader needs, at one style.
struct MagicRules {
  std::string style;                                  // ngspice() or ngspice(lrlc), as asked
  std::map<std::string, std::string> plane_of_type;   // canonical type -> plane
  std::set<std::string> contacts;                     // types named by a contact line of the style
  std::map<std::string, double> area_cap;             // plane -> aF per um^2, to substrate
  std::map<std::string, double> perimeter_cap;        // plane -> aF per um of edge

  // aF per um of a wire of this type and width (um); throws for a type
  // without both figures
  double wire_cap_per_um(const std::string &type, double width_um) const;
};

// Reads the technology file (and the files it includes) at a style written
// as Magic's extract style command takes it, NAME(VARIANT). Throws naming the
// file for a missing style or variant, a style without "units microns", and
// a plane given two different figures.
MagicRules read_magic_rules(const std::string &tech_path, const std::string &style);

// A painted rectangle of a saved layout, in Magic's internal units.
struct MagicRect {
  std::string type;
  long x1 = 0, y1 = 0, x2 = 0, y2 = 0;
};

// The paint of a .mag file. A section naming a type the rules do not know
// throws with the file and line, as does a garbled rect line.
// internal_per_lambda converts the file's lambda (or its magscale) to the
// internal units of the .ext files.
std::vector<MagicRect> read_mag(const std::string &path, const MagicRules &rules, double internal_per_lambda);

// extresist leaves a trace of capacitance on some rnodes; more than this
// share of the net's total is refused, since it may or may not be counted in
// the .ext node's figure.
constexpr double rnode_share_limit = 1e-3;

// Magic's total against the wire's capacitance by the rules' figures: the
// pins' shapes, the wire's ends and the couplings to other nets make up the
// difference, so a factor outside these bounds means a line is missing or
// misread.
constexpr double spread_factor_low = 0.9, spread_factor_high = 1.1;

// Scale of a .ext or .res.ext file: a resistance times rscale is in
// milliohms, a capacitance times cscale in attofarads, a length times lscale
// in centimicrons.
struct MagicScale {
  double rscale = 0, cscale = 0, lscale = 0;
};

struct MagicLayerUse {
  double length_um = 0;       // of resistors on this layer
  double ohms = 0;            // their resistance
  double farads = 0;          // the capacitance spread on them
};

struct MagicNet {
  RcNetwork network;                            // SI units, driver pin first
  std::string driver;                           // inst:pin
  double magic_farads = 0;                      // Magic's total for the net
  double grounded_coupling_farads = 0;          // coupling to other nets, grounded at full value
  int grounded_couplings = 0;
  double rule_farads = 0;                       // length times the rules' figures, before scaling
  std::map<std::string, MagicLayerUse> layers;  // by type
  int vias = 0;                                 // resistors on a contact type
  int pin_resistors = 0;                        // resistors that end on a cell pin
  double rnode_farads = 0;                      // left on rnodes by extresist, not spread
  // every sink's path resistance from the driver as .res.ext gives it, ohms
  std::map<std::string, double> path_ohms;
};

// Reads DIR/CELL.ext (and the .ext of every cell it uses, beside it),
// DIR/CELL.res.ext, DIR/CELL.mag and DIR/CELL.done (magic/extract_net.tcl's
// record of Magic's internal units per lambda). The net is the one that holds the top
// cell's single port. Its driver is the cell pin with the least path
// resistance from the port, and every other cell pin on it is a sink. Throws
// with file and line for a missing or garbled scale line, an unknown line, a
// net with no port or two, a resistor name that Magic gave to two places, a
// resistor whose midpoint lies on no paint or on two layers, a network that
// is not one tree, or an rnode that carries capacitance.
MagicNet read_magic_net(const std::string &dir, const std::string &cell, const MagicRules &rules,
                        const std::string &net_name);

// Holds a network read back from the written SPEF to Magic's figures: every
// sink's path resistance from the driver against .res.ext's and the total
// capacitance against .ext's, each within a millionth. Throws naming origin.
void check_against_magic(const MagicNet &net, const RcNetwork &read_back, const std::string &origin);

// The net as SPEF (OHM and FF), every cell pin in *CONN, and as an ngspice
// subcircuit whose ports are the driver's instance and then each sink's
// instance in the order given. The first line of each names the generator.
std::string magic_spef(const MagicNet &net, const std::string &design, const std::string &generator);
std::string magic_twin(const MagicNet &net, const std::string &subckt, const std::vector<std::string> &sink_order,
                       const std::string &generator);

}  // namespace pecan

// Moments of an RC tree driven at its root: the driving-point admittance
// moments, the Elmore delay and transfer moments of every node, the two-pole
// response from a [1/2] Padé fit, and the pi model of O'Brien and Savarino.
#pragma once

#include <array>
#include <string>
#include <vector>

#include "rc/network.h"

namespace pecan {

// Y(s) = y1·s + y2·s² + y3·s³ + ... at the driver pin, and at every node
// H(s) = 1 + m1·s + m2·s² + m3·s³ + ..., with m1 = -elmore. SI units.
struct NetMoments {
  std::vector<std::size_t> parent;         // the driver is its own parent
  std::vector<double> downstream;          // capacitance at and below each node, F
  std::vector<double> elmore;              // s
  std::vector<std::array<double, 3>> transfer;   // m1, m2, m3
  double y1 = 0, y2 = 0, y3 = 0;
};

// Throws std::invalid_argument naming the net for a loop, a node that no
// resistor reaches, a resistance that is not positive or a negative capacitor.
NetMoments net_moments(const RcNetwork &net);

// Step response at one node: (1 + a1·s) / (1 + b1·s + b2·s²) from m1 to m3, or
// one pole at the Elmore delay when a coefficient is not finite or a pole is
// not real and negative.
struct TwoPole {
  bool fallback = false;
  std::string reason;            // why it fell back
  double a1 = 0, b1 = 0, b2 = 0;
  double p1 = 0, p2 = 0;         // poles, 1/s
  double k1 = 0, k2 = 0;         // step-response residues
  double elmore = 0;             // s
};

TwoPole two_pole(const std::array<double, 3> &moments);

// Step response and the first time it reaches fraction of the swing.
double two_pole_response(const TwoPole &fit, double time);
double two_pole_crossing(const TwoPole &fit, double fraction);

// C1 at the driver, R, then C2. A net whose R·C (the largest path resistance
// to any node times the total capacitance) is below 1% of the driver slew is
// a lumped capacitor: C1 is the total and R and C2 are zero.
struct PiModel {
  double c1 = 0, r = 0, c2 = 0;
  bool lumped = false;
  double rc = 0;     // the net's R·C, s
};

PiModel pi_model(const NetMoments &moments);
PiModel pi_model(const RcNetwork &net, double driver_slew);

// Adds each receiver's pin capacitance at its sink node, by node name.
void add_pin_capacitance(RcNetwork &net, const std::string &node, double farads);

}  // namespace pecan

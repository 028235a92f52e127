// The Elmore-bound bench: every node but the driver pin of every test net,
// the solver's 50% delay under an ideal step against the node's Elmore delay,
// which bounds it from above in an RC tree. Its report also gives each net's
// moments, pi model and two-pole delays.
#pragma once

#include <string>
#include <vector>

#include "rc/moments.h"

namespace pecan {

struct ElmoreNode {
  std::string net, node;
  bool sink = false;
  double elmore = 0;        // s
  double step_delay = 0;    // the solver's 50% crossing under a step at 0, s
  double two_pole_delay = 0;
  std::string fallback;     // why the two-pole fit fell back, empty when it did not
};

struct NetModels {
  std::string net;
  NetMoments moments;
  PiModel pi;
  std::vector<ElmoreNode> nodes;   // every node but the driver pin
};

// One net: its moments, pi model, and every node's Elmore, two-pole and
// solver step delays.
NetModels net_models(const std::string &name, const RcNetwork &network);

// The ten nets of nets_dir, each loaded with its receivers' pin capacitance
// from library.
std::vector<NetModels> run_elmore_bench(const std::string &nets_dir, const std::string &library);

// Largest step delay over Elmore delay, with the node that gives it. Throws for
// no nodes, a delay that is not finite or an Elmore delay that is not positive.
struct ElmoreRatio {
  double ratio = 0;
  std::string net, node;
};
ElmoreRatio largest_ratio(const std::vector<NetModels> &nets);

std::string rc_models_report(const std::vector<NetModels> &nets, const std::string &command);

}  // namespace pecan

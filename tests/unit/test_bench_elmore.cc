#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>

#include "bench/elmore.h"
#include "support.h"

namespace {

using pecan::test_support::expect_error;

pecan::NetModels net_of(const std::string &name, std::vector<std::pair<double, double>> delays) {
  pecan::NetModels net;
  net.net = name;
  int k = 0;
  for (auto [step, elmore] : delays) {
    pecan::ElmoreNode node;
    node.net = name;
    node.node = "n" + std::to_string(++k);
    node.step_delay = step;
    node.elmore = elmore;
    net.nodes.push_back(node);
  }
  return net;
}

TEST(ElmoreBench, SingleRcRatioIsLnTwo) {
  // a step into one R·C crosses 50% at R·C·ln 2, and its Elmore delay is R·C
  pecan::RcNetwork net;
  net.name = "single";
  net.nodes = {"drv", "out"};
  net.sinks.push_back(1);
  net.resistors = {{0, 1, 1e3}};
  net.capacitors = {{1, 100e-15}};
  pecan::NetModels models = pecan::net_models("single", net);
  ASSERT_EQ(models.nodes.size(), 1u);
  EXPECT_NEAR(models.nodes[0].elmore, 100e-12, 1e-20);
  EXPECT_NEAR(pecan::largest_ratio({models}).ratio, std::log(2.0), 1e-3 * std::log(2.0));
  EXPECT_TRUE(models.nodes[0].sink);
  EXPECT_FALSE(models.nodes[0].fallback.empty());
}

TEST(ElmoreBench, LargestRatioInEitherOrder) {
  std::vector<pecan::NetModels> nets = {net_of("a", {{1e-12, 2e-12}, {3e-12, 4e-12}}),
                                        net_of("b", {{7e-12, 10e-12}, {1e-12, 5e-12}})};
  auto largest = pecan::largest_ratio(nets);
  EXPECT_DOUBLE_EQ(largest.ratio, 0.75);
  EXPECT_EQ(largest.net, "a");
  EXPECT_EQ(largest.node, "n2");
  std::reverse(nets.begin(), nets.end());
  for (auto &net : nets)
    std::reverse(net.nodes.begin(), net.nodes.end());
  largest = pecan::largest_ratio(nets);
  EXPECT_DOUBLE_EQ(largest.ratio, 0.75);
  EXPECT_EQ(largest.net, "a");

  // just past the bound is reported as it is
  EXPECT_GT(pecan::largest_ratio({net_of("c", {{1.001e-12, 1e-12}})}).ratio, 1.0);
}

TEST(ElmoreBench, NoNodesOrBadDelaysFail) {
  expect_error([] { pecan::largest_ratio({}); }, {"no nodes"});
  expect_error([] { pecan::largest_ratio({net_of("a", {})}); }, {"no nodes"});
  expect_error([] { pecan::largest_ratio({net_of("a", {{1e-12, 0}})}); }, {"a node n1", "not positive"});
  expect_error([] { pecan::largest_ratio({net_of("a", {{NAN, 1e-12}})}); }, {"a node n1", "no step delay"});
}

}  // namespace

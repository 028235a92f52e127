// The ten test nets of tests/cases/nets as the benches see them: the driver
// and receivers from the net's Verilog, its SPEF and its SPICE twin.
#pragma once

#include <map>
#include <string>
#include <vector>

#include "rc/network.h"

namespace pecan {

// The ten nets, by name.
std::vector<std::string> bench_nets();

struct NetInstance {
  std::string instance, cell;
  std::string pin;                      // on drv_net (the driver's output, a receiver's input)
  std::string input;                    // driver only: the pin on the module input in
  std::map<std::string, int> ties;      // side inputs tied to 1'b0 or 1'b1
};

struct TestNet {
  std::string name;
  NetInstance driver;
  std::vector<NetInstance> receivers;   // rcv1, rcv2 ... in the twin's port order
  std::string spef, twin, verilog;      // paths
};

// Reads DIR/NAME.v; throws naming the file for an instance it cannot read, a
// missing driver or receiver, or a receiver out of order.
TestNet read_test_net(const std::string &dir, const std::string &name);

// drv_net of the SPEF, with each receiver's pin capacitance from the Liberty
// (the mean of its rise_capacitance and fall_capacitance) at its sink node.
RcNetwork loaded_network(const TestNet &net, const std::string &library);

}  // namespace pecan

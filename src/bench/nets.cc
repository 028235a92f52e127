#include "bench/nets.h"

#include <regex>
#include <sstream>
#include <stdexcept>

#include "characterise/equivalence.h"
#include "rc/moments.h"
#include "rc/spef.h"
#include "spice/template.h"

namespace pecan {

std::vector<std::string> bench_nets() {
  return {"line_short",     "line_mid",       "line_long",   "line_buf8",  "fanout3_balanced",
          "fanout3_skewed", "fanout3_deep",   "branch_near", "branch_far", "branch_unbalanced"};
}

TestNet read_test_net(const std::string &dir, const std::string &name) {
  TestNet net;
  net.name = name;
  net.spef = dir + "/" + name + ".spef";
  net.twin = dir + "/" + name + ".sp";
  net.verilog = dir + "/" + name + ".v";
  std::istringstream in(read_text_file(net.verilog));

  static const std::regex instance_line(R"(^\s*(\w+)\s+(\w+)\s*\((.*)\)\s*;\s*$)");
  static const std::regex connection(R"(\.(\w+)\s*\(\s*([^)\s]+)\s*\))");
  std::string line;
  int number = 0;
  bool driven = false;
  while (std::getline(in, line)) {
    ++number;
    std::smatch match;
    std::string where = net.verilog + ":" + std::to_string(number);
    if (line.find("sg13g2_") == std::string::npos)
      continue;
    if (!std::regex_match(line, match, instance_line))
      throw std::runtime_error(where + ": cannot read the instance");
    NetInstance instance;
    instance.cell = match[1];
    instance.instance = match[2];
    std::string pins = match[3];
    for (std::sregex_iterator it(pins.begin(), pins.end(), connection), end; it != end; ++it) {
      std::string pin = (*it)[1], signal = (*it)[2];
      if (signal == "drv_net")
        instance.pin = pin;
      else if (signal == "in")
        instance.input = pin;
      else if (signal == "1'b0" || signal == "1'b1")
        instance.ties[pin] = signal == "1'b1";
    }
    if (instance.pin.empty())
      throw std::runtime_error(where + ": " + instance.instance + " has no pin on drv_net");

    if (instance.instance == "drv") {
      if (driven || instance.input.empty())
        throw std::runtime_error(where + ": the driver must be one instance drv with a pin on in");
      driven = true;
      net.driver = instance;
    } else {
      std::string expected = "rcv" + std::to_string(net.receivers.size() + 1);
      if (instance.instance != expected)
        throw std::runtime_error(where + ": found " + instance.instance + " where " + expected + " was expected");
      net.receivers.push_back(instance);
    }
  }
  if (!driven || net.receivers.empty())
    throw std::runtime_error(net.verilog + ": needs a driver drv and at least one receiver rcv1");
  return net;
}

RcNetwork loaded_network(const TestNet &net, const std::string &library) {
  RcNetwork network = read_spef_net(net.spef, "drv_net");
  for (const NetInstance &receiver : net.receivers) {
    auto [rise, fall] = written_capacitance(library, receiver.cell, receiver.pin);
    add_pin_capacitance(network, receiver.instance + ":" + receiver.pin, (rise + fall) / 2);
  }
  return network;
}

}  // namespace pecan

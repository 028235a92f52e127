#include "bench/opensta.h"

#include <fcntl.h>
#include <signal.h>
#include <spawn.h>
#include <sys/wait.h>
#include <unistd.h>

#include <cerrno>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <filesystem>
#include <sstream>
#include <stdexcept>
#include <thread>

#include "dcalc/stage.h"
#include "liberty/timing.h"
#include "rc/moments.h"
#include "rc/spef.h"
#include "spice/inputs.h"
#include "spice/template.h"

extern char **environ;

namespace pecan {

namespace fs = std::filesystem;

namespace {

constexpr const char *tag = "pecan-sta";
constexpr auto sta_time_limit = std::chrono::seconds(120);

std::string edge_name(bool rise) { return rise ? "rise" : "fall"; }

std::string context_of(const OpenStaStage &stage) {
  return "OpenSTA on " + stage.net + ", " + stage.calculator + ", input " + edge_name(stage.input_rise);
}

std::string absolute_path(const fs::path &path) { return fs::absolute(path).lexically_normal().string(); }

}  // namespace

std::string sta_script(const std::string &name) {
  for (const fs::path &candidate : {fs::path(name), fs::path(PECAN_SOURCE_DIR) / name})
    if (fs::is_regular_file(candidate))
      return fs::absolute(candidate).lexically_normal().string();
  throw std::runtime_error("no OpenSTA script " + name + " here or in " + std::string(PECAN_SOURCE_DIR));
}

std::string braced(const std::string &text, const std::string &what) {
  if (text.empty() || text.find_first_of("{}\\\n\r") != std::string::npos)
    throw std::runtime_error("cannot give " + what + " '" + text + "' to Tcl in braces");
  return "{" + text + "}";
}

namespace {

std::string number(double value) {
  char buffer[32];
  std::snprintf(buffer, sizeof buffer, "%.10g", value);
  return buffer;
}

std::vector<std::string> words_of(const std::string &line) {
  std::istringstream in(line);
  std::vector<std::string> words;
  std::string word;
  while (in >> word)
    words.push_back(word);
  return words;
}

bool read_number(const std::string &text, double &value) {
  char *end = nullptr;
  errno = 0;
  value = std::strtod(text.c_str(), &end);
  return !text.empty() && end == text.c_str() + text.size() && errno == 0 && std::isfinite(value);
}

}  // namespace

// sta's stdout and stderr go to log_path; returns the exit status, or throws
// when sta cannot start or outruns the time limit.
int run_sta(const std::string &prelude, const std::string &log_path, const std::string &context) {
  std::string program;
  try {
    program = find_program("sta");
  } catch (const std::runtime_error &error) {
    throw std::runtime_error(context + ": cannot start sta: " + error.what());
  }

  posix_spawn_file_actions_t actions;
  posix_spawn_file_actions_init(&actions);
  // sta takes its script's name unquoted, so it starts in the prelude's folder
  // and is given the bare file name, which holds no space, bracket or dollar
  std::string absolute_log = fs::absolute(log_path).string();
  fs::path script = fs::absolute(prelude);
  std::string name = script.filename().string();
  if (name.find_first_of(" []${}\\\"") != std::string::npos)
    throw std::runtime_error(context + ": the prelude's name '" + name + "' is not plain");
  posix_spawn_file_actions_addopen(&actions, STDIN_FILENO, "/dev/null", O_RDONLY, 0);
  posix_spawn_file_actions_addopen(&actions, STDOUT_FILENO, absolute_log.c_str(), O_WRONLY | O_CREAT | O_TRUNC,
                                   0644);
  posix_spawn_file_actions_addchdir_np(&actions, script.parent_path().c_str());
  posix_spawn_file_actions_adddup2(&actions, STDOUT_FILENO, STDERR_FILENO);
  std::vector<std::string> arguments = {program, "-no_init", "-no_splash", "-exit", name};
  std::vector<char *> argv;
  for (std::string &argument : arguments)
    argv.push_back(argument.data());
  argv.push_back(nullptr);
  pid_t pid = 0;
  int spawn_error = ::posix_spawn(&pid, program.c_str(), &actions, nullptr, argv.data(), environ);
  posix_spawn_file_actions_destroy(&actions);
  if (spawn_error != 0)
    throw std::runtime_error(context + ": cannot start " + program + ": " + std::strerror(spawn_error));

  auto deadline = std::chrono::steady_clock::now() + sta_time_limit;
  int status = 0;
  while (true) {
    pid_t done = ::waitpid(pid, &status, WNOHANG);
    if (done == pid)
      break;
    if (done < 0 && errno != EINTR)
      throw std::runtime_error(context + ": cannot wait for sta: " + std::strerror(errno));
    if (std::chrono::steady_clock::now() > deadline) {
      ::kill(pid, SIGKILL);
      while (::waitpid(pid, &status, 0) < 0 && errno == EINTR) {
      }
      throw std::runtime_error(context + ": sta did not finish within " +
                               std::to_string(sta_time_limit.count()) + " s; see " + log_path);
    }
    std::this_thread::sleep_for(std::chrono::milliseconds(5));
  }
  if (WIFEXITED(status))
    return WEXITSTATUS(status);
  return 128 + (WIFSIGNALED(status) ? WTERMSIG(status) : 0);
}

OpenStaDesign opensta_design(const OpenStaStage &stage) {
  OpenStaDesign design;
  design.module = stage.net;
  design.verilog = absolute_path(fs::path(stage.nets_dir) / (stage.net + ".v"));
  design.spef = absolute_path(fs::path(stage.nets_dir) / (stage.net + ".spef"));

  std::vector<VerilogInstance> instances = read_verilog(design.verilog);
  std::vector<RcNetwork> nets = read_spef(design.spef);
  if (nets.size() != 1)
    throw std::runtime_error(design.spef + " holds " + std::to_string(nets.size()) + " nets, 1 expected");
  Stage stage_view = stage_of(instances, design.verilog, nets[0], design.spef);
  for (const StageReceiver &receiver : stage_view.receivers)
    design.receivers.push_back(receiver.node.substr(0, receiver.node.find(':')) + "/" + receiver.pin);

  for (const VerilogInstance &instance : instances)
    for (const auto &[pin, signal] : instance.pins)
      if (signal == "1'b0" || signal == "1'b1")
        design.ties[instance.name + "/" + pin] = signal == "1'b1";
  return design;
}

std::string opensta_prelude(const OpenStaStage &stage, const OpenStaDesign &design) {
  if (!(stage.input_transition >= 0) || !(stage.output_load >= 0))
    throw std::runtime_error(context_of(stage) + ": input transition and output load must not be negative");
  std::string ties;
  for (const auto &[pin, value] : design.ties)
    ties += (ties.empty() ? "" : " ") + pin + " " + std::to_string(value);

  std::ostringstream text;
  text << "# sta/stage.tcl for " << stage.net << ", " << stage.calculator << ", input "
       << edge_name(stage.input_rise) << "\n"
       << "set stage_liberty " << braced(absolute_path(stage.library), "the Liberty path") << "\n"
       << "set stage_verilog " << braced(design.verilog, "the Verilog path") << "\n"
       << "set stage_spef " << braced(design.spef, "the SPEF path") << "\n"
       << "set stage_module " << braced(design.module, "the module") << "\n"
       << "set stage_calculator " << braced(stage.calculator, "the calculator") << "\n"
       << "set stage_input_transition " << number(stage.input_transition) << "\n"
       << "set stage_input_edge " << edge_name(stage.input_rise) << "\n"
       << "set stage_output_load " << number(stage.output_load) << "\n"
       << "set stage_ties {" << ties << "}\n"
       << "source " << braced(sta_script(stage.script), "the script path") << "\n";
  return text.str();
}

OpenStaTiming read_opensta_output(const std::string &output, const std::vector<std::string> &receivers,
                                  const std::string &context) {
  auto fail = [&](const std::string &what) { throw std::runtime_error(context + ": " + what); };
  if (receivers.empty())
    fail("no receiver to read");

  OpenStaTiming timing;
  bool have_arc = false, have_driver = false, ended = false;
  std::map<std::string, OpenStaSink> sinks;
  std::istringstream in(output);
  std::string line;
  int line_number = 0;
  while (std::getline(in, line)) {
    ++line_number;
    std::string quoted = "line " + std::to_string(line_number) + " \"" + line + "\"";
    if (line.find("Warning") != std::string::npos || line.find("Error") != std::string::npos)
      fail("sta printed " + quoted);
    if (line.find(tag) == std::string::npos)
      continue;
    std::vector<std::string> words = words_of(line);
    if (words.size() < 2 || words[0] != tag)
      fail("cannot read " + quoted);
    if (ended)
      fail("tagged " + quoted + " follows the end line");
    const std::string &kind = words[1];

    if (kind == "arc") {
      if (words.size() != 6 || (words[5] != "0" && words[5] != "1"))
        fail("cannot read " + quoted);
      if (have_arc)
        fail("a second arc in " + quoted);
      have_arc = true;
      timing.arc_from = words[2];
      timing.arc_to = words[3];
      timing.condition = words[4];
      timing.default_arcs_enabled = words[5] == "1";
    } else if (kind == "driver" || kind == "sink") {
      OpenStaSink sink;
      if (words.size() != 6 || (words[3] != "rise" && words[3] != "fall") || !read_number(words[4], sink.delay) ||
          !read_number(words[5], sink.slew) || !(sink.slew > 0))
        fail("cannot read " + quoted);
      sink.pin = words[2];
      sink.rise = words[3] == "rise";
      if (kind == "driver") {
        if (have_driver)
          fail("a second driver in " + quoted);
        have_driver = true;
        timing.driver = sink;
      } else {
        bool known = false;
        for (const std::string &receiver : receivers)
          known = known || receiver == sink.pin;
        if (!known)
          fail(sink.pin + " in " + quoted + " is not a receiver");
        if (!sinks.emplace(sink.pin, sink).second)
          fail(sink.pin + " repeats in " + quoted);
      }
    } else if (kind == "end") {
      if (words.size() != 3 || words[2] != std::to_string(sinks.size()))
        fail("end " + quoted + " does not count the " + std::to_string(sinks.size()) + " sink lines");
      ended = true;
    } else {
      fail("cannot read " + quoted);
    }
  }

  if (!have_arc)
    fail("sta printed no arc line");
  if (!have_driver)
    fail("sta printed no driver line");
  if (!ended)
    fail("sta printed no end line");
  for (const std::string &receiver : receivers) {
    auto found = sinks.find(receiver);
    if (found == sinks.end())
      fail("sta printed no line for receiver " + receiver);
    timing.sinks.push_back(found->second);
  }
  return timing;
}

OpenStaTiming opensta_timing(const OpenStaStage &stage) {
  std::string context = context_of(stage);
  OpenStaDesign design;
  std::string prelude_text;
  try {
    design = opensta_design(stage);
    prelude_text = opensta_prelude(stage, design);
  } catch (const std::runtime_error &error) {
    throw std::runtime_error(context + ": " + error.what());
  }

  std::string stem = stage.net + "." + stage.calculator + "." + edge_name(stage.input_rise);
  std::string prelude = absolute_path(fs::path(stage.work_dir) / (stem + ".tcl"));
  std::string log = absolute_path(fs::path(stage.work_dir) / (stem + ".log"));
  write_text_file(prelude, prelude_text);

  int status = run_sta(prelude, log, context);
  std::string output = read_text_file(log);
  if (status != 0) {
    std::string last = output.substr(output.size() > 400 ? output.size() - 400 : 0);
    throw std::runtime_error(context + ": sta exited with status " + std::to_string(status) + ", ending: " + last);
  }
  return read_opensta_output(output, design.receivers, context);
}

std::vector<OpenStaSink> opensta_stage(const OpenStaStage &stage) { return opensta_timing(stage).sinks; }

WireDelayCheck check_wire_delay(const OpenStaStage &stage) {
  WireDelayCheck check;
  check.calculator = stage.calculator;
  check.net = stage.net;

  // PECAN's Elmore delay with each receiver's mean pin capacitance
  OpenStaDesign design = opensta_design(stage);
  std::vector<VerilogInstance> instances = read_verilog(design.verilog);
  RcNetwork wire = read_spef(design.spef).at(0);
  Stage stage_view = stage_of(instances, design.verilog, wire, design.spef);
  TimingLibrary library = read_timing_library(stage.library);
  for (const StageReceiver &receiver : stage_view.receivers) {
    const LibertyPin &pin = library.pin(receiver.cell, receiver.pin);
    add_pin_capacitance(wire, receiver.node, (pin.rise_capacitance + pin.fall_capacitance) / 2);
  }
  NetMoments moments = net_moments(wire);
  std::size_t far = 0;
  for (std::size_t k = 0; k < stage_view.receivers.size(); ++k) {
    double elmore = moments.elmore[wire.find(stage_view.receivers[k].node)];
    if (elmore > check.elmore) {
      check.elmore = elmore;
      far = k;
    }
  }
  check.sink = design.receivers.at(far);

  // The far sink's wire delay lies between about 0.7 of its Elmore delay (a
  // step at the pin) and the Elmore delay (a slow ramp), so half of it is a
  // floor that only a calculator ignoring the wire falls below.
  OpenStaStage edge = stage;
  for (bool rise : {true, false}) {
    edge.input_rise = rise;
    OpenStaTiming timing = opensta_timing(edge);
    double wire_delay = timing.sinks.at(far).delay - timing.driver.delay;
    (rise ? check.rise : check.fall) = wire_delay;
  }
  check.puts_delay = check.elmore > 0 && check.rise >= check.elmore / 2 && check.fall >= check.elmore / 2;
  return check;
}

bool calculator_puts_delay_on_wire(const OpenStaStage &stage) { return check_wire_delay(stage).puts_delay; }

}  // namespace pecan

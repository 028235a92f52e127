// pecan: characterise SG13G2 cells into NLDM Liberty, and the project checks
// that go with it.
#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdlib>
#include <ctime>
#include <filesystem>
#include <set>
#include <fstream>
#include <iomanip>
#include <cstdio>
#include <type_traits>
#include <utility>
#include <iostream>
#include <map>
#include <regex>
#include <sstream>
#include <string>
#include <thread>
#include <vector>

#include "characterise/build_lock.h"
#include "characterise/characterise.h"
#include "characterise/equivalence.h"
#include "characterise/report.h"
#include "liberty/header.h"
#include "liberty/writer.h"
#include "project/pending.h"
#include "bench/ceff_playback.h"
#include "bench/corner.h"
#include "bench/elmore.h"
#include "bench/nets.h"
#include "bench/pi_playback.h"
#include "bench/path_bench.h"
#include "bench/solver.h"
#include "bench/stage_bench.h"
#include "dcalc/stage.h"
#include "rc/spef.h"
#include "rc/moments.h"
#include "rc/magic.h"
#include "report/histogram.h"
#include "spice/kit.h"
#include "spice/template.h"

namespace {

const char *version = "pecan 0.1.0";

const char *usage =
    "usage: pecan char [--corner tt,ff,ss] --cells A,B,... [--jobs N] [--build DIR] [--lib-dir DIR]\n"
    "                  [--report-dir DIR] [--pdk-root DIR] [--templates DIR] [--since EPOCH]\n"
    "       pecan pending-check PENDING CONFIG\n"
    "       pecan delay-equivalence (--lib FILE | --lib-dir DIR) --report FILE --pending FILE [--corner tt,ff,ss]\n"
    "                  [--build DIR]\n"
    "                  [--jobs N] [--pdk-root DIR] [--templates DIR]\n"
    "       pecan histogram --csv CORNER=FILE [--csv CORNER=FILE ...] --report FILE\n"
    "       pecan solver-bench --report FILE [--nets DIR] [--work DIR] [--jobs N] [--pdk-root DIR]\n"
    "       pecan elmore-bench --lib FILE --report FILE [--nets DIR]\n"
    "       pecan elmore --nets DIR --net NAME --lib FILE\n"
    "       pecan stage --lib FILE --verilog FILE --spef FILE --input-transition TIME [--net NAME]\n"
    "       pecan pi-playback LIBRARY --report FILE [--nets DIR] [--work DIR] [--jobs N] [--pdk-root DIR]\n"
    "                  [--templates DIR]\n"
    "       pecan ceff-playback LIBRARY --report FILE --stage-report FILE [--nets DIR] [--work DIR] [--jobs N]\n"
    "                  [--pdk-root DIR] [--templates DIR]\n"
    "       pecan stage-bench LIBRARY --report FILE [--nets DIR] [--work DIR] [--jobs N] [--pdk-root DIR]\n"
    "                  [--templates DIR]\n"
    "       pecan path-bench LIBRARY --report FILE [--path DIR] [--work DIR] [--jobs N] [--pdk-root DIR]\n"
    "                  [--templates DIR]\n"
    "       pecan magic-spef --dir RUN --net NAME --corner tt|ff|ss --verilog FILE --out DIR [--summary FILE]\n"
    "                  [--tech FILE] [--pdk-root DIR]\n"
    "       pecan sdf-check LIBRARY [--sdf FILE] [--path DIR] [--work DIR] [--pdk-root DIR]\n"
    "  LIBRARY: [--corner tt|ff|ss] --lib FILE or --lib-dir DIR (the corner's library in DIR); under signoff\n"
    "           the corner is SIGNOFF_CORNER, and SIGNOFF_VDD and SIGNOFF_TEMP must be its supply and temperature\n"
    "       pecan --version\n";

// A comma-separated list of corners; an empty item is refused.
std::vector<std::string> corner_list(const std::string &text) {
  std::vector<std::string> items;
  std::string item;
  std::istringstream in(text);
  while (std::getline(in, item, ','))
    items.push_back(item);
  if (text.empty() || text.back() == ',')
    items.push_back("");
  for (const std::string &name : items)
    if (name.empty())
      throw std::runtime_error("--corner " + text + " has an empty item; give corners as tt,ff,ss");
  return items;
}

std::vector<std::string> split_list(const std::string &text) {
  std::vector<std::string> items;
  std::string item;
  std::istringstream in(text);
  while (std::getline(in, item, ','))
    if (!item.empty())
      items.push_back(item);
  return items;
}

std::map<std::string, std::string> parse_options(int argc, char **argv, int first,
                                                 const std::vector<std::string> &known) {
  std::map<std::string, std::string> options;
  for (int k = first; k < argc; ++k) {
    std::string word = argv[k];
    bool found = false;
    for (const std::string &name : known)
      found = found || word == "--" + name;
    if (!found || k + 1 >= argc)
      throw std::runtime_error("unknown option or missing value: " + word + "\n" + usage);
    options[word.substr(2)] = argv[++k];
  }
  return options;
}

int run_char(int argc, char **argv) {
  auto options = parse_options(argc, argv, 2,
                               {"corner", "cells", "jobs", "build", "lib-dir", "report-dir", "pdk-root",
                                "templates", "since"});
  auto start = std::chrono::steady_clock::now();
  pecan::CharOptions char_options;
  std::string corner_names = options.count("corner") ? options["corner"] : "tt";
  std::vector<std::string> corners = corner_list(corner_names);
  char_options.cells = split_list(options["cells"]);
  const char *pdk_root = std::getenv("PDK_ROOT");
  char_options.pdk_root = options.count("pdk-root") ? options["pdk-root"] : (pdk_root ? pdk_root : "/opt/pdk");
  char_options.build_dir = options.count("build") ? options["build"] : "build";
  char_options.template_dir = options.count("templates") ? options["templates"] : "templates";
  char_options.jobs = options.count("jobs") ? std::stoi(options["jobs"]) : pecan::usable_cores();
  char_options.generated_by = "make lib (pecan char --corner " + corner_names + " --cells " + options["cells"] + ")";

  // every corner and its header is read before anything is simulated
  if (corners.empty())
    throw std::runtime_error("--corner names no corner\n" + std::string(usage));
  pecan::KitHeader typical = pecan::read_corner_header(pecan::kit_corner(char_options.pdk_root, "tt"));
  std::vector<std::string> descriptions;
  for (std::size_t k = 0; k < corners.size(); ++k) {
    for (std::size_t j = 0; j < k; ++j)
      if (corners[j] == corners[k])
        throw std::runtime_error("--corner names " + corners[k] + " twice");
    pecan::KitCorner corner = pecan::kit_corner(char_options.pdk_root, corners[k]);
    pecan::KitHeader header = pecan::read_corner_header(corner);
    descriptions.push_back(pecan::corner_description(corner, pecan::corner_spec(corner, header),
                                                     pecan::header_differences(header, typical),
                                                     char_options.pdk_root));
  }

  pecan::BuildLock lock(char_options.build_dir, "pecan char --corner " + corner_names + " --cells " + options["cells"]);
  std::string lib_dir = options.count("lib-dir") ? options["lib-dir"] : char_options.build_dir + "/lib";
  std::filesystem::create_directories(lib_dir);
  std::vector<pecan::CornerCost> costs;
  std::vector<pecan::CornerFit> fits;
  for (std::size_t k = 0; k < corners.size(); ++k) {
    auto corner_start = std::chrono::steady_clock::now();
    char_options.corner = corners[k];
    std::cerr << "corner " << corners[k] << "\n";
    pecan::CharResult result = pecan::characterise(char_options);
    std::string lib_path = lib_dir + "/" + result.library.name + ".lib";
    pecan::write_liberty_file(result.library, lib_path);
    std::cerr << "wrote " << lib_path << "\n";
    double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - corner_start).count();
    costs.push_back({corners[k], descriptions[k], result.costs, result.merged, seconds});
    fits.push_back({corners[k], descriptions[k], std::move(result.library), std::move(result.playback)});
  }

  double wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
  std::string label = "Wall time of pecan char";
  if (options.count("since")) {
    wall = static_cast<double>(std::time(nullptr) - std::stol(options["since"]));
    label = "Wall time of make lib (configure, build and characterisation of every corner)";
  }
  std::string report_dir = options.count("report-dir") ? options["report-dir"] : char_options.build_dir + "/reports";
  pecan::write_text_file(report_dir + "/characterisation.md",
                         pecan::cost_report(costs, char_options.generated_by, wall, label, char_options.jobs));
  std::cerr << "wrote " << report_dir << "/characterisation.md\n";
  pecan::write_text_file(report_dir + "/linear_fit.md", pecan::linear_fit_report(fits, char_options.generated_by));
  std::cerr << "wrote " << report_dir << "/linear_fit.md\n";
  return 0;
}

int run_pending_check(int argc, char **argv) {
  if (argc != 4)
    throw std::runtime_error(usage);
  std::string config_text = pecan::read_text_file(argv[3]);
  auto rows = pecan::read_pending(pecan::read_text_file(argv[2]), argv[2]);
  auto specs = pecan::spec_rows(config_text, argv[3]);
  auto messages = pecan::forbidden_rows(rows, specs);
  for (const std::string &message : messages)
    std::cerr << argv[2] << ": " << message << ", which may never be pending\n";

  // every corner of the specification is built or listed
  std::smatch include;
  if (!std::regex_search(config_text, include, std::regex(R"re(include\s*=\s*"([^"]+)")re")))
    throw std::runtime_error(std::string(argv[3]) + ": no include of the specification's limits");
  std::string limits = include[1];
  auto corners = pecan::unlisted_corners(pecan::corner_entries(pecan::read_text_file(limits), limits),
                                         pecan::corner_entries(config_text, argv[3]), rows);
  for (const std::string &message : corners)
    std::cerr << argv[2] << ": " << message << "\n";
  std::cout << argv[2] << ": " << rows.size() << " rows, " << messages.size() << " forbidden, " << corners.size()
            << " corners neither built nor listed\n";
  return messages.empty() && corners.empty() ? 0 : 1;
}

// Every corner of --corner (a list), each with its own library: --lib for one
// corner, or the corner's file in --lib-dir.
int run_delay_equivalence(int argc, char **argv) {
  auto options = parse_options(argc, argv, 2,
                               {"lib", "lib-dir", "report", "pending", "corner", "build", "jobs", "pdk-root",
                                "templates"});
  for (const char *required : {"report", "pending"})
    if (!options.count(required))
      throw std::runtime_error(std::string("delay-equivalence needs --") + required + "\n" + usage);
  std::vector<std::string> corners = corner_list(options.count("corner") ? options["corner"] : "tt");
  if (options.count("lib") == options.count("lib-dir"))
    throw std::runtime_error("delay-equivalence needs one of --lib and --lib-dir\n" + std::string(usage));
  if (options.count("lib") && corners.size() != 1)
    throw std::runtime_error("delay-equivalence: --lib serves one corner; give --lib-dir for " +
                             options["corner"]);
  pecan::EquivalenceOptions run;
  const char *pdk_root = std::getenv("PDK_ROOT");
  run.pdk_root = options.count("pdk-root") ? options["pdk-root"] : (pdk_root ? pdk_root : "/opt/pdk");
  run.build_dir = options.count("build") ? options["build"] : "build";
  run.template_dir = options.count("templates") ? options["templates"] : "templates";
  run.jobs = options.count("jobs") ? std::stoi(options["jobs"]) : pecan::usable_cores();

  std::vector<pecan::ListedMiss> listed = pecan::listed_misses(
      pecan::read_pending(pecan::read_text_file(options["pending"]), options["pending"]), options["pending"]);
  std::vector<pecan::CornerEquivalence> sections;
  std::vector<std::string> failures;
  pecan::BuildLock lock(run.build_dir, "pecan delay-equivalence --corner " + (options.count("corner") ? options["corner"] : std::string("tt")));
  for (const std::string &name : corners) {
    pecan::BenchCornerRequest request;
    request.pdk_root = run.pdk_root;
    request.corner = name;
    request.library = options.count("lib") ? options["lib"] : "";
    request.library_dir = options.count("lib-dir") ? options["lib-dir"] : "";
    pecan::BenchCorner corner = pecan::bench_corner(request);
    const pecan::CornerSpec &spec = corner.spec;
    run.corner = name;
    run.library = corner.library;
    pecan::CornerEquivalence section;
    section.corner = name;
    section.section = spec.section;
    section.library = run.library;
    section.vdd = spec.vdd;
    section.temperature = spec.temperature;
    section.listed = pecan::corner_misses(listed, name);
    section.results = pecan::run_equivalence(run);
    for (const std::string &failure : pecan::equivalence_failures(section.results, section.listed))
      failures.push_back(name + ": " + failure);
    sections.push_back(section);
  }
  // a listed miss at a corner that this run does not check is stale
  for (const pecan::ListedMiss &miss : listed)
    if (std::find(corners.begin(), corners.end(), miss.corner) == corners.end())
      failures.push_back(miss.corner + ": " + miss.item + ": a pending row names a corner that the check does not run");
  std::string command = "make check (pecan delay-equivalence --corner " +
                        (options.count("corner") ? options["corner"] : std::string("tt")) + ")";
  std::string report = pecan::equivalence_report(sections, command);
  pecan::write_text_file(options["report"], report);
  std::cout << report;
  for (const std::string &failure : failures)
    std::cerr << "delay equivalence: " << failure << "\n";
  return failures.empty() ? 0 : 1;
}

// --csv CORNER=FILE, once per corner, in the order given
int run_histogram(int argc, char **argv) {
  std::vector<std::pair<std::string, std::string>> csvs;
  std::string report_path;
  for (int k = 2; k < argc; k += 2) {
    std::string word = argv[k];
    if (k + 1 >= argc || (word != "--csv" && word != "--report"))
      throw std::runtime_error("unknown option or missing value: " + word + "\n" + usage);
    std::string value = argv[k + 1];
    if (word == "--report") {
      report_path = value;
      continue;
    }
    std::size_t equals = value.find('=');
    if (equals == std::string::npos || equals == 0 || equals + 1 == value.size())
      throw std::runtime_error("histogram: --csv " + value + " is not CORNER=FILE");
    for (const auto &[corner, csv] : csvs)
      if (corner == value.substr(0, equals))
        throw std::runtime_error("histogram: --csv names corner " + corner + " twice");
    csvs.emplace_back(value.substr(0, equals), value.substr(equals + 1));
  }
  if (csvs.empty() || report_path.empty())
    throw std::runtime_error(std::string("histogram needs --csv CORNER=FILE and --report\n") + usage);
  const char *pdk_root = std::getenv("PDK_ROOT");
  std::vector<pecan::CornerComparison> corners;
  for (const auto &[corner, csv] : csvs) {
    pecan::KitCorner kit = pecan::kit_corner(pdk_root ? pdk_root : "/opt/pdk", corner);
    std::string kit_file = kit.kit_library.substr(kit.kit_library.find_last_of('/') + 1);
    corners.push_back({corner, kit_file, csv, pecan::read_comparison(csv)});
  }
  std::string report = pecan::comparison_report(corners, "make check (pecan histogram)");
  pecan::write_text_file(report_path, report);
  std::cout << report;
  return 0;
}

template <typename Bench, typename = void>
struct has_corner : std::false_type {};
template <typename Bench>
struct has_corner<Bench, std::void_t<decltype(std::declval<Bench &>().corner)>> : std::true_type {};

template <typename Bench, typename = void>
struct has_templates : std::false_type {};
template <typename Bench>
struct has_templates<Bench, std::void_t<decltype(std::declval<Bench &>().template_dir)>> : std::true_type {};

// the options of a device bench: its own, then the corner, library, kit,
// templates, work folder and workers
std::vector<std::string> bench_option_names(std::vector<std::string> own) {
  for (const char *name : {"corner", "lib", "lib-dir", "work", "jobs", "pdk-root", "templates"})
    own.push_back(name);
  return own;
}

// a bench's common options: the kit, templates, work folder and workers, and
// for a device bench its corner and library
template <typename Bench>
void bench_options(std::map<std::string, std::string> &options, Bench &bench) {
  const char *pdk_root = std::getenv("PDK_ROOT");
  bench.pdk_root = options.count("pdk-root") ? options["pdk-root"] : (pdk_root ? pdk_root : "/opt/pdk");
  bench.work_dir = options.count("work") ? options["work"] : "build/bench";
  bench.jobs = options.count("jobs") ? std::stoi(options["jobs"]) : pecan::usable_cores();
  if constexpr (has_templates<Bench>::value)
    bench.template_dir = options.count("templates") ? options["templates"] : "templates";
  if constexpr (has_corner<Bench>::value) {
    // under signoff the corner comes from SIGNOFF_CORNER, with its supply and
    // temperature, and the library from the corner's name in --lib-dir
    auto setting = [](const char *name) {
      const char *value = std::getenv(name);
      return std::string(value ? value : "");
    };
    pecan::BenchCornerRequest request;
    request.pdk_root = bench.pdk_root;
    request.corner = options.count("corner") ? options["corner"] : "";
    request.library = options.count("lib") ? options["lib"] : "";
    request.library_dir = options.count("lib-dir") ? options["lib-dir"] : "";
    request.signoff_corner = setting("SIGNOFF_CORNER");
    request.signoff_vdd = setting("SIGNOFF_VDD");
    request.signoff_temperature = setting("SIGNOFF_TEMP");
    pecan::BenchCorner corner = pecan::bench_corner(request);
    bench.corner = corner.kit.name;
    bench.library = corner.library;
  }
}

int run_solver_bench(int argc, char **argv) {
  auto options = parse_options(argc, argv, 2, {"nets", "report", "work", "jobs", "pdk-root"});
  if (!options.count("report"))
    throw std::runtime_error(std::string("solver-bench needs --report\n") + usage);
  pecan::BenchOptions bench;
  bench.nets_dir = options.count("nets") ? options["nets"] : "tests/cases/nets";
  bench_options(options, bench);

  std::vector<pecan::BenchRow> rows = pecan::run_solver_bench(bench);
  std::string command = "signoff run signoff/pecan.toml (bench solver, make solver-bench)";
  pecan::write_text_file(options["report"], pecan::solver_bench_report(rows, command));
  double worst = 0;
  for (const pecan::BenchRow &row : rows)
    for (double error : row.error_share)
      worst = std::max(worst, error);
  std::cout << rows.size() << " net and source pairs compared at 20, 50 and 80%\n";
  std::cout << "worst_error_pct = " << worst * 100 << "\n";
  std::cout << "median_speedup = " << pecan::median_speedup(rows) << "\n";
  return 0;
}

int run_elmore_bench(int argc, char **argv) {
  auto options = parse_options(argc, argv, 2, {"lib", "report", "nets"});
  for (const char *required : {"lib", "report"})
    if (!options.count(required))
      throw std::runtime_error(std::string("elmore-bench needs --") + required + "\n" + usage);
  std::string nets_dir = options.count("nets") ? options["nets"] : "tests/cases/nets";

  std::vector<pecan::NetModels> nets = pecan::run_elmore_bench(nets_dir, options["lib"]);
  std::string command = "signoff run signoff/pecan.toml (bench elmore, make elmore-bench)";
  pecan::write_text_file(options["report"], pecan::rc_models_report(nets, command));
  pecan::ElmoreRatio largest = pecan::largest_ratio(nets);
  std::size_t count = 0;
  for (const pecan::NetModels &net : nets)
    count += net.nodes.size();
  std::cout << count << " nodes of " << nets.size() << " nets; the largest ratio is at " << largest.net << " "
            << largest.node << "\n";
  std::cout << "largest_ratio = " << largest.ratio << "\n";
  return 0;
}

// Each sink's Elmore delay on drv_net, loaded with the receivers' written pin
// capacitance, one "sink ps" line per sink for tests/cases/nets/sta_read.
int run_elmore(int argc, char **argv) {
  auto options = parse_options(argc, argv, 2, {"nets", "net", "lib"});
  for (const char *required : {"nets", "net", "lib"})
    if (!options.count(required))
      throw std::runtime_error(std::string("elmore needs --") + required + "\n" + usage);
  pecan::TestNet net = pecan::read_test_net(options["nets"], options["net"]);
  pecan::RcNetwork network = pecan::loaded_network(net, options["lib"]);

  // The twin is written in plain ohms, so comparing totals catches a wrong
  // *R_UNIT, which our reader and OpenSTA would both follow.
  double ohms = 0;
  for (const pecan::Resistor &resistor : network.resistors)
    ohms += resistor.ohms;
  double twin_ohms = pecan::twin_totals(net.twin).ohms;
  if (!(std::fabs(ohms - twin_ohms) <= 1e-3 * twin_ohms)) {
    std::ostringstream message;
    message << net.name << ": drv_net has " << ohms << " Ohm in " << net.spef << " and " << twin_ohms
            << " Ohm in its SPICE twin " << net.twin;
    throw std::runtime_error(message.str());
  }

  pecan::NetMoments moments = pecan::net_moments(network);
  std::cout << std::fixed << std::setprecision(6);
  for (std::size_t sink : network.sinks)
    std::cout << network.nodes[sink] << " " << moments.elmore[sink] * 1e12 << "\n";
  return 0;
}

// Both input edges of one stage at one input transition (50ps, 0.05ns).
int run_stage(int argc, char **argv) {
  auto options = parse_options(argc, argv, 2, {"lib", "verilog", "spef", "input-transition", "net"});
  for (const char *required : {"lib", "verilog", "spef", "input-transition"})
    if (!options.count(required))
      throw std::runtime_error(std::string("stage needs --") + required + "\n" + usage);
  double transition = pecan::parse_time(options["input-transition"]);
  if (!(transition > 0))
    throw std::runtime_error("--input-transition " + options["input-transition"] + " is not a positive time");

  std::vector<pecan::RcNetwork> nets = pecan::read_spef(options["spef"]);
  if (!options.count("net") && nets.size() != 1)
    throw std::runtime_error(options["spef"] + " holds " + std::to_string(nets.size()) + " nets; name one with --net");
  pecan::RcNetwork wire = options.count("net") ? pecan::read_spef_net(options["spef"], options["net"]) : nets[0];
  pecan::TimingLibrary library = pecan::read_timing_library(options["lib"]);
  std::vector<pecan::VerilogInstance> verilog = pecan::read_verilog(options["verilog"]);
  pecan::Stage stage = pecan::stage_of(verilog, options["verilog"], wire, options["spef"]);

  std::vector<pecan::StageTiming> edges;
  for (bool rise : {true, false})
    edges.push_back(pecan::time_stage(library, stage, transition, rise));
  std::cout << pecan::stage_text(edges);
  return 0;
}

int run_pi_playback(int argc, char **argv) {
  auto options = parse_options(argc, argv, 2, bench_option_names({"report", "nets"}));
  if (!options.count("report"))
    throw std::runtime_error(std::string("pi-playback needs --report\n") + usage);
  pecan::PiPlaybackOptions bench;
  bench.nets_dir = options.count("nets") ? options["nets"] : "tests/cases/nets";
  bench_options(options, bench);

  pecan::PiPlaybackRun run = pecan::run_pi_playback(bench);
  std::string command = "signoff run signoff/pecan.toml (bench pi_playback at corner " + bench.corner + ", make pi-playback)";
  pecan::write_text_file(options["report"], pecan::pi_playback_report(run, command));
  auto percent = [](double pi, double tree) { return std::fabs(pecan::playback_difference(pi, tree)) * 100; };
  const pecan::PiPlaybackRow &delay = pecan::largest_difference(run.rows, false);
  const pecan::PiPlaybackRow &slew = pecan::largest_difference(run.rows, true);
  std::cout << run.rows.size() << " net and edge pairs, the driver into the pi model and into the tree; "
            << "the plan sets no bound\n";
  std::cout << "largest_delay_difference_pct = " << percent(delay.into_pi.delay, delay.into_tree.delay) << "\n";
  std::cout << "largest_slew_difference_pct = " << percent(slew.into_pi.slew, slew.into_tree.slew) << "\n";
  return 0;
}

int run_ceff_playback(int argc, char **argv) {
  auto options = parse_options(argc, argv, 2, bench_option_names({"report", "stage-report", "nets"}));
  for (const char *required : {"report", "stage-report"})
    if (!options.count(required))
      throw std::runtime_error(std::string("ceff-playback needs --") + required + "\n" + usage);
  pecan::PiPlaybackOptions bench;
  bench.nets_dir = options.count("nets") ? options["nets"] : "tests/cases/nets";
  bench_options(options, bench);

  pecan::CeffPlaybackRun run = pecan::run_ceff_playback(bench);
  std::string command = "signoff run signoff/pecan.toml (bench ceff_playback at corner " + bench.corner + ", make ceff-playback)";
  pecan::write_text_file(options["report"], pecan::ceff_playback_report(run, command));
  pecan::write_text_file(options["stage-report"], pecan::stage_delay_report(run, command));
  std::cout << run.rows.size() << " net and edge pairs, the driver into Ceff and into the tree; "
            << "the plan sets no bound\n";
  std::cout << "largest_delay_difference_pct = " << pecan::largest_ceff_difference(run.rows, false) * 100 << "\n";
  std::cout << "largest_slew_difference_pct = " << pecan::largest_ceff_difference(run.rows, true) * 100 << "\n";
  return 0;
}

int run_stage_bench(int argc, char **argv) {
  auto options = parse_options(argc, argv, 2, bench_option_names({"report", "nets"}));
  if (!options.count("report"))
    throw std::runtime_error(std::string("stage-bench needs --report\n") + usage);
  pecan::StageBenchOptions bench;
  bench.nets_dir = options.count("nets") ? options["nets"] : "tests/cases/nets";
  bench_options(options, bench);

  std::vector<pecan::StageBenchRow> rows = pecan::run_stage_bench(bench);
  std::string command = "signoff run signoff/pecan.toml (bench stage at corner " + bench.corner + ", make stage-bench)";
  pecan::write_text_file(options["report"], pecan::stage_bench_report(rows, command));
  const pecan::StageBenchRow &worst = pecan::worst_stage(rows);
  std::cout << rows.size() << " sinks compared; the worst is " << worst.net << " " << worst.sink << "\n";
  std::cout << "stage_error = " << worst.error << "\n";
  std::cout << "stage_error_dmp = " << pecan::worst_stage(rows, pecan::StageTimer::dmp).dmp_error << "\n";
  std::cout << "stage_error_arnoldi = " << pecan::worst_stage(rows, pecan::StageTimer::arnoldi).arnoldi_error
            << "\n";
  return 0;
}

pecan::PathBenchOptions path_options(std::map<std::string, std::string> &options) {
  pecan::PathBenchOptions bench;
  bench.path_dir = options.count("path") ? options["path"] : "tests/cases/path";
  bench_options(options, bench);
  return bench;
}

int run_path_bench(int argc, char **argv) {
  auto options = parse_options(argc, argv, 2, bench_option_names({"report", "path"}));
  if (!options.count("report"))
    throw std::runtime_error(std::string("path-bench needs --report\n") + usage);
  pecan::PathBenchOptions bench = path_options(options);
  std::vector<pecan::PathRun> runs = pecan::run_path_bench(bench);
  std::string command = "signoff run signoff/pecan.toml (bench path at corner " + bench.corner + ", make path-bench)";
  pecan::write_text_file(options["report"], pecan::path_report(runs, command));
  std::cout << runs.size() << " path runs at transistor level\n";
  std::cout << "path_error = " << pecan::worst_path_error(runs, &pecan::PathSinkRow::pecan) << "\n";
  std::cout << "path_error_opensta = " << pecan::worst_path_error(runs, &pecan::PathSinkRow::opensta) << "\n";
  return 0;
}

int run_sdf_check(int argc, char **argv) {
  auto options = parse_options(argc, argv, 2, {"lib", "lib-dir", "corner", "sdf", "path", "work", "pdk-root"});
  pecan::SdfCheck check = pecan::check_sdf(path_options(options), options.count("sdf") ? options["sdf"] : "");
  std::printf("%s read by OpenSTA without a warning: path delay %.4f ps (rise) and %.4f ps (fall), PECAN %.4f ps "
              "and %.4f ps\n",
              check.sdf.c_str(), check.sta_rise * 1e12, check.sta_fall * 1e12, check.pecan_rise * 1e12,
              check.pecan_fall * 1e12);
  return 0;
}

// One net extracted by magic/extract_net.tcl into RUN, written as DIR/NAME.spef
// and DIR/NAME.sp with the Verilog's receivers as the twin's ports, and a
// summary of Magic's figures.
int run_magic_spef(int argc, char **argv) {
  auto options = parse_options(argc, argv, 2, {"dir", "net", "corner", "verilog", "out", "summary", "tech", "pdk-root"});
  for (const char *required : {"dir", "net", "corner", "verilog", "out"})
    if (!options.count(required))
      throw std::runtime_error(std::string("magic-spef needs --") + required + "\n" + usage);
  const char *pdk_root = std::getenv("PDK_ROOT");
  std::string root = options.count("pdk-root") ? options["pdk-root"] : (pdk_root ? pdk_root : "/opt/pdk");
  pecan::KitCorner corner = pecan::kit_corner(root, options["corner"]);
  std::string tech = options.count("tech") ? options["tech"] : root + "/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.tech";
  pecan::MagicRules rules = pecan::read_magic_rules(tech, corner.magic_style);
  const std::string &name = options["net"];
  std::filesystem::path verilog(options["verilog"]);
  if (verilog.filename() != name + ".v")
    throw std::runtime_error("magic-spef: --verilog must name " + name + ".v, not " + options["verilog"]);
  pecan::TestNet test = pecan::read_test_net(verilog.parent_path().string(), name);
  pecan::MagicNet net = pecan::read_magic_net(options["dir"], name, rules, "drv_net");

  // the Verilog's driver and receivers are the extracted net's cell pins
  std::string driver = test.driver.instance + ":" + test.driver.pin;
  if (net.driver != driver)
    throw std::runtime_error("magic-spef: " + name + "'s driver pin is " + net.driver + " in Magic's extraction and " +
                             driver + " in " + options["verilog"]);
  std::vector<std::string> order;
  std::set<std::string> expected;
  for (const pecan::NetInstance &receiver : test.receivers) {
    order.push_back(receiver.instance);
    expected.insert(receiver.instance + ":" + receiver.pin);
  }
  std::set<std::string> found;
  for (std::size_t sink : net.network.sinks)
    found.insert(net.network.nodes[sink]);
  if (found != expected) {
    std::string text;
    for (const std::string &pin : found)
      text += " " + pin;
    throw std::runtime_error("magic-spef: " + name + " reaches the cell pins" + text + " in Magic's extraction, not "
                             "the receivers of " + options["verilog"]);
  }
  std::string generator = "tests/cases/magic_nets/make_magic_nets, magic/extract_net.tcl at Magic style " +
                          corner.magic_style + " (corner " + corner.name + ") and pecan magic-spef";
  std::string spef = pecan::magic_spef(net, name, generator);
  std::string spef_path = options["out"] + "/" + name + ".spef";
  pecan::check_against_magic(net, pecan::parse_spef(spef, spef_path).at(0), spef_path);
  pecan::write_text_file(spef_path, spef);
  pecan::write_text_file(options["out"] + "/" + name + ".sp", pecan::magic_twin(net, name, order, generator));

  std::ostringstream summary;
  summary << std::setprecision(9);
  summary << "net = " << name << "\ncorner = " << corner.name << "\nstyle = " << corner.magic_style << "\n";
  summary << "magic_farads = " << net.magic_farads << "\n";
  summary << "rule_farads = " << net.rule_farads << "\n";
  summary << "grounded_coupling_farads = " << net.grounded_coupling_farads << "\n";
  summary << "grounded_couplings = " << net.grounded_couplings << "\n";
  summary << "vias = " << net.vias << "\npin_resistors = " << net.pin_resistors << "\n";
  double total_ohms = 0;
  for (const pecan::Resistor &resistor : net.network.resistors)
    total_ohms += resistor.ohms;
  summary << "total_ohms = " << total_ohms << "\n";
  double largest = 0;
  for (const auto &[pin, ohms] : net.path_ohms) {
    summary << "path_ohms " << pin << " = " << ohms << "\n";
    largest = std::max(largest, ohms);
  }
  summary << "largest_path_ohms = " << largest << "\n";
  for (const auto &[type, use] : net.layers)
    summary << "layer " << type << " = " << use.length_um << " um " << use.ohms << " ohm " << use.farads << " F\n";
  if (options.count("summary"))
    pecan::write_text_file(options["summary"], summary.str());
  std::cout << summary.str();
  return 0;
}

}  // namespace

int main(int argc, char **argv) {
  try {
    std::string command = argc > 1 ? argv[1] : "";
    if (command == "char")
      return run_char(argc, argv);
    if (command == "pending-check")
      return run_pending_check(argc, argv);
    if (command == "delay-equivalence")
      return run_delay_equivalence(argc, argv);
    if (command == "solver-bench")
      return run_solver_bench(argc, argv);
    if (command == "stage")
      return run_stage(argc, argv);
    if (command == "elmore-bench")
      return run_elmore_bench(argc, argv);
    if (command == "ceff-playback")
      return run_ceff_playback(argc, argv);
    if (command == "stage-bench")
      return run_stage_bench(argc, argv);
    if (command == "path-bench")
      return run_path_bench(argc, argv);
    if (command == "sdf-check")
      return run_sdf_check(argc, argv);
    if (command == "pi-playback")
      return run_pi_playback(argc, argv);
    if (command == "histogram")
      return run_histogram(argc, argv);
    if (command == "elmore")
      return run_elmore(argc, argv);
    if (command == "magic-spef")
      return run_magic_spef(argc, argv);
    if (command == "--version" || command == "version") {
      std::cout << version << "\n";
      return 0;
    }
    std::cerr << usage;
    return 2;
  } catch (const std::exception &error) {
    std::cerr << "pecan: " << error.what() << "\n";
    return 1;
  }
}

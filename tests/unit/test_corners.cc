// The kit's three corners: names, headers read from each corner's own file,
// the deck text of one point at each corner, and the corner a bench runs at.
#include <cmath>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>

#include <gtest/gtest.h>

#include "bench/corner.h"
#include "characterise/decks.h"
#include "characterise/report.h"
#include "liberty/header.h"
#include "spice/kit.h"
#include "spice/template.h"
#include "support.h"

namespace {

namespace fs = std::filesystem;
using pecan::test_support::expect_error;
using pecan::test_support::run_command;
using pecan::test_support::TempDir;

const char *pdk = "/opt/pdk";
const char *kit_lib_dir = "/opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/";

// A PDK root of its own whose three kit libraries are the kit's, with the
// lines of one file that hold `drop` left out.
struct FakeKit {
  TempDir temp;
  std::string lib_dir;
  FakeKit(const std::string &file, const std::string &drop) {
    lib_dir = (temp.path / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib").string();
    fs::create_directories(lib_dir);
    for (const char *name : {"sg13g2_stdcell_typ_1p20V_25C.lib", "sg13g2_stdcell_fast_1p32V_m40C.lib",
                             "sg13g2_stdcell_slow_1p08V_125C.lib"}) {
      std::ifstream in(std::string(kit_lib_dir) + name);
      std::ofstream out(lib_dir + "/" + name);
      std::string line;
      while (std::getline(in, line))
        if (name != file || drop.empty() || line.find(drop) == std::string::npos)
          out << line << "\n";
    }
  }
  std::string root() const { return temp.path.string(); }
};

TEST(Corners, EachCornerHasItsModelsAndKitLibrary) {
  struct Expected {
    const char *name, *section, *library, *written;
    double vdd, temperature;
  };
  for (const Expected &expected :
       {Expected{"tt", "mos_tt", "sg13g2_stdcell_typ_1p20V_25C.lib", "pecan_sg13g2_typ_1p20V_25C.lib", 1.2, 25},
        Expected{"ff", "mos_ff", "sg13g2_stdcell_fast_1p32V_m40C.lib", "pecan_sg13g2_fast_1p32V_m40C.lib", 1.32, -40},
        Expected{"ss", "mos_ss", "sg13g2_stdcell_slow_1p08V_125C.lib", "pecan_sg13g2_slow_1p08V_125C.lib", 1.08,
                 125}}) {
    pecan::KitCorner corner = pecan::kit_corner(pdk, expected.name);
    EXPECT_EQ(corner.section, expected.section);
    EXPECT_EQ(corner.kit_library, std::string(kit_lib_dir) + expected.library);
    EXPECT_EQ(pecan::pecan_library_file(corner), expected.written);
    pecan::KitHeader header = pecan::read_corner_header(corner);
    pecan::CornerSpec spec = pecan::corner_spec(corner, header);
    // supply and temperature come from the corner's own header
    EXPECT_DOUBLE_EQ(spec.vdd, expected.vdd) << expected.name;
    EXPECT_DOUBLE_EQ(spec.temperature, expected.temperature) << expected.name;
    EXPECT_EQ(header.path, corner.kit_library);
  }
}

TEST(Corners, UnknownCornerIsRefusedByName) {
  expect_error([] { pecan::kit_corner(pdk, "nocorner"); }, {"unknown corner 'nocorner'", "tt, ff and ss"});
  expect_error([] { pecan::kit_corner(pdk, "TT"); }, {"unknown corner 'TT'"});
  expect_error([] { pecan::kit_corner(pdk, ""); }, {"unknown corner ''"});
}

TEST(Corners, HeaderMissingAnAttributeNamesCornerAttributeAndFile) {
  FakeKit kit("sg13g2_stdcell_fast_1p32V_m40C.lib", "slew_derate_from_library");
  pecan::KitCorner corner = pecan::kit_corner(kit.root(), "ff");
  expect_error([&] { pecan::read_corner_header(corner); },
               {"corner ff", "slew_derate_from_library", kit.lib_dir + "/sg13g2_stdcell_fast_1p32V_m40C.lib"});
  // the other corners of the same root still read
  EXPECT_NO_THROW(pecan::read_corner_header(pecan::kit_corner(kit.root(), "ss")));
}

TEST(Corners, HeaderMissingANominalVoltageAtTheSlowCorner) {
  FakeKit kit("sg13g2_stdcell_slow_1p08V_125C.lib", "nom_voltage");
  expect_error([&] { pecan::read_corner_header(pecan::kit_corner(kit.root(), "ss")); },
               {"corner ss", "nom_voltage", "sg13g2_stdcell_slow_1p08V_125C.lib"});
}

// pecan char refuses both before it simulates anything
TEST(Corners, CharRefusesAnUnknownCornerAndAHeaderWithoutAnAttribute) {
  const char *binary = std::getenv("PECAN");
  ASSERT_NE(binary, nullptr) << "PECAN is not set; ctest sets it to the built binary";
  TempDir temp;
  std::string build = (temp.path / "build").string();
  std::string output;
  EXPECT_EQ(run_command(std::string(binary) + " char --corner tt,nocorner --cells sg13g2_inv_1 --jobs 1 --build " +
                            build,
                        output),
            1);
  EXPECT_NE(output.find("unknown corner 'nocorner'"), std::string::npos) << output;
  EXPECT_FALSE(fs::exists(build + "/runs")) << "simulated before refusing";

  FakeKit kit("sg13g2_stdcell_fast_1p32V_m40C.lib", "slew_lower_threshold_pct_rise");
  output.clear();
  EXPECT_EQ(run_command(std::string(binary) + " char --corner tt,ff --cells sg13g2_inv_1 --jobs 1 --build " + build +
                            " --pdk-root " + kit.root(),
                        output),
            1);
  for (const std::string &fragment :
       {std::string("corner ff"), std::string("slew_lower_threshold_pct_rise"),
        kit.lib_dir + "/sg13g2_stdcell_fast_1p32V_m40C.lib"})
    EXPECT_NE(output.find(fragment), std::string::npos) << output;
  EXPECT_FALSE(fs::exists(build + "/runs")) << "simulated before refusing";

  output.clear();
  EXPECT_EQ(run_command(std::string(binary) + " char --corner ff,ff --cells sg13g2_inv_1 --jobs 1 --build " + build,
                        output),
            1);
  EXPECT_NE(output.find("names ff twice"), std::string::npos) << output;

  for (const char *list : {"tt,", "tt,,ff", ",ff", "''"}) {
    output.clear();
    EXPECT_EQ(run_command(std::string(binary) + " char --corner " + list + " --cells sg13g2_inv_1 --jobs 1 --build " +
                              build,
                          output),
              1)
        << list;
    EXPECT_NE(output.find("has an empty item"), std::string::npos) << list << ": " << output;
  }
  EXPECT_FALSE(fs::exists(build + "/runs")) << "simulated before refusing";
}

TEST(Corners, HeaderDifferencesNameEachValue) {
  pecan::KitHeader typical = pecan::read_corner_header(pecan::kit_corner(pdk, "tt"));
  for (const char *name : {"ff", "ss"})
    EXPECT_TRUE(pecan::header_differences(pecan::read_corner_header(pecan::kit_corner(pdk, name)), typical).empty())
        << name;
  pecan::KitHeader other = typical;
  other.slew_upper_fall = 0.9;
  other.index_2.back() = 0.31e-12;
  other.nom_voltage = 1.32;   // names the corner, so not a difference
  std::vector<std::string> names = pecan::header_differences(other, typical);
  ASSERT_EQ(names.size(), 2u);
  EXPECT_EQ(names[0], "slew_upper_threshold_pct_fall");
  EXPECT_EQ(names[1], "TIMING_DELAY_7x7ds1 index_2");
  // the order of the two headers does not matter
  EXPECT_EQ(pecan::header_differences(typical, other), names);

  pecan::KitCorner ff = pecan::kit_corner(pdk, "ff");
  std::string text = pecan::corner_description(ff, {"ff", "mos_ff", 1.32, -40}, names, pdk);
  EXPECT_NE(text.find("$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_fast_1p32V_m40C.lib"),
            std::string::npos)
      << text;
  EXPECT_NE(text.find("slew_upper_threshold_pct_fall and TIMING_DELAY_7x7ds1 index_2"), std::string::npos) << text;
  EXPECT_NE(text.find("follows its own file"), std::string::npos) << text;
  EXPECT_NE(pecan::corner_description(ff, {"ff", "mos_ff", 1.32, -40}, {}, pdk).find("the same as the typical"),
            std::string::npos);
}

// The deck of one point at each corner: model section, temperature, supply
// and the header's thresholds, all of that corner.
TEST(Corners, DeckOfOnePointAtEachCorner) {
  std::string template_text = pecan::read_text_file(std::string(PECAN_SOURCE_DIR) + "/templates/arc_sweep.cir");
  struct Expected {
    const char *name, *section, *temperature, *supply, *middle, *lower, *upper;
  };
  for (const Expected &expected : {Expected{"tt", "mos_tt", "25", "1.2", "0.6", "0.24", "0.96"},
                                   Expected{"ff", "mos_ff", "-40", "1.32", "0.66", "0.264", "1.056"},
                                   Expected{"ss", "mos_ss", "125", "1.08", "0.54", "0.216", "0.864"}}) {
    pecan::KitCorner corner = pecan::kit_corner(pdk, expected.name);
    pecan::CellSetup setup;
    setup.cell = "sg13g2_inv_1";
    setup.netlist = "/opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice";
    setup.ports = {"Y", "A", "VDD", "VSS"};
    setup.roles.inputs = {"A"};
    setup.roles.outputs = {"Y"};
    setup.output = "Y";
    setup.arcs = {{"A", {}, "negative_unate"}};
    setup.header = pecan::read_corner_header(corner);
    setup.corner = pecan::corner_spec(corner, setup.header);
    setup.grid.base_slews = setup.grid.slews = {setup.header.index_1[2]};
    setup.grid.base_loads = setup.grid.loads = {setup.header.index_2[2]};
    std::string deck = pecan::sweep_deck(template_text, setup, pecan::grid_lines(setup), "* corner test");
    auto holds = [&](const std::string &line) {
      EXPECT_NE(deck.find("\n" + line + "\n"), std::string::npos) << expected.name << ": no line '" << line << "'";
    };
    // a line of the point loop, at any indent
    auto loop_holds = [&](const std::string &line) {
      EXPECT_NE(deck.find(" " + line + "\n"), std::string::npos) << expected.name << ": no line '" << line << "'";
    };
    holds(std::string(".lib cornerMOSlv.lib ") + expected.section);
    holds(std::string(".temp ") + expected.temperature);
    holds(std::string("vdd VDD 0 ") + expected.supply);
    // the 50% threshold of both edges and the slew thresholds, 20% and 80%
    // of this corner's supply, rising first crossing low, falling high
    loop_holds(std::string("set vin = ") + expected.middle);
    loop_holds(std::string("set vout = ") + expected.middle);
    loop_holds(std::string("set first_v = ") + expected.lower);
    loop_holds(std::string("set second_v = ") + expected.upper);
    loop_holds(std::string("set first_v = ") + expected.upper);
    loop_holds(std::string("set second_v = ") + expected.lower);
    for (const char *other : {"mos_tt", "mos_ff", "mos_ss"})
      if (std::string(other) != expected.section) {
        EXPECT_EQ(deck.find(other), std::string::npos) << expected.name << " deck names " << other;
      }
  }
}

TEST(Corners, SupplyAndTemperatureFromSignoffMustBeTheCorners) {
  pecan::CornerSpec ff{"ff", "mos_ff", 1.32, -40};
  EXPECT_NO_THROW(pecan::check_corner_conditions(ff, "1.32", "-40", "bench"));
  EXPECT_NO_THROW(pecan::check_corner_conditions(ff, "", "", "bench"));
  expect_error([&] { pecan::check_corner_conditions(ff, "1.2", "-40", "bench"); },
               {"bench", "supply 1.2", "corner ff's 1.32 V"});
  expect_error([&] { pecan::check_corner_conditions(ff, "1.32", "25", "bench"); },
               {"temperature 25", "corner ff's -40 C"});
  // just past the rounding allowed
  expect_error([&] { pecan::check_corner_conditions(ff, "1.3200001", "", "bench"); }, {"supply 1.3200001"});
  EXPECT_NO_THROW(pecan::check_corner_conditions(ff, "1.3200000001", "", "bench"));
  expect_error([&] { pecan::check_corner_conditions(ff, "1.32V", "", "bench"); }, {"'1.32V' is not a number"});
  expect_error([&] { pecan::check_corner_conditions(ff, "", "hot", "bench"); }, {"'hot' is not a number"});
  for (const char *garbled : {" 1.32", "0x1.51eb851eb851fp+0", "nan", "inf", "1.32 "})
    expect_error([&] { pecan::check_corner_conditions(ff, garbled, "", "bench"); }, {"is not a number"});
  EXPECT_NO_THROW(pecan::check_corner_conditions(ff, "1.320", "-4e1", "bench"));
}

TEST(Corners, BenchCornerFromSignoffAndItsLibrary) {
  std::string lib_dir = std::string(PECAN_SOURCE_DIR) + "/lib";
  pecan::BenchCornerRequest request;
  request.pdk_root = pdk;
  request.library_dir = lib_dir;
  // outside signoff, the typical corner
  pecan::BenchCorner typical = pecan::bench_corner(request);
  EXPECT_EQ(typical.kit.name, "tt");
  EXPECT_EQ(typical.library, lib_dir + "/pecan_sg13g2_typ_1p20V_25C.lib");

  request.signoff_corner = "ss";
  request.signoff_vdd = "1.08";
  request.signoff_temperature = "125";
  pecan::BenchCorner slow = pecan::bench_corner(request);
  EXPECT_EQ(slow.spec.section, "mos_ss");
  EXPECT_EQ(slow.library, lib_dir + "/pecan_sg13g2_slow_1p08V_125C.lib");

  pecan::BenchCornerRequest wrong = request;
  wrong.signoff_corner = "nocorner";
  expect_error([&] { pecan::bench_corner(wrong); }, {"unknown corner 'nocorner'"});
  wrong = request;
  wrong.corner = "ff";
  expect_error([&] { pecan::bench_corner(wrong); }, {"--corner ff differs from SIGNOFF_CORNER ss"});
  wrong = request;
  wrong.signoff_vdd = "1.2";
  expect_error([&] { pecan::bench_corner(wrong); }, {"supply 1.2", "corner ss's 1.08 V"});
  // a library of another corner
  wrong = request;
  wrong.library = lib_dir + "/pecan_sg13g2_typ_1p20V_25C.lib";
  expect_error([&] { pecan::bench_corner(wrong); }, {"pecan_sg13g2_typ_1p20V_25C.lib", "nom_voltage 1.2",
                                                     "corner ss's 1.08"});
  wrong = request;
  wrong.library_dir.clear();
  expect_error([&] { pecan::bench_corner(wrong); }, {"corner ss: no library"});
}

TEST(Corners, LibraryCornerReadFromItsHeader) {
  TempDir temp;
  auto write = [&](const std::string &body) {
    std::string path = (temp.path / "x.lib").string();
    std::ofstream(path) << "library (x) {\n" << body << "}\n";
    return path;
  };
  pecan::CornerSpec ss{"ss", "mos_ss", 1.08, 125};
  EXPECT_NO_THROW(pecan::check_library_corner(write("  nom_voltage : 1.08;\n  nom_temperature : 125;\n"), ss));
  expect_error([&] { pecan::check_library_corner(write("  nom_voltage : 1.08;\n  nom_temperature : 25;\n"), ss); },
               {"nom_temperature 25 is not corner ss's 125"});
  expect_error([&] { pecan::check_library_corner(write("  nom_temperature : 125;\n"), ss); },
               {"no plain nom_voltage"});
  expect_error([&] { pecan::check_library_corner(write("  nom_voltage : 1.08x;\n  nom_temperature : 125;\n"), ss); },
               {"no plain nom_voltage"});
  expect_error([&] { pecan::check_library_corner(write("  nom_voltage : 1.08;\n  nom_temperature : nan;\n"), ss); },
               {"no plain nom_temperature"});
  expect_error([&] { pecan::check_library_corner((temp.path / "none.lib").string(), ss); }, {"none.lib"});
}

}  // namespace

namespace {

// scripts/join_reports: one report per bench with a section per corner
TEST(Corners, BenchReportsJoinedPerCorner) {
  TempDir temp;
  std::string spec = (temp.path / "spec").string(), out = (temp.path / "out").string();
  auto write = [&](const std::string &relative, const std::string &text) {
    fs::path path = fs::path(spec) / relative;
    fs::create_directories(path.parent_path());
    std::ofstream(path) << text;
  };
  auto write_all = [&](const std::vector<std::string> &corners) {
    for (const std::string &corner : corners) {
      write("pi_playback/" + corner + "/pi_playback.md",
            "# Pi playback\n\nat " + corner + "\n\n## Rows\n\n```text\n# a comment\n```\n#3 is no heading\n");
      write("ceff_playback/" + corner + "/ceff_playback.md", "# Ceff playback\n\nat " + corner + "\n");
      write("ceff_playback/" + corner + "/stage_delay.md", "# Stage delay\n\nat " + corner + "\n");
      write("stage/" + corner + "/stage_bench.md", "# Stage bench\n\nat " + corner + "\n");
      write("path/" + corner + "/path.md", "# Path\n\nat " + corner + "\n");
    }
    write("solver/tt/solver_bench.md", "# Solver bench\n");
    write("elmore/tt/rc_models.md", "# RC models\n");
  };
  std::string script = std::string(PECAN_SOURCE_DIR) + "/scripts/join_reports";
  auto join = [&](const std::string &corners) {
    std::string output;
    int status = run_command(script + " " + spec + " " + out + " '" + corners + "'", output);
    return std::make_pair(status, output);
  };

  write_all({"tt", "ff", "ss"});
  auto [status, output] = join("tt ff ss");
  ASSERT_EQ(status, 0) << output;
  std::string joined = pecan::read_text_file(out + "/pi_playback.md");
  EXPECT_EQ(joined.find("# Pi playback\n"), 0u) << joined;
  std::size_t tt = joined.find("\n## Corner tt\n"), ff = joined.find("\n## Corner ff\n"),
              ss = joined.find("\n## Corner ss\n");
  ASSERT_NE(ss, std::string::npos) << joined;
  EXPECT_LT(tt, ff);
  EXPECT_LT(ff, ss);
  // each corner's own text under its heading, its headings one level down
  EXPECT_NE(joined.find("at ff\n\n### Rows\n\n```text\n# a comment\n```\n#3 is no heading\n", ff),
            std::string::npos)
      << joined;
  EXPECT_EQ(pecan::read_text_file(out + "/solver_bench.md"), "# Solver bench\n");

  // a corner's report missing, a report without a title, or one titled
  // otherwise fails
  fs::remove(fs::path(spec) / "stage/ss/stage_bench.md");
  std::tie(status, output) = join("tt ff ss");
  EXPECT_EQ(status, 1);
  EXPECT_NE(output.find("no " + spec + "/stage/ss/stage_bench.md"), std::string::npos) << output;
  write_all({"tt", "ff", "ss"});
  write("path/ff/path.md", "Path without a title\n");
  std::tie(status, output) = join("tt ff ss");
  EXPECT_EQ(status, 1);
  EXPECT_NE(output.find("does not start with a title"), std::string::npos) << output;
  write("path/ff/path.md", "# Another path\n");
  std::tie(status, output) = join("tt ff ss");
  EXPECT_EQ(status, 1);
  EXPECT_NE(output.find("not '# Path'"), std::string::npos) << output;
  write_all({"tt", "ff", "ss"});
  fs::remove(fs::path(spec) / "elmore/tt/rc_models.md");
  std::tie(status, output) = join("tt ff ss");
  EXPECT_EQ(status, 1);
  EXPECT_NE(output.find("rc_models.md"), std::string::npos) << output;
}

}  // namespace

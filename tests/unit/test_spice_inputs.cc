#include <gtest/gtest.h>

#include <unistd.h>

#include <algorithm>
#include <cstdlib>
#include <filesystem>
#include <functional>
#include <optional>
#include <stdexcept>
#include <string>

#include "spice/inputs.h"
#include "spice/template.h"
#include "support.h"

namespace fs = std::filesystem;
using namespace pecan;

namespace {

using pecan::test_support::TempDir;
using pecan::test_support::ScopedVariable;

std::string error_of(const std::function<void()> &action) {
  try {
    action();
  } catch (const std::runtime_error &error) {
    return error.what();
  }
  return "";
}



// A small kit of our own: deck -> a.lib (section tt) -> b.lib -> sub/c.lib,
// a .spiceinit that loads one OSDI file, and a scripts folder whose spinit
// loads one code model.
struct FakeKit {
  TempDir temp;
  fs::path root = temp.path / "pdk";
  fs::path ngspice = root / "ihp-sg13g2" / "libs.tech" / "ngspice";
  fs::path models = ngspice / "models";
  fs::path run = temp.path / "run";
  fs::path scripts = temp.path / "scripts";
  fs::path spinit = scripts / "spinit";
  fs::path codemodel = temp.path / "lib" / "fake.cm";
  ScopedVariable spice_scripts{"SPICE_SCRIPTS", scripts.string()};
  SpiceEnv env;

  FakeKit() {
    write_text_file((ngspice / ".spiceinit").string(),
                    "setcs sourcepath = ( $sourcepath $PDK_ROOT/$PDK/libs.tech/ngspice/models )\n"
                    "*osdi '$PDK_ROOT/$PDK/libs.tech/ngspice/osdi/commented.osdi'\n"
                    "osdi  '$PDK_ROOT/$PDK/libs.tech/ngspice/osdi/fake.osdi'\n");
    write_text_file((ngspice / "osdi" / "fake.osdi").string(), "\x7f" "ELF fake");
    write_text_file((models / "a.lib").string(),
                    "* corners\n.LIB tt\n  .include b.lib\n.ENDL tt\n.lib ss\n.endl ss\n");
    write_text_file((models / "b.lib").string(), ".INC 'sub/c.lib'\n");
    write_text_file((models / "sub" / "c.lib").string(), ".param vth0=0.4\n");
    write_text_file(spinit.string(), spinit_text(true));
    write_text_file(codemodel.string(), "\x7f" "ELF code model");
    fs::create_directories(run);
    env = kit_spice_env(root.string());
  }

  // Lines 5 and 8 load files; the second under the osdi_enabled guard.
  std::string spinit_text(bool unset_osdi) const {
    return "* fake spinit\n"
           "alias exit quit\n" +
           std::string(unset_osdi ? "unset osdi_enabled\n" : "* unset osdi_enabled\n") +
           "if $?xspice_enabled\n"
           " codemodel " + codemodel.string() + "\n"
           "end\n"
           "if $?osdi_enabled\n"
           " osdi " + (temp.path / "lib" / "absent.osdi").string() + "\n"
           "end\n";
  }

  std::string header(const std::string &deck, const std::string &version = "ngspice-45") {
    return deck_header(version, deck_inputs(deck, run.string(), env));
  }
};

const std::string fake_deck = "inverter\n.lib a.lib tt\n.end\n";

bool ends_with(const std::string &text, const std::string &suffix) {
  return text.size() >= suffix.size() && text.compare(text.size() - suffix.size(), suffix.size(), suffix) == 0;
}

std::vector<std::string> paths_of(const std::vector<InputFile> &inputs) {
  std::vector<std::string> paths;
  for (const InputFile &input : inputs)
    paths.push_back(input.path);
  return paths;
}

}  // namespace

TEST(SpiceInputs, FollowsNestedLibrariesAndSpiceinit) {
  FakeKit kit;
  auto inputs = deck_inputs(fake_deck, kit.run.string(), kit.env);
  std::vector<std::string> expected = {
      (kit.ngspice / ".spiceinit").string(), (kit.models / "a.lib").string(),
      (kit.models / "b.lib").string(), (kit.models / "sub" / "c.lib").string(),
      (kit.ngspice / "osdi" / "fake.osdi").string(), kit.spinit.string(), kit.codemodel.string()};
  std::sort(expected.begin(), expected.end());
  EXPECT_EQ(paths_of(inputs), expected);
  for (const InputFile &input : inputs)
    EXPECT_EQ(input.sha256.size(), 64u) << input.path;
}

TEST(SpiceInputs, HeaderNamesVersionAndEveryInput) {
  FakeKit kit;
  std::string header = kit.header(fake_deck);
  EXPECT_EQ(header.rfind("* ngspice: ngspice-45\n", 0), 0u) << header;
  EXPECT_EQ(std::count(header.begin(), header.end(), '\n'), 8);
  EXPECT_NE(header.find("* sha256 "), std::string::npos);
  EXPECT_NE(header.find((kit.models / "sub" / "c.lib").string() + "\n"), std::string::npos);
}

TEST(SpiceInputs, HeaderChangesWithNestedLibrary) {
  FakeKit kit;
  std::string before = kit.header(fake_deck);
  write_text_file((kit.models / "sub" / "c.lib").string(), ".param vth0=0.41\n");
  EXPECT_NE(kit.header(fake_deck), before);
}

TEST(SpiceInputs, HeaderChangesWithSpiceinit) {
  FakeKit kit;
  std::string before = kit.header(fake_deck);
  std::string text = read_text_file(kit.env.spiceinit);
  write_text_file(kit.env.spiceinit, text + "*option klu\n");
  EXPECT_NE(kit.header(fake_deck), before);
}

TEST(SpiceInputs, HeaderChangesWithOsdiFile) {
  FakeKit kit;
  std::string before = kit.header(fake_deck);
  write_text_file((kit.ngspice / "osdi" / "fake.osdi").string(), "\x7f" "ELF fake 2");
  EXPECT_NE(kit.header(fake_deck), before);
}

TEST(SpiceInputs, HeaderChangesWithVersion) {
  FakeKit kit;
  EXPECT_NE(kit.header(fake_deck, "ngspice-45 : Circuit level simulation program"),
            kit.header(fake_deck, "ngspice-44 : Circuit level simulation program"));
}

TEST(SpiceInputs, MissingIncludeThrowsNamingFileAndIncluder) {
  FakeKit kit;
  fs::remove(kit.models / "sub" / "c.lib");
  std::string message = error_of([&] { deck_inputs(fake_deck, kit.run.string(), kit.env); });
  EXPECT_NE(message.find("'sub/c.lib'"), std::string::npos) << message;
  EXPECT_NE(message.find((kit.models / "b.lib").string() + ":1"), std::string::npos) << message;
}

TEST(SpiceInputs, UnreadableIncludeThrowsNamingFileAndIncluder) {
  FakeKit kit;
  fs::remove(kit.models / "sub" / "c.lib");
  fs::create_directories(kit.models / "sub" / "c.lib");
  std::string message = error_of([&] { deck_inputs(fake_deck, kit.run.string(), kit.env); });
  EXPECT_NE(message.find((kit.models / "sub" / "c.lib").string()), std::string::npos) << message;
  EXPECT_NE(message.find((kit.models / "b.lib").string() + ":1"), std::string::npos) << message;
}

TEST(SpiceInputs, MissingIncludeInDeckNamesDeckLine) {
  FakeKit kit;
  std::string message =
      error_of([&] { deck_inputs("title\n\n.include \"nothere.spice\"\n", kit.run.string(), kit.env); });
  EXPECT_NE(message.find("'nothere.spice'"), std::string::npos) << message;
  EXPECT_NE(message.find("deck:3"), std::string::npos) << message;
}

TEST(SpiceInputs, IncludeWithoutFileThrows) {
  FakeKit kit;
  EXPECT_NE(error_of([&] { deck_inputs("t\n.include\n", kit.run.string(), kit.env); }).find("deck:2"),
            std::string::npos);
  EXPECT_NE(error_of([&] { deck_inputs("t\n.lib\n", kit.run.string(), kit.env); }).find("deck:2"),
            std::string::npos);
  EXPECT_NE(error_of([&] { deck_inputs("t\n.inc 'open.lib\n", kit.run.string(), kit.env); })
                .find("unterminated quote"),
            std::string::npos);
}

TEST(SpiceInputs, QuotedAndUpperCaseForms) {
  FakeKit kit;
  auto inputs = deck_inputs("t\n.LIB \"a.lib\" tt\n.Include 'b.lib' $ inline comment\n",
                            kit.run.string(), kit.env);
  EXPECT_EQ(inputs.size(), 7u);
}

TEST(SpiceInputs, SectionHeaderAloneIsNotAnInclude) {
  FakeKit kit;
  auto inputs = deck_inputs("t\n.lib mos_tt\n.endl mos_tt\n", kit.run.string(), kit.env);
  std::vector<std::string> expected = {(kit.ngspice / ".spiceinit").string(),
                                       (kit.ngspice / "osdi" / "fake.osdi").string(), kit.spinit.string(),
                                       kit.codemodel.string()};
  std::sort(expected.begin(), expected.end());
  EXPECT_EQ(paths_of(inputs), expected);
}

TEST(SpiceInputs, IncludeCycleListsEachFileOnce) {
  FakeKit kit;
  write_text_file((kit.models / "sub" / "c.lib").string(), ".include ../a.lib\n");
  EXPECT_EQ(deck_inputs(fake_deck, kit.run.string(), kit.env).size(), 7u);
}

// ngspice 45 searches the folder it runs in, then sourcepath, then the
// including file's own folder.
TEST(SpiceInputs, RunFolderComesBeforeSourcePath) {
  FakeKit kit;
  write_text_file((kit.run / "b.lib").string(), "* local copy\n");
  auto paths = paths_of(deck_inputs(fake_deck, kit.run.string(), kit.env));
  EXPECT_NE(std::find(paths.begin(), paths.end(), (kit.run / "b.lib").string()), paths.end());
  EXPECT_EQ(std::find(paths.begin(), paths.end(), (kit.models / "b.lib").string()), paths.end());
}

TEST(SpiceInputs, SourcePathComesBeforeIncludingFolder) {
  FakeKit kit;
  fs::path other = kit.temp.path / "other";
  write_text_file((other / "sub" / "c.lib").string(), "* other copy\n");
  kit.env.source_path.insert(kit.env.source_path.begin(), other.string());
  auto paths = paths_of(deck_inputs(fake_deck, kit.run.string(), kit.env));
  EXPECT_NE(std::find(paths.begin(), paths.end(), (other / "sub" / "c.lib").string()), paths.end());
  EXPECT_EQ(std::find(paths.begin(), paths.end(), (kit.models / "sub" / "c.lib").string()), paths.end());
}

TEST(SpiceInputs, IncludingFolderIsTheLastResort) {
  FakeKit kit;
  fs::path lonely = kit.temp.path / "lonely";
  write_text_file((lonely / "top.lib").string(), ".include beside.lib\n");
  write_text_file((lonely / "beside.lib").string(), "* found beside its includer\n");
  auto paths = paths_of(
      deck_inputs("t\n.include " + (lonely / "top.lib").string() + "\n", kit.run.string(), kit.env));
  EXPECT_NE(std::find(paths.begin(), paths.end(), (lonely / "beside.lib").string()), paths.end());
}

TEST(SpiceInputs, FirstSourcePathFolderWinsInEitherOrder) {
  FakeKit kit;
  fs::path first = kit.temp.path / "first";
  fs::path second = kit.temp.path / "second";
  write_text_file((first / "x.lib").string(), "* first\n");
  write_text_file((second / "x.lib").string(), "* second\n");
  std::string deck = "t\n.include x.lib\n";

  kit.env.source_path = {first.string(), second.string()};
  auto paths = paths_of(deck_inputs(deck, kit.run.string(), kit.env));
  EXPECT_NE(std::find(paths.begin(), paths.end(), (first / "x.lib").string()), paths.end());
  EXPECT_EQ(std::find(paths.begin(), paths.end(), (second / "x.lib").string()), paths.end());

  kit.env.source_path = {second.string(), first.string()};
  paths = paths_of(deck_inputs(deck, kit.run.string(), kit.env));
  EXPECT_NE(std::find(paths.begin(), paths.end(), (second / "x.lib").string()), paths.end());
  EXPECT_EQ(std::find(paths.begin(), paths.end(), (first / "x.lib").string()), paths.end());
}

TEST(SpiceInputs, MissingOsdiFileThrowsNamingItAndSpiceinitLine) {
  FakeKit kit;
  fs::remove(kit.ngspice / "osdi" / "fake.osdi");
  std::string message = error_of([&] { deck_inputs(fake_deck, kit.run.string(), kit.env); });
  EXPECT_NE(message.find((kit.ngspice / "osdi" / "fake.osdi").string()), std::string::npos) << message;
  EXPECT_NE(message.find(".spiceinit:3"), std::string::npos) << message;
}

TEST(SpiceInputs, UnknownVariableInOsdiLineThrows) {
  FakeKit kit;
  write_text_file(kit.env.spiceinit, "osdi '$HOME/psp103.osdi'\n");
  std::string message = error_of([&] { deck_inputs(fake_deck, kit.run.string(), kit.env); });
  EXPECT_NE(message.find("$HOME"), std::string::npos) << message;
  EXPECT_NE(message.find(".spiceinit:1"), std::string::npos) << message;
}

TEST(SpiceInputs, MissingSpiceinitThrowsNamingIt) {
  FakeKit kit;
  fs::remove(kit.env.spiceinit);
  std::string message = error_of([&] { deck_inputs(fake_deck, kit.run.string(), kit.env); });
  EXPECT_NE(message.find(kit.env.spiceinit), std::string::npos) << message;
}

TEST(SpiceInputs, KitEnvironmentOfFakeKit) {
  FakeKit kit;
  EXPECT_EQ(kit.env.pdk_root, kit.root.string());
  EXPECT_EQ(kit.env.pdk, "ihp-sg13g2");
  EXPECT_EQ(kit.env.spiceinit, (kit.ngspice / ".spiceinit").string());
  EXPECT_EQ(kit.env.spinit, kit.spinit.string());
  EXPECT_EQ(kit.env.source_path, (std::vector<std::string>{kit.scripts.string(), kit.models.string()}));
}

TEST(SpiceInputs, UnknownKitThrowsNamingFolder) {
  std::string message = error_of([] { kit_spice_env("/opt/pdk", "nokit"); });
  EXPECT_NE(message.find("/opt/pdk/nokit"), std::string::npos) << message;
}

TEST(SpiceInputs, KitWithoutSpiceinitThrowsNamingIt) {
  TempDir temp;
  fs::create_directories(temp.path / "ihp-sg13g2" / "libs.tech" / "ngspice");
  std::string message = error_of([&] { kit_spice_env(temp.path.string()); });
  EXPECT_NE(message.find((temp.path / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit").string()),
            std::string::npos)
      << message;
}

TEST(SpiceInputs, SpinitAndItsCodeModelAreListed) {
  FakeKit kit;
  auto paths = paths_of(deck_inputs(fake_deck, kit.run.string(), kit.env));
  EXPECT_EQ(std::count(paths.begin(), paths.end(), kit.spinit.string()), 1);
  EXPECT_EQ(std::count(paths.begin(), paths.end(), kit.codemodel.string()), 1);
}

TEST(SpiceInputs, HeaderChangesWithCodeModel) {
  FakeKit kit;
  std::string before = kit.header(fake_deck);
  write_text_file(kit.codemodel.string(), "\x7f" "ELF code model 2");
  EXPECT_NE(kit.header(fake_deck), before);
}

TEST(SpiceInputs, HeaderChangesWithSpinit) {
  FakeKit kit;
  std::string before = kit.header(fake_deck);
  write_text_file(kit.spinit.string(), kit.spinit_text(true) + "*set ngdebug\n");
  EXPECT_NE(kit.header(fake_deck), before);
}

TEST(SpiceInputs, MissingCodeModelThrowsNamingItAndSpinitLine) {
  FakeKit kit;
  fs::remove(kit.codemodel);
  std::string message = error_of([&] { deck_inputs(fake_deck, kit.run.string(), kit.env); });
  EXPECT_NE(message.find(kit.codemodel.string()), std::string::npos) << message;
  EXPECT_NE(message.find(kit.spinit.string() + ":5"), std::string::npos) << message;
}

TEST(SpiceInputs, UnreadableCodeModelThrowsNamingItAndSpinitLine) {
  FakeKit kit;
  fs::remove(kit.codemodel);
  fs::create_directories(kit.codemodel);
  std::string message = error_of([&] { deck_inputs(fake_deck, kit.run.string(), kit.env); });
  EXPECT_NE(message.find(kit.codemodel.string()), std::string::npos) << message;
  EXPECT_NE(message.find(kit.spinit.string() + ":5"), std::string::npos) << message;
}

TEST(SpiceInputs, SpinitOsdiLinesAreLeftOutOnlyUnderTheirGuard) {
  FakeKit kit;
  auto paths = paths_of(deck_inputs(fake_deck, kit.run.string(), kit.env));
  EXPECT_EQ(std::count_if(paths.begin(), paths.end(), [](const std::string &p) { return ends_with(p, ".osdi"); }),
            1);

  // osdi_enabled left set, so ngspice would load the file
  write_text_file(kit.spinit.string(), kit.spinit_text(false));
  std::string message = error_of([&] { deck_inputs(fake_deck, kit.run.string(), kit.env); });
  EXPECT_NE(message.find("absent.osdi"), std::string::npos) << message;
  EXPECT_NE(message.find(kit.spinit.string() + ":8"), std::string::npos) << message;

  // osdi line outside the guard
  write_text_file(kit.spinit.string(), "unset osdi_enabled\nosdi " + kit.codemodel.string() + "\n");
  paths = paths_of(deck_inputs(fake_deck, kit.run.string(), kit.env));
  EXPECT_EQ(std::count(paths.begin(), paths.end(), kit.codemodel.string()), 1);
}

TEST(SpiceInputs, SpinitBlockEndWithoutIfThrows) {
  FakeKit kit;
  write_text_file(kit.spinit.string(), "* fake spinit\nend\n");
  std::string message = error_of([&] { deck_inputs(fake_deck, kit.run.string(), kit.env); });
  EXPECT_NE(message.find(kit.spinit.string() + ":2"), std::string::npos) << message;
}

TEST(SpiceInputs, MissingSpinitThrowsNamingIt) {
  FakeKit kit;
  fs::remove(kit.spinit);
  std::string message = error_of([&] { deck_inputs(fake_deck, kit.run.string(), kit.env); });
  EXPECT_NE(message.find(kit.spinit.string()), std::string::npos) << message;

  message = error_of([&] { kit_spice_env(kit.root.string()); });
  EXPECT_NE(message.find(kit.spinit.string()), std::string::npos) << message;
  EXPECT_NE(message.find("$SPICE_SCRIPTS"), std::string::npos) << message;

  kit.env.spinit.clear();
  message = error_of([&] { deck_inputs(fake_deck, kit.run.string(), kit.env); });
  EXPECT_NE(message.find("no spinit"), std::string::npos) << message;
}

TEST(SpiceInputs, SpinitFromSpiceLibDir) {
  FakeKit kit;
  fs::path lib = kit.temp.path / "share";
  write_text_file((lib / "scripts" / "spinit").string(), "* other spinit\n");
  ScopedVariable no_scripts("SPICE_SCRIPTS", std::nullopt);
  ScopedVariable lib_dir("SPICE_LIB_DIR", lib.string());
  EXPECT_EQ(kit_spice_env(kit.root.string()).spinit, (lib / "scripts" / "spinit").string());
}

TEST(SpiceInputs, SpiceScriptsWinsOverSpiceLibDir) {
  FakeKit kit;
  fs::path lib = kit.temp.path / "share";
  write_text_file((lib / "scripts" / "spinit").string(), "* other spinit\n");
  ScopedVariable lib_dir("SPICE_LIB_DIR", lib.string());
  EXPECT_EQ(kit_spice_env(kit.root.string()).spinit, kit.spinit.string());

  ScopedVariable scripts("SPICE_SCRIPTS", (lib / "scripts").string());
  EXPECT_EQ(kit_spice_env(kit.root.string()).spinit, (lib / "scripts" / "spinit").string());
}

TEST(SpiceInputs, SpinitBesideNgspiceFoundThroughPathAndLink) {
  FakeKit kit;
  fs::path prefix = kit.temp.path / "prefix";
  fs::path binary = prefix / "bin" / "ngspice";
  fs::path spinit = prefix / "share" / "ngspice" / "scripts" / "spinit";
  fs::path links = kit.temp.path / "links";
  write_text_file(binary.string(), "#!/bin/sh\nexit 0\n");
  fs::permissions(binary, fs::perms::owner_all);
  write_text_file(spinit.string(), "* installed spinit\n");
  fs::create_directories(links);
  fs::create_symlink(binary, links / "ngspice");

  ScopedVariable no_scripts("SPICE_SCRIPTS", std::nullopt);
  ScopedVariable no_lib_dir("SPICE_LIB_DIR", std::nullopt);
  ScopedVariable path("PATH", (kit.temp.path / "empty").string() + ":" + links.string());
  SpiceEnv env = kit_spice_env(kit.root.string());
  EXPECT_EQ(env.spinit, spinit.string());
  EXPECT_EQ(env.source_path.front(), spinit.parent_path().string());

  fs::remove(spinit);
  std::string message = error_of([&] { kit_spice_env(kit.root.string()); });
  EXPECT_NE(message.find(spinit.string()), std::string::npos) << message;
  EXPECT_NE(message.find(binary.string()), std::string::npos) << message;

  ScopedVariable bare_path("PATH", (kit.temp.path / "empty").string());
  message = error_of([&] { kit_spice_env(kit.root.string()); });
  EXPECT_NE(message.find("'ngspice' on PATH"), std::string::npos) << message;
}

TEST(SpiceInputs, SourcePathFollowsSetcsLinesInEitherOrder) {
  FakeKit kit;
  fs::path kit_dir = kit.root / "ihp-sg13g2";
  std::string line_b = "setcs sourcepath = ( $sourcepath $PDK_ROOT/$PDK/b )\n";
  std::string line_ac = "setcs sourcepath = (  $sourcepath ${PDK_ROOT}/$PDK/a $PDK_ROOT/ihp-sg13g2/c )\n";
  std::string comment = "*setcs sourcepath = ( $sourcepath /nowhere )\n";
  std::string a = (kit_dir / "a").string(), b = (kit_dir / "b").string(), c = (kit_dir / "c").string();

  write_text_file(kit.env.spiceinit, comment + line_b + line_ac);
  EXPECT_EQ(kit_spice_env(kit.root.string()).source_path,
            (std::vector<std::string>{kit.scripts.string(), b, a, c}));

  write_text_file(kit.env.spiceinit, line_ac + comment + line_b);
  EXPECT_EQ(kit_spice_env(kit.root.string()).source_path,
            (std::vector<std::string>{kit.scripts.string(), a, c, b}));
}

TEST(SpiceInputs, SourcePathLineCanPrependAndKeepsDuplicates) {
  FakeKit kit;
  write_text_file(kit.env.spiceinit, "set sourcepath = ( /first $sourcepath /first )\n");
  EXPECT_EQ(kit_spice_env(kit.root.string()).source_path,
            (std::vector<std::string>{"/first", kit.scripts.string(), "/first"}));
}

TEST(SpiceInputs, SpinitSourcePathLinesComeBeforeSpiceinitOnes) {
  FakeKit kit;
  write_text_file(kit.spinit.string(), "setcs sourcepath = ( $sourcepath /from/spinit )\n");
  EXPECT_EQ(kit_spice_env(kit.root.string()).source_path,
            (std::vector<std::string>{kit.scripts.string(), "/from/spinit", kit.models.string()}));
}

TEST(SpiceInputs, GarbledSourcePathLineThrowsNamingLine) {
  FakeKit kit;
  for (const char *line : {"setcs sourcepath = $sourcepath /x", "setcs sourcepath = ( $sourcepath /x",
                           "setcs sourcepath ( $sourcepath /x )", "setcs sourcepath = ( $sourcepath ) /x"}) {
    write_text_file(kit.env.spiceinit, std::string("* kit\n") + line + "\n");
    std::string message = error_of([&] { kit_spice_env(kit.root.string()); });
    EXPECT_NE(message.find(".spiceinit:2: garbled sourcepath line"), std::string::npos) << line << ": " << message;
  }
}

TEST(SpiceInputs, SourcePathFolderMustBeAbsoluteAndKnown) {
  FakeKit kit;
  write_text_file(kit.env.spiceinit, "setcs sourcepath = ( $sourcepath models )\n");
  std::string message = error_of([&] { kit_spice_env(kit.root.string()); });
  EXPECT_NE(message.find(".spiceinit:1: sourcepath folder 'models' is not absolute"), std::string::npos)
      << message;

  write_text_file(kit.env.spiceinit, "setcs sourcepath = ( $sourcepath $HOME/models )\n");
  message = error_of([&] { kit_spice_env(kit.root.string()); });
  EXPECT_NE(message.find("$HOME"), std::string::npos) << message;
  EXPECT_NE(message.find(".spiceinit:1"), std::string::npos) << message;
}

TEST(SpiceInputs, RealKitSourcePathStartsWithScriptsFolder) {
  SpiceEnv env = kit_spice_env("/opt/pdk");
  ASSERT_GE(env.source_path.size(), 5u);
  EXPECT_TRUE(fs::is_regular_file(env.spinit)) << env.spinit;
  EXPECT_EQ(env.source_path.front(), fs::path(env.spinit).parent_path().string());
  for (const char *folder : {"/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models",
                             "/opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice"})
    EXPECT_NE(std::find(env.source_path.begin(), env.source_path.end(), folder), env.source_path.end()) << folder;
}

TEST(SpiceInputs, RealKitDeckFragment) {
  SpiceEnv env = kit_spice_env("/opt/pdk");
  TempDir run;
  auto inputs = deck_inputs("* fragment\n.lib cornerMOSlv.lib mos_tt\n.include sg13g2_stdcell.spice\n",
                            run.path.string(), env);
  auto paths = paths_of(inputs);
  EXPECT_TRUE(std::is_sorted(paths.begin(), paths.end()));
  EXPECT_EQ(std::adjacent_find(paths.begin(), paths.end()), paths.end());
  for (const char *name : {"/models/cornerMOSlv.lib", "/models/sg13g2_moslv_mod.lib",
                           "/models/sg13g2_moslv_parm.lib", "/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
                           "/libs.tech/ngspice/.spiceinit", "/osdi/psp103.osdi", "/osdi/psp103_nqs.osdi",
                           "/osdi/r3_cmc.osdi", "/osdi/mosvar.osdi", "/scripts/spinit", "/analog.cm"}) {
    EXPECT_EQ(std::count_if(paths.begin(), paths.end(), [&](const std::string &p) { return ends_with(p, name); }), 1)
        << name;
  }
}

TEST(SpiceInputs, NgspiceVersionNamesRelease) {
  SpiceEnv env;
  std::string version = ngspice_version(env);
  EXPECT_EQ(version.rfind("ngspice-", 0), 0u) << version;
  EXPECT_EQ(version, version.substr(0, version.find_last_not_of(" \t\r\n") + 1));
}

TEST(SpiceInputs, NgspiceVersionThrowsWhenNgspiceCannotRun) {
  SpiceEnv env;
  env.ngspice = "/nonexistent/ngspice";
  std::string message = error_of([&] { ngspice_version(env); });
  EXPECT_NE(message.find("/nonexistent/ngspice"), std::string::npos) << message;
}

#include <gtest/gtest.h>

#include <unistd.h>

#include <algorithm>
#include <filesystem>
#include <functional>
#include <stdexcept>
#include <string>

#include "spice/inputs.h"
#include "spice/template.h"

namespace fs = std::filesystem;
using namespace pecan;

namespace {

std::string error_of(const std::function<void()> &action) {
  try {
    action();
  } catch (const std::runtime_error &error) {
    return error.what();
  }
  return "";
}

struct TempDir {
  fs::path path;
  TempDir() {
    std::string pattern = (fs::temp_directory_path() / "pecan-inputs-XXXXXX").string();
    path = fs::canonical(::mkdtemp(pattern.data()));
  }
  ~TempDir() {
    std::error_code error;
    fs::remove_all(path, error);
  }
};

// A small kit of our own: deck -> a.lib (section tt) -> b.lib -> sub/c.lib,
// and a .spiceinit that loads one OSDI file.
struct FakeKit {
  TempDir temp;
  fs::path root = temp.path / "pdk";
  fs::path ngspice = root / "ihp-sg13g2" / "libs.tech" / "ngspice";
  fs::path models = ngspice / "models";
  fs::path run = temp.path / "run";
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
    fs::create_directories(run);
    env = kit_spice_env(root.string());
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
      (kit.ngspice / "osdi" / "fake.osdi").string()};
  std::sort(expected.begin(), expected.end());
  EXPECT_EQ(paths_of(inputs), expected);
  for (const InputFile &input : inputs)
    EXPECT_EQ(input.sha256.size(), 64u) << input.path;
}

TEST(SpiceInputs, HeaderNamesVersionAndEveryInput) {
  FakeKit kit;
  std::string header = kit.header(fake_deck);
  EXPECT_EQ(header.rfind("* ngspice: ngspice-45\n", 0), 0u) << header;
  EXPECT_EQ(std::count(header.begin(), header.end(), '\n'), 6);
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
  EXPECT_EQ(inputs.size(), 5u);
}

TEST(SpiceInputs, SectionHeaderAloneIsNotAnInclude) {
  FakeKit kit;
  auto inputs = deck_inputs("t\n.lib mos_tt\n.endl mos_tt\n", kit.run.string(), kit.env);
  ASSERT_EQ(inputs.size(), 2u);
  EXPECT_TRUE(ends_with(inputs[0].path, ".spiceinit"));
  EXPECT_TRUE(ends_with(inputs[1].path, "fake.osdi"));
}

TEST(SpiceInputs, IncludeCycleListsEachFileOnce) {
  FakeKit kit;
  write_text_file((kit.models / "sub" / "c.lib").string(), ".include ../a.lib\n");
  EXPECT_EQ(deck_inputs(fake_deck, kit.run.string(), kit.env).size(), 5u);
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
  ASSERT_EQ(kit.env.source_path.size(), 2u);
  EXPECT_EQ(kit.env.source_path[0], kit.models.string());
  EXPECT_EQ(kit.env.source_path[1],
            (kit.root / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice").string());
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
                           "/osdi/r3_cmc.osdi", "/osdi/mosvar.osdi"}) {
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

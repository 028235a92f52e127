#include <gtest/gtest.h>

#include <sys/wait.h>

#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <string>

#include "characterise/build_lock.h"
#include "support.h"

namespace {

using pecan::test_support::TempDir;
using pecan::test_support::expect_error;

int run(const std::string &command, std::string &output) { return pecan::test_support::run_command(command, output); }

TEST(BuildLock, SecondLockIsRefusedNamingTheFolder) {
  TempDir temp;
  std::string build = (temp.path / "build").string();
  pecan::BuildLock first(build, "pecan char --cells sg13g2_inv_1");
  EXPECT_EQ(first.path(), build + "/pecan.lock");
  expect_error([&] { pecan::BuildLock second(build, "pecan char --cells sg13g2_nand2_1"); },
               {"build folder " + build + " is in use", "pecan char --cells sg13g2_inv_1", "another --build"});
}

TEST(BuildLock, ReleasedLockIsTakenAgain) {
  TempDir temp;
  std::string build = (temp.path / "build").string();
  { pecan::BuildLock first(build, "pecan char --cells sg13g2_inv_1"); }
  pecan::BuildLock again(build, "pecan delay-equivalence --lib build/lib/pecan_sg13g2_typ_1p20V_25C.lib");
  std::ifstream holder(again.path());
  std::string line;
  std::getline(holder, line);
  EXPECT_NE(line.find("pecan delay-equivalence"), std::string::npos) << line;
}

TEST(BuildLock, FileInPlaceOfTheFolderFails) {
  TempDir temp;
  std::string build = (temp.path / "build").string();
  std::ofstream(build) << "not a folder\n";
  expect_error([&] { pecan::BuildLock lock(build, "pecan char"); }, {"cannot use " + build + " as a build folder"});
}

// Both commands that share a build folder's runs/ refuse while it is held,
// before they simulate anything.
TEST(BuildLock, CommandsRefuseAHeldFolder) {
  const char *binary = std::getenv("PECAN");
  ASSERT_NE(binary, nullptr) << "PECAN is not set; ctest sets it to the built binary";
  TempDir temp;
  std::string build = (temp.path / "build").string();
  pecan::BuildLock held(build, "pecan char --cells sg13g2_inv_1");

  std::string output;
  EXPECT_EQ(run(std::string(binary) + " char --cells sg13g2_inv_1 --jobs 1 --build " + build, output), 1);
  EXPECT_NE(output.find("pecan: build folder " + build + " is in use by another run"), std::string::npos) << output;

  output.clear();
  std::string pending = std::string(PECAN_SOURCE_DIR) + "/signoff/pending";
  std::string library = std::string(PECAN_SOURCE_DIR) + "/lib/pecan_sg13g2_typ_1p20V_25C.lib";
  EXPECT_EQ(run(std::string(binary) + " delay-equivalence --lib " + library + " --report " +
                    (temp.path / "equivalence.md").string() + " --pending " + pending + " --jobs 1 --build " + build,
                output),
            1);
  EXPECT_NE(output.find("pecan: build folder " + build + " is in use by another run"), std::string::npos) << output;
}

}  // namespace

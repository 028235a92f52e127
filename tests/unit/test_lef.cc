#include <gtest/gtest.h>

#include <unistd.h>

#include <cstdio>
#include <fstream>
#include <stdexcept>
#include <string>

#include "liberty/lef.h"

namespace pecan {
namespace {

const std::string kit_lef = "/opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef";

class TempLef {
 public:
  explicit TempLef(const std::string &text) {
    char name[] = "/tmp/pecan_lef_XXXXXX";
    int fd = mkstemp(name);
    if (fd < 0) throw std::runtime_error("mkstemp failed");
    close(fd);
    path_ = name;
    std::ofstream(path_) << text;
  }
  ~TempLef() { std::remove(path_.c_str()); }
  const std::string &path() const { return path_; }

 private:
  std::string path_;
};

void expect_lef_error(const std::string &path, const std::string &cell, const std::vector<std::string> &parts) {
  try {
    lef_cell_area(path, cell);
    ADD_FAILURE() << "no error for " << cell << " in " << path;
  } catch (const std::runtime_error &error) {
    std::string message = error.what();
    EXPECT_NE(message.find(path), std::string::npos) << message;
    for (const std::string &part : parts)
      EXPECT_NE(message.find(part), std::string::npos) << "'" << part << "' not in: " << message;
  }
}

TEST(LefArea, KitInverter) {
  // SIZE 1.44 BY 3.78
  EXPECT_NEAR(lef_cell_area(kit_lef, "sg13g2_inv_1"), 1.44 * 3.78, 1e-9);
}

TEST(LefArea, MacroNameMustMatchWholly) {
  // sg13g2_inv_16 follows sg13g2_inv_1 in name only
  EXPECT_GT(lef_cell_area(kit_lef, "sg13g2_inv_16"), lef_cell_area(kit_lef, "sg13g2_inv_1"));
}

TEST(LefArea, MissingMacroOrFileThrows) {
  expect_lef_error(kit_lef, "sg13g2_absent_1", {"sg13g2_absent_1"});
  expect_lef_error("/opt/pdk/nokit/libs.ref/nokit.lef", "sg13g2_inv_1", {"cannot open"});
}

TEST(LefArea, GarbledOrMissingSize) {
  TempLef garbled(
      "MACRO cell_a\n"
      "  CLASS CORE ;\n"
      "  SIZE 1.44 BY ;\n"
      "END cell_a\n");
  expect_lef_error(garbled.path(), "cell_a", {":3:", "SIZE", "cell_a"});

  TempLef letters("MACRO cell_a\n  SIZE 1.44x BY 3.78 ;\nEND cell_a\n");
  expect_lef_error(letters.path(), "cell_a", {":2:", "SIZE"});

  TempLef zero("MACRO cell_a\n  SIZE 0 BY 3.78 ;\nEND cell_a\n");
  expect_lef_error(zero.path(), "cell_a", {":2:", "SIZE"});

  TempLef missing(
      "MACRO cell_a\n"
      "  CLASS CORE ;\n"
      "END cell_a\n"
      "MACRO cell_b\n"
      "  SIZE 1 BY 2 ;\n"
      "END cell_b\n");
  expect_lef_error(missing.path(), "cell_a", {":1:", "no SIZE"});
  EXPECT_DOUBLE_EQ(lef_cell_area(missing.path(), "cell_b"), 2.0);

  TempLef unclosed("MACRO cell_a\n  CLASS CORE ;\n");
  expect_lef_error(unclosed.path(), "cell_a", {":1:", "END cell_a"});
}

TEST(LefArea, SemicolonAndCommentTouchingWords) {
  TempLef tight(
      "# SIZE 9 BY 9 ;\n"
      "MACRO cell_a\n"
      "  SIZE 0.48 BY 3.78; # trailing\n"
      "END cell_a\n");
  EXPECT_NEAR(lef_cell_area(tight.path(), "cell_a"), 0.48 * 3.78, 1e-12);
}

}  // namespace
}  // namespace pecan

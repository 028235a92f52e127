#include <gtest/gtest.h>

#include <unistd.h>

#include <cstdlib>
#include <filesystem>
#include <functional>
#include <stdexcept>
#include <string>

#include "spice/template.h"
#include "support.h"

namespace fs = std::filesystem;
using namespace pecan;

namespace {

using pecan::test_support::TempDir;

std::string error_of(const std::function<void()> &action) {
  try {
    action();
  } catch (const std::runtime_error &error) {
    return error.what();
  }
  return "";
}


}  // namespace

TEST(SpiceTemplate, FillsEveryPlaceholder) {
  std::string text = "* {{cell}}\nVDD vdd 0 {{vdd}}\nX1 a y {{cell}}\nR1 y 0 {1/{{vdd}}}\n";
  std::string filled = fill_template(text, {{"cell", "sg13g2_inv_1"}, {"vdd", "1.2"}}, "inv.cir");
  EXPECT_EQ(filled, "* sg13g2_inv_1\nVDD vdd 0 1.2\nX1 a y sg13g2_inv_1\nR1 y 0 {1/1.2}\n");
}

TEST(SpiceTemplate, ValueIsNotRescanned) {
  EXPECT_EQ(fill_template("{{a}}", {{"a", "{{b}}"}}, "t"), "{{b}}");
}

TEST(SpiceTemplate, SingleBracesPassThrough) {
  EXPECT_EQ(fill_template("R1 a b {rval*2}\n", {}, "t"), "R1 a b {rval*2}\n");
}

TEST(SpiceTemplate, MissingValueThrowsNamingItAndOrigin) {
  std::string message =
      error_of([] { fill_template("title\n\nVDD vdd 0 {{vdd}}\n", {}, "inv.cir"); });
  EXPECT_NE(message.find("{{vdd}}"), std::string::npos) << message;
  EXPECT_NE(message.find("inv.cir:3"), std::string::npos) << message;
}

TEST(SpiceTemplate, UnusedValueThrowsNamingItAndOrigin) {
  std::string message =
      error_of([] { fill_template("VDD vdd 0 {{vdd}}\n", {{"vdd", "1.2"}, {"vss", "0"}}, "inv.cir"); });
  EXPECT_NE(message.find("'vss'"), std::string::npos) << message;
  EXPECT_NE(message.find("inv.cir"), std::string::npos) << message;
}

TEST(SpiceTemplate, GarbledPlaceholdersThrow) {
  EXPECT_NE(error_of([] { fill_template("a {{vdd\nb }}", {{"vdd", "1"}}, "t.cir"); })
                .find("t.cir:1: unterminated"),
            std::string::npos);
  EXPECT_NE(error_of([] { fill_template("{{}}", {}, "t.cir"); }).find("empty placeholder"),
            std::string::npos);
  EXPECT_NE(error_of([] { fill_template("{{v dd}}", {}, "t.cir"); }).find("malformed placeholder"),
            std::string::npos);
}

TEST(SpiceTemplate, WriteMakesParentsAndReadReturnsBytes) {
  TempDir temp;
  std::string path = (temp.path / "a" / "b" / "deck.cir").string();
  std::string text("line one\r\nbinary \0 byte\n", 25);
  write_text_file(path, text);
  EXPECT_EQ(read_text_file(path), text);
  write_text_file(path, "short\n");
  EXPECT_EQ(read_text_file(path), "short\n");
}

TEST(SpiceTemplate, ReadMissingOrFolderThrowsNamingPath) {
  TempDir temp;
  std::string missing = (temp.path / "missing.cir").string();
  EXPECT_NE(error_of([&] { read_text_file(missing); }).find(missing), std::string::npos);
  EXPECT_NE(error_of([&] { read_text_file(temp.path.string()); }).find(temp.path.string()),
            std::string::npos);
}

TEST(SpiceTemplate, WriteUnderAFileThrowsNamingFolder) {
  TempDir temp;
  std::string blocker = (temp.path / "blocker").string();
  write_text_file(blocker, "x");
  std::string message = error_of([&] { write_text_file(blocker + "/deck.cir", "y"); });
  EXPECT_NE(message.find(blocker), std::string::npos) << message;
}

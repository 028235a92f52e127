#include <gtest/gtest.h>

#include <chrono>
#include <stdexcept>
#include <string>

#include "liberty/parser.h"

namespace pecan::liberty {
namespace {

const char *const kit_liberty =
    "/opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib";

// Expects a runtime_error whose message holds every one of the given parts.
void expect_error(const std::string &text, const std::vector<std::string> &parts) {
  try {
    parse_text(text, "case.lib");
    ADD_FAILURE() << "no error for:\n" << text;
  } catch (const std::runtime_error &error) {
    std::string message = error.what();
    for (const std::string &part : parts)
      EXPECT_NE(message.find(part), std::string::npos) << "'" << part << "' not in: " << message;
  }
}

TEST(LibertyParser, ReadsGroupsAndAttributes) {
  Group root = parse_text(
      "library (demo) {\n"
      "  time_unit : \"1ns\";\n"
      "  capacitive_load_unit (1,pf);\n"
      "  cell (inv) {\n"
      "    area : 5.4432;\n"
      "    pin (Y) { function : \"!A\"; }\n"
      "    timing () { }\n"
      "  }\n"
      "  bus (din0[31:0]) { }\n"
      "}\n",
      "demo.lib");

  ASSERT_EQ(root.groups.size(), 1u);
  const Group &library = root.groups.front();
  EXPECT_EQ(library.type, "library");
  EXPECT_EQ(library.names, std::vector<std::string>{"demo"});
  EXPECT_EQ(library.line, 1);

  const Attribute *time_unit = library.attribute("time_unit");
  ASSERT_NE(time_unit, nullptr);
  EXPECT_FALSE(time_unit->complex);
  EXPECT_EQ(time_unit->values, std::vector<std::string>{"1ns"});
  EXPECT_EQ(time_unit->line, 2);

  const Attribute *load_unit = library.attribute("capacitive_load_unit");
  ASSERT_NE(load_unit, nullptr);
  EXPECT_TRUE(load_unit->complex);
  EXPECT_EQ(load_unit->values, (std::vector<std::string>{"1", "pf"}));

  const Group *cell = library.group("cell", "inv");
  ASSERT_NE(cell, nullptr);
  EXPECT_EQ(cell->line, 4);
  EXPECT_EQ(cell->attribute("area")->values.front(), "5.4432");
  EXPECT_EQ(cell->group("pin", "Y")->attribute("function")->values.front(), "!A");
  ASSERT_EQ(cell->groups_of("timing").size(), 1u);
  EXPECT_TRUE(cell->groups_of("timing").front()->names.empty());
  EXPECT_EQ(cell->group("pin", "Z"), nullptr);
  EXPECT_EQ(cell->attribute("missing"), nullptr);
  EXPECT_NE(library.group("bus", "din0[31:0]"), nullptr);
}

TEST(LibertyParser, CommentsContinuationsAndStrings) {
  Group root = parse_text(
      "// a line comment\n"
      "table (t) { /* a block\n"
      "   comment */ url : \"http://example\"; // trailing\n"
      "  values ( \\\n"
      "    \"1, 2\", \\  \n"
      "    \"3, 4\" \\\n"
      "  );\n"
      "  note : \"split \\\n"
      "string\";\n"
      "  last : x;\n"
      "}\n",
      "comments.lib");

  const Group &table = root.groups.front();
  EXPECT_EQ(table.attribute("url")->values.front(), "http://example");
  EXPECT_EQ(table.attribute("url")->line, 3);
  EXPECT_EQ(table.attribute("values")->values, (std::vector<std::string>{"1, 2", "3, 4"}));
  EXPECT_EQ(table.attribute("note")->values.front(), "split string");
  EXPECT_EQ(table.attribute("last")->line, 10);
}

TEST(LibertyParser, ErrorsNameFileAndLine) {
  expect_error("library (a) {\n  cell (b) {\n    area : 1;\n  }\n", {"case.lib:1:", "library", "not closed"});
  expect_error("library (a) {\n}\n}\n", {"case.lib:3:", "'}'"});
  expect_error("library (a) {\n  area : 1\n  time_unit : \"1ns\";\n}\n", {"case.lib:2:", "missing ';'", "area"});
  expect_error("library (a) {\n  index_1 (\"1, 2\")\n}\n", {"case.lib:2:", "index_1"});
  expect_error("library (a) {\n  comment : \"open;\n}\n", {"case.lib:2:", "not closed"});
  expect_error("library (a) {\n  /* open\n}\n", {"case.lib:2:", "comment"});
  expect_error("library (a) {\n  area : ;\n}\n", {"case.lib:2:", "area"});
  expect_error("library (a) {\n  x (1 2);\n}\n", {"case.lib:2:", "expected ',' or ')'"});
  expect_error("library (a) {\n  x \\ y;\n}\n", {"case.lib:2:", "backslash"});
  expect_error("library (a) {\n  : 1;\n}\n", {"case.lib:2:", "':'"});
  expect_error("library (a) {\n  pin (a:b) { }\n}\n", {"case.lib:2:", "':'"});
  expect_error("library (a) {\n  pin (a[1:) { }\n}\n", {"case.lib:2:", "bus range"});
}

TEST(LibertyParser, MissingFileThrows) {
  try {
    parse_file("/nonexistent/nokit.lib");
    FAIL() << "a missing file was accepted";
  } catch (const std::runtime_error &error) {
    EXPECT_NE(std::string(error.what()).find("/nonexistent/nokit.lib"), std::string::npos) << error.what();
  }
}

TEST(LibertyParser, NumberLists) {
  EXPECT_EQ(parse_number_list("0.16, 0.35,1.43", "x"), (std::vector<double>{0.16, 0.35, 1.43}));
  EXPECT_EQ(parse_number_list(" 1e-3 ,+2, -3.5E2 ", "x"), (std::vector<double>{1e-3, 2, -350}));
  EXPECT_EQ(parse_number_list("7", "x"), std::vector<double>{7});

  for (const char *bad : {"", "  ", "1,,2", "1,", ",1", "abc", "1.2.3", "nan", "inf", "1 2", "0x10", "1e"}) {
    try {
      parse_number_list(bad, "cell_rise index_1 at t.lib:9");
      ADD_FAILURE() << "accepted \"" << bad << "\"";
    } catch (const std::runtime_error &error) {
      EXPECT_NE(std::string(error.what()).find("cell_rise index_1 at t.lib:9"), std::string::npos) << error.what();
    }
  }
}

TEST(LibertyParser, ReadsKitLibraryQuickly) {
  auto start = std::chrono::steady_clock::now();
  Group root = parse_file(kit_liberty);
  double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();

  ASSERT_EQ(root.groups_of("library").size(), 1u);
  const Group &library = *root.groups_of("library").front();
  EXPECT_EQ(library.names.front(), "sg13g2_stdcell_typ_1p20V_25C");
  EXPECT_GT(library.groups_of("cell").size(), 50u);
  EXPECT_NE(library.group("cell", "sg13g2_inv_1"), nullptr);
  EXPECT_LT(seconds, 0.5) << "parsing the kit library took " << seconds << " s";
}

}  // namespace
}  // namespace pecan::liberty

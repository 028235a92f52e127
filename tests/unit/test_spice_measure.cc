#include <gtest/gtest.h>

#include <string>

#include "spice/measure.h"

using namespace pecan;

TEST(SpiceMeasure, TaggedLinesSplitIntoFields) {
  std::string output =
      "Circuit: inv\n"
      "tdelay              =  8.300508e-11 targ=  1.083005e-09 trig=  1.000000e-09\n"
      "DELAY 1 8.300508e-11 -3.4e-16\r\n"
      "  DELAY 2 1.23456E-10\n"
      "DELAYS 3 4\n"
      "* DELAY 9\n"
      "DELAY\n";
  auto lines = tagged_lines(output, "DELAY");
  ASSERT_EQ(lines.size(), 3u);
  EXPECT_EQ(lines[0].line, 3);
  EXPECT_EQ(lines[0].tag, "DELAY");
  EXPECT_EQ(lines[0].fields, (std::vector<std::string>{"1", "8.300508e-11", "-3.4e-16"}));
  EXPECT_EQ(lines[1].line, 4);
  EXPECT_EQ(lines[1].fields, (std::vector<std::string>{"2", "1.23456E-10"}));
  EXPECT_EQ(lines[2].line, 7);
  EXPECT_TRUE(lines[2].fields.empty());
}

TEST(SpiceMeasure, NoTaggedLines) {
  EXPECT_TRUE(tagged_lines("", "DELAY").empty());
  EXPECT_TRUE(tagged_lines("delay 1\n", "DELAY").empty());
}

TEST(SpiceMeasure, ParsesNgspiceNumbers) {
  double value = 0;
  ASSERT_TRUE(parse_field("1.23456E-10", value));
  EXPECT_DOUBLE_EQ(value, 1.23456e-10);
  ASSERT_TRUE(parse_field("8.300508e-11", value));
  EXPECT_DOUBLE_EQ(value, 8.300508e-11);
  ASSERT_TRUE(parse_field("-3.4e-16", value));
  EXPECT_DOUBLE_EQ(value, -3.4e-16);
  ASSERT_TRUE(parse_field("+1.5e+02", value));
  EXPECT_DOUBLE_EQ(value, 150);
  ASSERT_TRUE(parse_field("42", value));
  EXPECT_DOUBLE_EQ(value, 42);
  ASSERT_TRUE(parse_field(".5", value));
  EXPECT_DOUBLE_EQ(value, 0.5);
  ASSERT_TRUE(parse_field("5.", value));
  EXPECT_DOUBLE_EQ(value, 5);
}

TEST(SpiceMeasure, RejectsEmptyOrGarbledFields) {
  for (const char *field : {"", "nan", "NaN", "inf", "-inf", "1.2.3", "abc", "1e", "e5", "-", ".",
                            " 1", "1 ", "0x1p3", "1,5", "1e999", "-1e999", "3.4e-16V", "failed"}) {
    double value = 7;
    EXPECT_FALSE(parse_field(field, value)) << "'" << field << "'";
    EXPECT_EQ(value, 7) << "'" << field << "'";
  }
}

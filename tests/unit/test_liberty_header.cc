#include <gtest/gtest.h>

#include <unistd.h>

#include <algorithm>
#include <cstdio>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>

#include "liberty/header.h"

namespace pecan {
namespace {

const std::string kit_liberty =
    "/opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib";

class TempFile {
 public:
  explicit TempFile(const std::string &text) {
    char name[] = "/tmp/pecan_header_XXXXXX";
    int fd = mkstemp(name);
    if (fd < 0) throw std::runtime_error("mkstemp failed");
    close(fd);
    path_ = name;
    std::ofstream(path_) << text;
  }
  ~TempFile() { std::remove(path_.c_str()); }
  const std::string &path() const { return path_; }

 private:
  std::string path_;
};

// The kit library up to its first cell, closed again: the header alone.
std::string kit_header_text() {
  std::ifstream in(kit_liberty);
  if (!in) throw std::runtime_error("cannot open " + kit_liberty);
  std::stringstream buffer;
  buffer << in.rdbuf();
  std::string text = buffer.str();
  std::size_t first_cell = text.find("\n  cell (");
  if (first_cell == std::string::npos) throw std::runtime_error("no cell in " + kit_liberty);
  return text.substr(0, first_cell + 1) + "}\n";
}

std::string without_line(const std::string &text, const std::string &start) {
  std::size_t begin = text.find("\n  " + start);
  if (begin == std::string::npos) throw std::runtime_error("no line starting with " + start);
  std::size_t end = text.find('\n', begin + 1);
  return text.substr(0, begin) + text.substr(end);
}

std::string replace_line(const std::string &text, const std::string &start, const std::string &line) {
  std::size_t begin = text.find("\n  " + start);
  if (begin == std::string::npos) throw std::runtime_error("no line starting with " + start);
  std::size_t end = text.find('\n', begin + 1);
  return text.substr(0, begin + 1) + "  " + line + text.substr(end);
}

void expect_header_error(const std::string &text, const std::vector<std::string> &parts) {
  TempFile file(text);
  try {
    read_kit_header(file.path());
    ADD_FAILURE() << "no error, expected one naming " << parts.front();
  } catch (const std::runtime_error &error) {
    std::string message = error.what();
    EXPECT_NE(message.find(file.path()), std::string::npos) << message;
    for (const std::string &part : parts)
      EXPECT_NE(message.find(part), std::string::npos) << "'" << part << "' not in: " << message;
  }
}

const char *const header_attributes[] = {
    "input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
    "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall", "slew_derate_from_library",
    "time_unit", "capacitive_load_unit", "voltage_unit", "current_unit", "leakage_power_unit",
    "pulling_resistance_unit", "nom_process", "nom_temperature", "nom_voltage"};

TEST(KitHeader, ReadsEveryFieldOfTheKit) {
  KitHeader header = read_kit_header(kit_liberty);
  EXPECT_EQ(header.path, kit_liberty);
  EXPECT_EQ(header.library_name, "sg13g2_stdcell_typ_1p20V_25C");

  EXPECT_DOUBLE_EQ(header.input_threshold_rise, 0.5);
  EXPECT_DOUBLE_EQ(header.input_threshold_fall, 0.5);
  EXPECT_DOUBLE_EQ(header.output_threshold_rise, 0.5);
  EXPECT_DOUBLE_EQ(header.output_threshold_fall, 0.5);
  EXPECT_DOUBLE_EQ(header.slew_lower_rise, 0.2);
  EXPECT_DOUBLE_EQ(header.slew_lower_fall, 0.2);
  EXPECT_DOUBLE_EQ(header.slew_upper_rise, 0.8);
  EXPECT_DOUBLE_EQ(header.slew_upper_fall, 0.8);
  EXPECT_DOUBLE_EQ(header.slew_derate, 1.0);

  EXPECT_EQ(header.time_unit.text, "1ns");
  EXPECT_DOUBLE_EQ(header.time_unit.si, 1e-9);
  EXPECT_EQ(header.capacitive_load_unit.text, "1,pf");
  EXPECT_DOUBLE_EQ(header.capacitive_load_unit.si, 1e-12);
  EXPECT_EQ(header.voltage_unit.text, "1V");
  EXPECT_DOUBLE_EQ(header.voltage_unit.si, 1.0);
  EXPECT_EQ(header.current_unit.text, "1uA");
  EXPECT_DOUBLE_EQ(header.current_unit.si, 1e-6);
  EXPECT_EQ(header.leakage_power_unit.text, "1pW");
  EXPECT_DOUBLE_EQ(header.leakage_power_unit.si, 1e-12);
  EXPECT_EQ(header.pulling_resistance_unit.text, "1kohm");
  EXPECT_DOUBLE_EQ(header.pulling_resistance_unit.si, 1e3);

  EXPECT_DOUBLE_EQ(header.nom_process, 1.0);
  EXPECT_DOUBLE_EQ(header.nom_temperature, 25.0);
  EXPECT_DOUBLE_EQ(header.nom_voltage, 1.2);

  EXPECT_EQ(header.template_name, "TIMING_DELAY_7x7ds1");
  ASSERT_EQ(header.index_1.size(), 7u);
  EXPECT_DOUBLE_EQ(header.index_1.front(), 0.0186e-9);
  EXPECT_DOUBLE_EQ(header.index_1.back(), 2.5074e-9);
  ASSERT_EQ(header.index_2.size(), 7u);
  EXPECT_DOUBLE_EQ(header.index_2.front(), 0.001e-12);
  EXPECT_DOUBLE_EQ(header.index_2.back(), 0.3e-12);
}

TEST(KitHeader, MissingFileThrows) {
  EXPECT_THROW(read_kit_header("/opt/pdk/nokit/libs.ref/nokit.lib"), std::runtime_error);
}

TEST(KitHeader, EachMissingAttributeIsNamed) {
  std::string text = kit_header_text();
  for (const char *name : header_attributes) {
    SCOPED_TRACE(name);
    expect_header_error(without_line(text, std::string(name) + " "), {name, "missing"});
  }
}

TEST(KitHeader, MissingTemplateIsNamed) {
  TempFile file(kit_header_text());
  try {
    read_kit_header(file.path(), "TIMING_DELAY_9x9ds1");
    FAIL() << "a missing template was accepted";
  } catch (const std::runtime_error &error) {
    std::string message = error.what();
    EXPECT_NE(message.find("TIMING_DELAY_9x9ds1"), std::string::npos) << message;
    EXPECT_NE(message.find(file.path()), std::string::npos) << message;
  }
}

TEST(KitHeader, GarbledGroupNamesFileAndLine) {
  std::string text = kit_header_text();

  // a group whose opening brace was typed the wrong way round, on line 61 of the copy
  std::string reversed = replace_line(text, "wire_load (\"Zero\")", "wire_load (\"Zero\") }");
  expect_header_error(reversed, {":61:", "wire_load"});

  // one '}' too many after the library group
  std::size_t lines = std::count(text.begin(), text.end(), '\n');
  expect_header_error(text + "}\n", {":" + std::to_string(lines + 1) + ":", "'}'"});

  // the library group left open
  std::string open = text.substr(0, text.rfind('}'));
  expect_header_error(open, {":19:", "library", "not closed"});
}

TEST(KitHeader, GarbledValuesAreNamed) {
  std::string text = kit_header_text();
  expect_header_error(replace_line(text, "nom_voltage ", "nom_voltage : 1.2V;"), {"nom_voltage"});
  expect_header_error(replace_line(text, "input_threshold_pct_rise ", "input_threshold_pct_rise : fifty;"),
                      {"input_threshold_pct_rise"});
  expect_header_error(replace_line(text, "time_unit ", "time_unit : \"1xs\";"), {"time_unit"});
  expect_header_error(replace_line(text, "time_unit ", "time_unit : \"1nV\";"), {"time_unit"});
  expect_header_error(replace_line(text, "time_unit ", "time_unit : \"ns\";"), {"time_unit"});
  expect_header_error(replace_line(text, "capacitive_load_unit ", "capacitive_load_unit (1,pF,x);"),
                      {"capacitive_load_unit"});
  expect_header_error(replace_line(text, "capacitive_load_unit ", "capacitive_load_unit : \"1pf\";"),
                      {"capacitive_load_unit"});
  expect_header_error(replace_line(text, "pulling_resistance_unit ", "pulling_resistance_unit : \"1Mohm\";"),
                      {"pulling_resistance_unit"});
  expect_header_error(text + "time_unit : \"1ns\";\n", {"time_unit", "outside"});
  expect_header_error(replace_line(text, "nom_process ", "nom_process : 1;\n  nom_process : 2;"),
                      {"nom_process", "twice"});
}

TEST(KitHeader, ThresholdLimits) {
  std::string text = kit_header_text();

  // just past each end of (0, 100) percent
  expect_header_error(replace_line(text, "input_threshold_pct_fall ", "input_threshold_pct_fall : 0;"),
                      {"input_threshold_pct_fall"});
  expect_header_error(replace_line(text, "output_threshold_pct_rise ", "output_threshold_pct_rise : 100;"),
                      {"output_threshold_pct_rise"});

  // slew thresholds equal, then in the wrong order
  std::string equal = replace_line(text, "slew_upper_threshold_pct_rise ", "slew_upper_threshold_pct_rise : 20;");
  expect_header_error(equal, {"slew_upper_threshold_pct_rise"});
  std::string swapped = replace_line(text, "slew_lower_threshold_pct_fall ", "slew_lower_threshold_pct_fall : 80;");
  swapped = replace_line(swapped, "slew_upper_threshold_pct_fall ", "slew_upper_threshold_pct_fall : 20;");
  expect_header_error(swapped, {"slew_upper_threshold_pct_fall"});

  expect_header_error(replace_line(text, "slew_derate_from_library ", "slew_derate_from_library : 1.01;"),
                      {"slew_derate_from_library"});
  expect_header_error(replace_line(text, "slew_derate_from_library ", "slew_derate_from_library : 0;"),
                      {"slew_derate_from_library"});
}

TEST(KitHeader, TemplateAxesAreChecked) {
  std::string text = kit_header_text();
  std::string swapped = text;
  std::size_t at = swapped.find("lu_table_template (TIMING_DELAY_7x7ds1)");
  ASSERT_NE(at, std::string::npos);
  std::size_t variable = swapped.find("variable_1 : input_net_transition", at);
  swapped.replace(variable, 33, "variable_1 : total_output_net_capacitance");
  expect_header_error(swapped, {"TIMING_DELAY_7x7ds1", "variable_1"});

  std::string descending = text;
  std::size_t index = descending.find("index_2", at);
  std::size_t end = descending.find(';', index);
  descending.replace(index, end - index, "index_2 (\"0.3, 0.001\")");
  expect_header_error(descending, {"TIMING_DELAY_7x7ds1", "index_2"});
}

// Every value differs from the kit's, so none of them can come from a constant.
TEST(KitHeader, OtherValuesAreReadBack) {
  TempFile file(
      "library (other_lib) {\n"
      "  delay_model : table_lookup;\n"
      "  capacitive_load_unit (1,ff);\n"
      "  current_unit : \"1mA\";\n"
      "  leakage_power_unit : \"1nW\";\n"
      "  pulling_resistance_unit : \"1ohm\";\n"
      "  time_unit : \"1ps\";\n"
      "  voltage_unit : \"1mV\";\n"
      "  input_threshold_pct_fall : 45;\n"
      "  input_threshold_pct_rise : 55;\n"
      "  nom_process : 1.1;\n"
      "  nom_temperature : -40;\n"
      "  nom_voltage : 1320;\n"
      "  output_threshold_pct_fall : 40;\n"
      "  output_threshold_pct_rise : 60;\n"
      "  slew_derate_from_library : 0.5;\n"
      "  slew_lower_threshold_pct_fall : 30;\n"
      "  slew_lower_threshold_pct_rise : 30;\n"
      "  slew_upper_threshold_pct_fall : 70;\n"
      "  slew_upper_threshold_pct_rise : 70;\n"
      "  lu_table_template (delay_3x2) {\n"
      "    variable_1 : input_net_transition;\n"
      "    variable_2 : total_output_net_capacitance;\n"
      "    index_1 (\"5, 50, 500\");\n"
      "    index_2 (\"1, 20\");\n"
      "  }\n"
      "}\n");

  KitHeader header = read_kit_header(file.path(), "delay_3x2");
  EXPECT_EQ(header.library_name, "other_lib");
  EXPECT_DOUBLE_EQ(header.input_threshold_rise, 0.55);
  EXPECT_DOUBLE_EQ(header.input_threshold_fall, 0.45);
  EXPECT_DOUBLE_EQ(header.output_threshold_rise, 0.6);
  EXPECT_DOUBLE_EQ(header.output_threshold_fall, 0.4);
  EXPECT_DOUBLE_EQ(header.slew_lower_rise, 0.3);
  EXPECT_DOUBLE_EQ(header.slew_lower_fall, 0.3);
  EXPECT_DOUBLE_EQ(header.slew_upper_rise, 0.7);
  EXPECT_DOUBLE_EQ(header.slew_upper_fall, 0.7);
  EXPECT_DOUBLE_EQ(header.slew_derate, 0.5);

  EXPECT_EQ(header.time_unit.text, "1ps");
  EXPECT_DOUBLE_EQ(header.time_unit.si, 1e-12);
  EXPECT_EQ(header.capacitive_load_unit.text, "1,ff");
  EXPECT_DOUBLE_EQ(header.capacitive_load_unit.si, 1e-15);
  EXPECT_DOUBLE_EQ(header.voltage_unit.si, 1e-3);
  EXPECT_DOUBLE_EQ(header.current_unit.si, 1e-3);
  EXPECT_DOUBLE_EQ(header.leakage_power_unit.si, 1e-9);
  EXPECT_DOUBLE_EQ(header.pulling_resistance_unit.si, 1.0);

  EXPECT_DOUBLE_EQ(header.nom_process, 1.1);
  EXPECT_DOUBLE_EQ(header.nom_temperature, -40);
  EXPECT_DOUBLE_EQ(header.nom_voltage, 1320);

  EXPECT_EQ(header.template_name, "delay_3x2");
  ASSERT_EQ(header.index_1.size(), 3u);
  EXPECT_DOUBLE_EQ(header.index_1[0], 5e-12);
  EXPECT_DOUBLE_EQ(header.index_1[2], 500e-12);
  ASSERT_EQ(header.index_2.size(), 2u);
  EXPECT_DOUBLE_EQ(header.index_2[0], 1e-15);
  EXPECT_DOUBLE_EQ(header.index_2[1], 20e-15);
}

TEST(KitHeader, UnitPrefixes) {
  std::string text = kit_header_text();
  const std::pair<std::string, double> time_units[] = {
      {"1fs", 1e-15}, {"1ps", 1e-12}, {"10ps", 1e-11}, {"100ps", 1e-10}, {"1ns", 1e-9}, {"1us", 1e-6},
      {"1ms", 1e-3}, {"1s", 1.0}};
  for (const auto &[unit, si] : time_units) {
    SCOPED_TRACE(unit);
    TempFile file(replace_line(text, "time_unit ", "time_unit : \"" + unit + "\";"));
    EXPECT_DOUBLE_EQ(read_kit_header(file.path()).time_unit.si, si);
  }

  const std::pair<std::string, double> current_units[] = {{"1A", 1.0}, {"1mA", 1e-3}, {"1uA", 1e-6}, {"1nA", 1e-9}};
  for (const auto &[unit, si] : current_units) {
    SCOPED_TRACE(unit);
    TempFile file(replace_line(text, "current_unit ", "current_unit : \"" + unit + "\";"));
    EXPECT_DOUBLE_EQ(read_kit_header(file.path()).current_unit.si, si);
  }

  const std::pair<std::string, double> power_units[] = {
      {"1W", 1.0}, {"1mW", 1e-3}, {"1uW", 1e-6}, {"1nW", 1e-9}, {"1pW", 1e-12}};
  for (const auto &[unit, si] : power_units) {
    SCOPED_TRACE(unit);
    TempFile file(replace_line(text, "leakage_power_unit ", "leakage_power_unit : \"" + unit + "\";"));
    EXPECT_DOUBLE_EQ(read_kit_header(file.path()).leakage_power_unit.si, si);
  }

  TempFile volt(replace_line(text, "voltage_unit ", "voltage_unit : \"1mV\";"));
  EXPECT_DOUBLE_EQ(read_kit_header(volt.path()).voltage_unit.si, 1e-3);
  TempFile ohm(replace_line(text, "pulling_resistance_unit ", "pulling_resistance_unit : \"1ohm\";"));
  EXPECT_DOUBLE_EQ(read_kit_header(ohm.path()).pulling_resistance_unit.si, 1.0);
}

TEST(KitLoadAxis, EndsAtTheCellsLoadLimit) {
  std::vector<double> buf_8 = kit_load_axis(kit_liberty, "sg13g2_buf_8");
  ASSERT_EQ(buf_8.size(), 7u);
  EXPECT_DOUBLE_EQ(buf_8.back(), 2.4e-12);

  std::vector<double> a21oi_2 = kit_load_axis(kit_liberty, "sg13g2_a21oi_2");
  ASSERT_FALSE(a21oi_2.empty());
  EXPECT_DOUBLE_EQ(a21oi_2.back(), 0.6e-12);

  std::vector<double> inv_1 = kit_load_axis(kit_liberty, "sg13g2_inv_1");
  ASSERT_FALSE(inv_1.empty());
  EXPECT_DOUBLE_EQ(inv_1.back(), 0.3e-12);
  EXPECT_DOUBLE_EQ(inv_1.front(), 0.001e-12);
}

TEST(KitLoadAxis, AbsentCellIsEmpty) {
  EXPECT_TRUE(kit_load_axis(kit_liberty, "sg13g2_absent_1").empty());
  EXPECT_THROW(kit_load_axis("/opt/pdk/nokit/libs.ref/nokit.lib", "sg13g2_inv_1"), std::runtime_error);
}

TEST(KitLoadAxis, CellWithoutCellRiseThrows) {
  TempFile file(
      "library (other_lib) {\n"
      "  capacitive_load_unit (1,ff);\n"
      "  cell (tie) {\n"
      "    pin (Y) { direction : \"output\"; }\n"
      "  }\n"
      "}\n");
  try {
    kit_load_axis(file.path(), "tie");
    FAIL() << "a cell without cell_rise gave a load axis";
  } catch (const std::runtime_error &error) {
    EXPECT_NE(std::string(error.what()).find("tie"), std::string::npos) << error.what();
    EXPECT_NE(std::string(error.what()).find(file.path()), std::string::npos) << error.what();
  }
}

}  // namespace
}  // namespace pecan

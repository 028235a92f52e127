#pragma once

#include <map>
#include <string>
#include <vector>

namespace pecan {

// One tagged line printed by a deck: "TAG f1 f2 ...". A field that ngspice
// left empty or printed as something not a number is not a value.
struct Tagged {
  std::string tag;
  std::vector<std::string> fields;
  int line = 0;
};

std::vector<Tagged> tagged_lines(const std::string &output, const std::string &tag);

// Parses a number field; returns false for an empty or garbled field.
bool parse_field(const std::string &field, double &value);

}  // namespace pecan

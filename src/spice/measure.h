#pragma once

#include <map>
#include <string>
#include <vector>

#include "text/text.h"

namespace pecan {

// One tagged line printed by a deck: "TAG f1 f2 ...". A field that ngspice
// left empty or printed as something not a number is not a value.
struct Tagged {
  std::string tag;
  std::vector<std::string> fields;
  int line = 0;
};

std::vector<Tagged> tagged_lines(const std::string &output, const std::string &tag);


}  // namespace pecan

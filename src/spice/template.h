#pragma once

#include <map>
#include <string>

#include "text/text.h"

namespace pecan {

// Replaces every {{name}} in text. A name without a value, or a value that is
// never used, throws std::runtime_error naming it and origin.
std::string fill_template(const std::string &text,
                          const std::map<std::string, std::string> &values,
                          const std::string &origin);


}  // namespace pecan

#pragma once

#include <string>

namespace pecan {

// Cell area in um2 from the SIZE statement of a LEF macro. Throws
// std::runtime_error when the file, the macro or its SIZE is missing.
double lef_cell_area(const std::string &lef_path, const std::string &cell);

}  // namespace pecan

#pragma once

#include <ostream>
#include <string>

#include "liberty/library.h"

namespace pecan {

// Writes Liberty in the kit's units (time_unit, capacitive_load_unit of the
// header) with six significant digits. The first comment says the file is
// generated and names generated_by.
void write_liberty(const LibraryData &library, std::ostream &out);
void write_liberty_file(const LibraryData &library, const std::string &path);

}  // namespace pecan

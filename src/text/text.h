// The ground floor's file and number readers, which every reader of the
// project (Liberty, SPEF, Magic's files, SPICE output) shares.
#pragma once

#include <string>

namespace pecan {

std::string read_text_file(const std::string &path);   // throws when unreadable
void write_text_file(const std::string &path, const std::string &text);  // makes parent folders
std::string trim(const std::string &text);   // without leading and trailing blanks and line ends

// Parses a number field; returns false for an empty or garbled field.
bool parse_field(const std::string &field, double &value);

}  // namespace pecan

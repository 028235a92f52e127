// A small Liberty reader: groups, simple attributes and complex attributes,
// enough for the kit header, its templates and the cells' index axes.
#pragma once

#include <string>
#include <vector>

namespace pecan::liberty {

struct Attribute {
  std::string name;
  std::vector<std::string> values;  // one for "name : value;", several for "name (a, b);"
  bool complex = false;
  int line = 0;
};

struct Group {
  std::string type;                 // library, cell, pin, lu_table_template ...
  std::vector<std::string> names;   // the group's arguments, unquoted
  std::vector<Attribute> attributes;
  std::vector<Group> groups;
  int line = 0;

  const Attribute *attribute(const std::string &name) const;
  const Group *group(const std::string &type, const std::string &name) const;
  std::vector<const Group *> groups_of(const std::string &type) const;
};

// Parses a whole file. Throws std::runtime_error naming the file and line on
// a syntax error (unbalanced braces, a missing semicolon, an unterminated string).
Group parse_file(const std::string &path);
Group parse_text(const std::string &text, const std::string &origin);

// Splits a quoted list such as "0.001, 0.0234" into numbers. Throws
// std::runtime_error naming origin on a token that is not a number.
std::vector<double> parse_number_list(const std::string &text, const std::string &origin);

}  // namespace pecan::liberty

#include "project/pending.h"

#include <fnmatch.h>

#include <algorithm>
#include <regex>
#include <sstream>
#include <stdexcept>

#include "text/text.h"

namespace pecan {

namespace {

std::vector<std::string> split_key(const std::string &key) {
  std::vector<std::string> parts;
  std::size_t start = 0;
  // NAME:CHECK:ITEM, where ITEM may hold further colons
  for (int k = 0; k < 2; ++k) {
    std::size_t colon = key.find(':', start);
    if (colon == std::string::npos)
      break;
    parts.push_back(key.substr(start, colon - start));
    start = colon + 1;
  }
  parts.push_back(key.substr(start));
  return parts;
}

}  // namespace

std::vector<PendingRow> read_pending(const std::string &text, const std::string &origin) {
  std::vector<PendingRow> rows;
  std::istringstream in(text);
  std::string line;
  int number = 0;
  while (std::getline(in, line)) {
    ++number;
    std::string body = trim(line);
    if (body.empty() || body[0] == '#')
      continue;
    std::size_t gap = body.find_first_of(" \t");
    if (gap == std::string::npos || trim(body.substr(gap)).empty())
      throw std::runtime_error(origin + ":" + std::to_string(number) + ": row '" + body + "' has no reason");
    rows.push_back({body.substr(0, gap), trim(body.substr(gap)), number});
  }
  return rows;
}

namespace {

// One [[TABLE]] of a TOML file: its name and the keys it sets.
struct TableEntry {
  std::string name;
  std::vector<std::string> keys;
};

// Every [[table]] entry of a TOML text, in order. An entry without a name
// throws, naming origin and the entry's line.
std::vector<TableEntry> table_entries(const std::string &toml_text, const std::string &origin,
                                      const std::string &table) {
  std::vector<TableEntry> entries;
  std::istringstream in(toml_text);
  std::string line;
  int number = 0, entry_line = 0;
  bool inside = false;
  static const std::regex name_line(R"(^\s*name\s*=\s*"([^"]*)\"\s*(#.*)?$)");
  static const std::regex key_line(R"(^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=.*$)");
  auto close = [&]() {
    if (inside && entries.back().name.empty())
      throw std::runtime_error(origin + ":" + std::to_string(entry_line) + ": [[" + table + "]] has no name");
  };
  while (std::getline(in, line)) {
    ++number;
    std::string body = trim(line);
    if (!body.empty() && body[0] == '[') {
      close();
      inside = body == "[[" + table + "]]";
      entry_line = number;
      if (inside)
        entries.push_back({});
      continue;
    }
    std::smatch match;
    if (!inside)
      continue;
    if (std::regex_match(body, match, name_line))
      entries.back().name = match[1];
    else if (std::regex_match(body, match, key_line))
      entries.back().keys.push_back(match[1]);
  }
  close();
  return entries;
}

}  // namespace

std::vector<std::string> spec_rows(const std::string &toml_text, const std::string &origin) {
  std::vector<std::string> names;
  for (const TableEntry &entry : table_entries(toml_text, origin, "spec"))
    names.push_back(entry.name);
  return names;
}

std::vector<CornerEntry> corner_entries(const std::string &toml_text, const std::string &origin) {
  std::vector<CornerEntry> corners;
  for (const TableEntry &entry : table_entries(toml_text, origin, "corner")) {
    bool has_lib = std::find(entry.keys.begin(), entry.keys.end(), "lib") != entry.keys.end();
    corners.push_back({entry.name, has_lib});
  }
  return corners;
}

std::vector<std::string> unlisted_corners(const std::vector<CornerEntry> &specification,
                                          const std::vector<CornerEntry> &configuration,
                                          const std::vector<PendingRow> &rows) {
  std::vector<std::string> messages;
  for (const CornerEntry &corner : specification) {
    bool built = false;
    for (const CornerEntry &configured : configuration)
      built = built || (configured.name == corner.name && configured.has_lib);
    bool listed = false;
    for (const PendingRow &row : rows)
      listed = listed || row.key == "plan:r3:corner_" + corner.name;
    if (!built && !listed)
      messages.push_back("corner " + corner.name + " has no lib and no pending row plan:r3:corner_" + corner.name);
  }
  for (const CornerEntry &configured : configuration) {
    bool known = false;
    for (const CornerEntry &corner : specification)
      known = known || corner.name == configured.name;
    if (!known)
      messages.push_back("corner " + configured.name + " is configured but not in the specification");
  }
  return messages;
}

std::vector<std::string> forbidden_rows(const std::vector<PendingRow> &rows, const std::vector<std::string> &specs) {
  std::vector<std::string> messages;
  for (const PendingRow &row : rows) {
    std::vector<std::string> parts = split_key(row.key);
    if (parts.size() < 2)
      continue;
    const std::string &check = parts[1];
    std::string item = parts.size() > 2 ? parts[2] : "";
    std::string where = "line " + std::to_string(row.line) + ": " + row.key;
    if (check == "arcs" || check == "reference" || check == "rebuilt") {
      messages.push_back(where + " names the accuracy check '" + check + "'");
      continue;
    }
    if (check != "spec")
      continue;
    if (item.empty() || item == "*") {
      messages.push_back(where + " names every [[spec]] row");
      continue;
    }
    std::string row_name = item.substr(0, item.find('/'));
    for (const std::string &spec : specs)
      if (fnmatch(row_name.c_str(), spec.c_str(), 0) == 0)
        messages.push_back(where + " names the configured [[spec]] row '" + spec + "'");
  }
  return messages;
}

}  // namespace pecan

#include "spice/template.h"

#include <filesystem>
#include <set>
#include <stdexcept>

namespace pecan {


namespace {

bool is_name_char(char c) {
  return (c >= 'a' && c <= 'z') || (c >= 'A' && c <= 'Z') || (c >= '0' && c <= '9') || c == '_';
}

std::string where(const std::string &origin, int line) {
  return origin + ":" + std::to_string(line);
}

}  // namespace

std::string fill_template(const std::string &text,
                          const std::map<std::string, std::string> &values,
                          const std::string &origin) {
  std::string filled;
  filled.reserve(text.size());
  std::set<std::string> used;
  int line = 1;
  size_t pos = 0;

  while (pos < text.size()) {
    size_t open = text.find("{{", pos);
    size_t stop = open == std::string::npos ? text.size() : open;
    for (size_t i = pos; i < stop; ++i)
      if (text[i] == '\n')
        ++line;
    filled.append(text, pos, stop - pos);
    if (open == std::string::npos)
      break;

    size_t close = text.find("}}", open + 2);
    size_t newline = text.find('\n', open + 2);
    if (close == std::string::npos || (newline != std::string::npos && newline < close))
      throw std::runtime_error(where(origin, line) + ": unterminated placeholder '{{'");
    std::string name = text.substr(open + 2, close - open - 2);
    if (name.empty())
      throw std::runtime_error(where(origin, line) + ": empty placeholder '{{}}'");
    for (char c : name)
      if (!is_name_char(c))
        throw std::runtime_error(where(origin, line) + ": malformed placeholder '{{" + name + "}}'");

    auto value = values.find(name);
    if (value == values.end())
      throw std::runtime_error(where(origin, line) + ": placeholder '{{" + name + "}}' has no value");
    filled += value->second;
    used.insert(name);
    pos = close + 2;
  }

  for (const auto &[name, value] : values)
    if (!used.count(name))
      throw std::runtime_error(origin + ": value '" + name + "' is never used");
  return filled;
}

}  // namespace pecan

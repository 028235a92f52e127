#include "spice/measure.h"

#include <cctype>
#include <charconv>
#include <cmath>
#include <sstream>

namespace pecan {

std::vector<Tagged> tagged_lines(const std::string &output, const std::string &tag) {
  std::vector<Tagged> found;
  std::istringstream in(output);
  std::string text;
  int line = 0;
  while (std::getline(in, text)) {
    ++line;
    std::istringstream words(text);
    std::string first;
    if (!(words >> first) || first != tag)
      continue;
    Tagged tagged;
    tagged.tag = tag;
    tagged.line = line;
    std::string field;
    while (words >> field)
      tagged.fields.push_back(field);
    found.push_back(std::move(tagged));
  }
  return found;
}

bool parse_field(const std::string &field, double &value) {
  // Accept exactly [sign] digits [. digits] [e|E [sign] digits]. A plain
  // strtod would also take "nan", "inf", hex floats and leading blanks.
  size_t i = 0, n = field.size();
  if (i < n && (field[i] == '+' || field[i] == '-'))
    ++i;
  size_t mantissa_digits = 0;
  while (i < n && std::isdigit(static_cast<unsigned char>(field[i]))) {
    ++i;
    ++mantissa_digits;
  }
  if (i < n && field[i] == '.') {
    ++i;
    while (i < n && std::isdigit(static_cast<unsigned char>(field[i]))) {
      ++i;
      ++mantissa_digits;
    }
  }
  if (mantissa_digits == 0)
    return false;
  if (i < n && (field[i] == 'e' || field[i] == 'E')) {
    ++i;
    if (i < n && (field[i] == '+' || field[i] == '-'))
      ++i;
    size_t exponent_digits = 0;
    while (i < n && std::isdigit(static_cast<unsigned char>(field[i]))) {
      ++i;
      ++exponent_digits;
    }
    if (exponent_digits == 0)
      return false;
  }
  if (i != n)
    return false;

  // from_chars takes no leading '+' and ignores the locale
  size_t start = field[0] == '+' ? 1 : 0;
  double parsed = 0;
  auto result = std::from_chars(field.data() + start, field.data() + n, parsed);
  if (result.ec != std::errc() || result.ptr != field.data() + n || !std::isfinite(parsed))
    return false;
  value = parsed;
  return true;
}

}  // namespace pecan

#include "spice/measure.h"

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

}  // namespace pecan

#include "liberty/lef.h"

#include <charconv>
#include <cmath>
#include <fstream>
#include <stdexcept>
#include <vector>

namespace pecan {

namespace {

struct Word {
  std::string text;
  int line = 0;
};

// LEF is a stream of blank-separated words; ';' ends a statement even when
// it touches the word before it, '#' starts a comment and quoted strings are
// kept whole so that an END inside one is not taken for a keyword.
std::vector<Word> read_words(const std::string &path) {
  std::ifstream in(path);
  if (!in) throw std::runtime_error(path + ": cannot open LEF file");

  std::vector<Word> words;
  std::string line;
  int number = 0;
  while (std::getline(in, line)) {
    ++number;
    std::size_t pos = 0;
    while (pos < line.size()) {
      char c = line[pos];
      if (c == ' ' || c == '\t' || c == '\r') {
        ++pos;
      } else if (c == '#') {
        break;
      } else if (c == ';') {
        words.push_back({";", number});
        ++pos;
      } else if (c == '"') {
        std::size_t close = line.find('"', pos + 1);
        if (close == std::string::npos)
          throw std::runtime_error(path + ":" + std::to_string(number) + ": quoted string is not closed");
        words.push_back({line.substr(pos, close + 1 - pos), number});
        pos = close + 1;
      } else {
        std::size_t start = pos;
        while (pos < line.size() && line[pos] != ' ' && line[pos] != '\t' && line[pos] != '\r' && line[pos] != ';')
          ++pos;
        words.push_back({line.substr(start, pos - start), number});
      }
    }
  }
  if (in.bad()) throw std::runtime_error(path + ": read error");
  return words;
}

bool parse_length(const std::string &text, double &value) {
  auto [end, error] = std::from_chars(text.data(), text.data() + text.size(), value);
  return error == std::errc() && end == text.data() + text.size() && !text.empty() && std::isfinite(value) &&
         value > 0;
}

}  // namespace

double lef_cell_area(const std::string &lef_path, const std::string &cell) {
  std::vector<Word> words = read_words(lef_path);

  std::size_t i = 0;
  while (i + 1 < words.size() && !(words[i].text == "MACRO" && words[i + 1].text == cell)) ++i;
  if (i + 1 >= words.size()) throw std::runtime_error(lef_path + ": no MACRO " + cell);
  int macro_line = words[i].line;

  for (i += 2; i < words.size(); ++i) {
    if (words[i].text == "END" && i + 1 < words.size() && words[i + 1].text == cell)
      throw std::runtime_error(lef_path + ":" + std::to_string(macro_line) + ": MACRO " + cell + " has no SIZE");
    if (words[i].text != "SIZE") continue;

    double width = 0, height = 0;
    bool good = i + 4 < words.size() && parse_length(words[i + 1].text, width) && words[i + 2].text == "BY" &&
                parse_length(words[i + 3].text, height) && words[i + 4].text == ";";
    if (!good)
      throw std::runtime_error(lef_path + ":" + std::to_string(words[i].line) + ": SIZE of MACRO " + cell +
                               " is not of the form SIZE <width> BY <height> ;");
    return width * height;
  }
  throw std::runtime_error(lef_path + ":" + std::to_string(macro_line) + ": MACRO " + cell +
                           " is not closed by END " + cell);
}

}  // namespace pecan

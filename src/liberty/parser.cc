// A hand-written lexer and recursive-descent parser for Liberty. The whole
// file is read into memory and tokenised on the fly; every token keeps its
// line so that errors can point at it. parse_text returns a root group with
// an empty type whose children are the file's top-level statements (for a
// Liberty file, the single library group).
#include "liberty/parser.h"

#include <charconv>
#include <cmath>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace pecan::liberty {

const Attribute *Group::attribute(const std::string &name) const {
  for (const Attribute &attribute : attributes)
    if (attribute.name == name) return &attribute;
  return nullptr;
}

const Group *Group::group(const std::string &type, const std::string &name) const {
  for (const Group &child : groups)
    if (child.type == type && !child.names.empty() && child.names.front() == name) return &child;
  return nullptr;
}

std::vector<const Group *> Group::groups_of(const std::string &type) const {
  std::vector<const Group *> found;
  for (const Group &child : groups)
    if (child.type == type) found.push_back(&child);
  return found;
}

namespace {

enum class TokenKind { word, string, symbol, end };

struct Token {
  TokenKind kind = TokenKind::end;
  std::string text;
  int line = 0;
};

bool is_symbol(char c) {
  return c == '{' || c == '}' || c == '(' || c == ')' || c == ':' || c == ';' || c == ',';
}

bool is_blank(char c) { return c == ' ' || c == '\t' || c == '\r' || c == '\n' || c == '\f' || c == '\v'; }

class Lexer {
 public:
  Lexer(const std::string &text, const std::string &origin) : text_(text), origin_(origin) {}

  [[noreturn]] void fail(int line, const std::string &message) const {
    throw std::runtime_error(origin_ + ":" + std::to_string(line) + ": " + message);
  }

  Token next() {
    skip_blank();
    Token token;
    token.line = line_;
    if (pos_ >= text_.size()) return token;

    char c = text_[pos_];
    if (is_symbol(c)) {
      token.kind = TokenKind::symbol;
      token.text = std::string(1, c);
      ++pos_;
      return token;
    }
    if (c == '"') {
      token.kind = TokenKind::string;
      token.text = read_string();
      return token;
    }

    token.kind = TokenKind::word;
    std::size_t start = pos_;
    while (pos_ < text_.size() && !ends_word()) ++pos_;
    token.text = text_.substr(start, pos_ - start);
    return token;
  }

 private:
  bool ends_word() const {
    char c = text_[pos_];
    if (is_blank(c) || is_symbol(c) || c == '"' || c == '\\') return true;
    return c == '/' && pos_ + 1 < text_.size() && (text_[pos_ + 1] == '*' || text_[pos_ + 1] == '/');
  }

  // A backslash, optional trailing blanks and a newline join two lines.
  bool skip_continuation() {
    std::size_t look = pos_ + 1;
    while (look < text_.size() && (text_[look] == ' ' || text_[look] == '\t' || text_[look] == '\r')) ++look;
    if (look < text_.size() && text_[look] != '\n') return false;
    pos_ = look < text_.size() ? look + 1 : look;
    if (look < text_.size()) ++line_;
    return true;
  }

  void skip_blank() {
    while (pos_ < text_.size()) {
      char c = text_[pos_];
      if (c == '\n') {
        ++line_;
        ++pos_;
      } else if (is_blank(c)) {
        ++pos_;
      } else if (c == '\\') {
        if (!skip_continuation()) fail(line_, "stray backslash outside a line continuation");
      } else if (c == '/' && pos_ + 1 < text_.size() && text_[pos_ + 1] == '*') {
        int start_line = line_;
        std::size_t close = text_.find("*/", pos_ + 2);
        if (close == std::string::npos) fail(start_line, "comment is not closed before the end of the file");
        for (std::size_t i = pos_; i < close; ++i)
          if (text_[i] == '\n') ++line_;
        pos_ = close + 2;
      } else if (c == '/' && pos_ + 1 < text_.size() && text_[pos_ + 1] == '/') {
        while (pos_ < text_.size() && text_[pos_] != '\n') ++pos_;
      } else {
        return;
      }
    }
  }

  std::string read_string() {
    int start_line = line_;
    std::string value;
    ++pos_;
    while (true) {
      if (pos_ >= text_.size()) fail(start_line, "quoted string is not closed before the end of the file");
      char c = text_[pos_];
      if (c == '"') {
        ++pos_;
        return value;
      }
      if (c == '\\' && skip_continuation()) continue;
      if (c == '\n') ++line_;
      value += c;
      ++pos_;
    }
  }

  const std::string &text_;
  const std::string &origin_;
  std::size_t pos_ = 0;
  int line_ = 1;
};

class Parser {
 public:
  Parser(const std::string &text, const std::string &origin) : lexer_(text, origin) {}

  Group parse() {
    Group root;
    parse_body(root, true);
    return root;
  }

 private:
  static std::string describe(const Token &token) {
    if (token.kind == TokenKind::end) return "the end of the file";
    if (token.kind == TokenKind::string) return "\"" + token.text + "\"";
    return "'" + token.text + "'";
  }

  static bool is(const Token &token, char symbol) {
    return token.kind == TokenKind::symbol && token.text[0] == symbol;
  }

  void parse_body(Group &group, bool top) {
    while (true) {
      Token token = lexer_.next();
      if (token.kind == TokenKind::end) {
        if (!top)
          lexer_.fail(group.line, "group " + group.type + " is not closed (no matching '}' before the end of the file)");
        return;
      }
      if (is(token, '}')) {
        if (top) lexer_.fail(token.line, "unexpected '}' with no open group");
        return;
      }
      if (token.kind != TokenKind::word)
        lexer_.fail(token.line, "expected an attribute or group name, found " + describe(token));
      parse_statement(group, token);
    }
  }

  void parse_statement(Group &group, const Token &name) {
    Token token = lexer_.next();

    // simple attribute
    if (is(token, ':')) {
      Token value = lexer_.next();
      if (value.kind != TokenKind::word && value.kind != TokenKind::string)
        lexer_.fail(value.line, "attribute " + name.text + " has no value, found " + describe(value));
      Token semicolon = lexer_.next();
      if (!is(semicolon, ';'))
        lexer_.fail(name.line, "missing ';' after attribute " + name.text + " (found " + describe(semicolon) + ")");
      group.attributes.push_back(Attribute{name.text, {value.text}, false, name.line});
      return;
    }

    if (!is(token, '('))
      lexer_.fail(name.line, "expected ':' or '(' after " + name.text + ", found " + describe(token));
    std::vector<std::string> arguments = parse_arguments(name);

    // complex attribute or group
    token = lexer_.next();
    if (is(token, ';')) {
      group.attributes.push_back(Attribute{name.text, std::move(arguments), true, name.line});
      return;
    }
    if (!is(token, '{'))
      lexer_.fail(name.line, "missing ';' or '{' after " + name.text + " (...) (found " + describe(token) + ")");

    Group child;
    child.type = name.text;
    child.names = std::move(arguments);
    child.line = name.line;
    parse_body(child, false);
    group.groups.push_back(std::move(child));
  }

  std::vector<std::string> parse_arguments(const Token &name) {
    std::vector<std::string> arguments;
    Token token = lexer_.next();
    if (is(token, ')')) return arguments;
    while (true) {
      if (token.kind != TokenKind::word && token.kind != TokenKind::string)
        lexer_.fail(token.line, "expected a value in " + name.text + " (...), found " + describe(token));
      arguments.push_back(token.text);
      token = lexer_.next();

      // A bus range such as din0[31:0] lexes as three tokens.
      while (is(token, ':') && arguments.back().find('[') != std::string::npos) {
        Token tail = lexer_.next();
        if (tail.kind != TokenKind::word)
          lexer_.fail(tail.line, "expected a bus range in " + name.text + " (...), found " + describe(tail));
        arguments.back() += ":" + tail.text;
        token = lexer_.next();
      }

      if (is(token, ')')) return arguments;
      if (!is(token, ','))
        lexer_.fail(token.line, "expected ',' or ')' in " + name.text + " (...), found " + describe(token));
      token = lexer_.next();
    }
  }

  Lexer lexer_;
};

}  // namespace

Group parse_text(const std::string &text, const std::string &origin) {
  return Parser(text, origin).parse();
}

Group parse_file(const std::string &path) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw std::runtime_error(path + ": cannot open Liberty file");
  std::ostringstream buffer;
  buffer << in.rdbuf();
  if (in.bad()) throw std::runtime_error(path + ": read error");
  return parse_text(buffer.str(), path);
}

std::vector<double> parse_number_list(const std::string &text, const std::string &origin) {
  std::vector<double> numbers;
  std::size_t pos = 0;
  auto skip_blank = [&] {
    while (pos < text.size() && is_blank(text[pos])) ++pos;
  };

  skip_blank();
  if (pos == text.size()) throw std::runtime_error(origin + ": empty number list");

  while (true) {
    std::size_t start = pos;
    while (pos < text.size() && text[pos] != ',' && !is_blank(text[pos])) ++pos;
    std::string token = text.substr(start, pos - start);
    if (token.empty())
      throw std::runtime_error(origin + ": empty entry at position " + std::to_string(numbers.size() + 1) +
                               " of \"" + text + "\"");

    // from_chars takes no leading '+' and accepts nan and inf, so both are handled here
    const char *first = token.data();
    const char *last = token.data() + token.size();
    if (*first == '+') ++first;
    double value = 0;
    auto [end, error] = std::from_chars(first, last, value);
    if (error != std::errc() || end != last || !std::isfinite(value))
      throw std::runtime_error(origin + ": \"" + token + "\" is not a number (entry " +
                               std::to_string(numbers.size() + 1) + " of \"" + text + "\")");
    numbers.push_back(value);

    skip_blank();
    if (pos == text.size()) return numbers;
    if (text[pos] != ',')
      throw std::runtime_error(origin + ": expected ',' after \"" + token + "\" in \"" + text + "\"");
    ++pos;
    skip_blank();
  }
}

}  // namespace pecan::liberty

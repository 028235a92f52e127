#include <gtest/gtest.h>

#include <cctype>
#include <cmath>
#include <functional>
#include <map>
#include <stdexcept>
#include <string>
#include <tuple>
#include <vector>

#include "cell/analysis.h"
#include "support.h"

namespace pecan {
namespace {

using pecan::test_support::expect_error;

using Names = std::vector<std::string>;


TruthTable table(const Names &inputs, const std::vector<int> &values, const std::string &output = "Y") {
  return TruthTable{inputs, output, values};
}

// Evaluates a Liberty function string with & | ! and parentheses.
class Evaluator {
 public:
  Evaluator(const std::string &text, const std::map<std::string, int> &levels) : text_(text), levels_(levels) {}

  int value() {
    int result = any();
    if (at_ < text_.size())
      throw std::runtime_error("trailing text in '" + text_ + "'");
    return result;
  }

 private:
  int any() {
    int result = all();
    while (peek('|')) {
      ++at_;
      result |= all();
    }
    return result;
  }

  int all() {
    int result = factor();
    while (peek('&')) {
      ++at_;
      result &= factor();
    }
    return result;
  }

  int factor() {
    if (peek('!')) {
      ++at_;
      return 1 - factor();
    }
    if (peek('(')) {
      ++at_;
      int result = any();
      if (!peek(')'))
        throw std::runtime_error("missing ) in '" + text_ + "'");
      ++at_;
      return result;
    }
    size_t start = at_;
    while (at_ < text_.size() && (std::isalnum(static_cast<unsigned char>(text_[at_])) || text_[at_] == '_'))
      ++at_;
    std::string name = text_.substr(start, at_ - start);
    auto found = levels_.find(name);
    if (found == levels_.end())
      throw std::runtime_error("unknown name '" + name + "' in '" + text_ + "'");
    return found->second;
  }

  bool peek(char c) const { return at_ < text_.size() && text_[at_] == c; }

  std::string text_;
  std::map<std::string, int> levels_;
  size_t at_ = 0;
};

void expect_same_logic(const TruthTable &truth, const std::string &function) {
  for (size_t row = 0; row < truth.values.size(); ++row) {
    std::map<std::string, int> levels;
    for (size_t k = 0; k < truth.inputs.size(); ++k)
      levels[truth.inputs[k]] = static_cast<int>((row >> k) & 1);
    EXPECT_EQ(Evaluator(function, levels).value(), truth.values[row]) << function << " at row " << row;
  }
}

// Terms and literals of the sum of products inside the returned string.
std::pair<size_t, size_t> terms_and_literals(const std::string &function) {
  std::string sop = function.rfind("!(", 0) == 0 ? function.substr(2, function.size() - 3) : function;
  size_t terms = 1;
  size_t literals = 0;
  bool in_name = false;
  for (char c : sop) {
    bool name_char = std::isalnum(static_cast<unsigned char>(c)) || c == '_';
    if (name_char && !in_name)
      ++literals;
    in_name = name_char;
    if (c == '|')
      ++terms;
  }
  return {terms, literals};
}

// Fewest terms, then fewest literals, of any cover of the rows at `level`, by
// a plain search over every product term.
std::pair<size_t, size_t> brute_force_minimum(const std::vector<int> &values, size_t inputs, int level) {
  size_t rows = values.size();
  std::vector<std::pair<unsigned, size_t>> implicants;
  size_t cubes = 1;
  for (size_t k = 0; k < inputs; ++k)
    cubes *= 3;
  for (size_t code = 0; code < cubes; ++code) {
    unsigned covered = 0;
    size_t literals = 0;
    bool inside = true;
    for (size_t row = 0; row < rows; ++row) {
      size_t rest = code;
      bool match = true;
      for (size_t k = 0; k < inputs; ++k, rest /= 3)
        if (rest % 3 != 2 && static_cast<size_t>((row >> k) & 1) != rest % 3)
          match = false;
      if (match) {
        covered |= 1u << row;
        inside = inside && values[row] == level;
      }
    }
    for (size_t rest = code, k = 0; k < inputs; ++k, rest /= 3)
      literals += rest % 3 != 2;
    if (inside)
      implicants.push_back({covered, literals});
  }

  unsigned target = 0;
  for (size_t row = 0; row < rows; ++row)
    if (values[row] == level)
      target |= 1u << row;
  std::vector<std::pair<size_t, size_t>> best(size_t(1) << rows, {1000, 1000});
  best[0] = {0, 0};
  for (unsigned mask = 0; mask < best.size(); ++mask) {
    if (best[mask].first == 1000)
      continue;
    for (const auto &[covered, literals] : implicants) {
      unsigned next = mask | covered;
      std::pair<size_t, size_t> cost{best[mask].first + 1, best[mask].second + literals};
      if (next != mask && cost < best[next])
        best[next] = cost;
    }
  }
  return best[target];
}

// levels to logic

TEST(CellFunction, LevelsToTruthTable) {
  TruthTable nand = truth_table_from_levels("sg13g2_nand2_1", {"A", "B"}, "Y", {1.2, 1.19, 1.2, 0.01}, 1.2);
  EXPECT_EQ(nand.inputs, (Names{"A", "B"}));
  EXPECT_EQ(nand.output, "Y");
  EXPECT_EQ(nand.values, (std::vector<int>{1, 1, 1, 0}));
}

TEST(CellFunction, LevelJustInsideMarginPasses) {
  TruthTable low = truth_table_from_levels("sg13g2_inv_1", {"A"}, "Y", {1.2, 0.119}, 1.2, 0.1);
  EXPECT_EQ(low.values, (std::vector<int>{1, 0}));
  TruthTable high = truth_table_from_levels("sg13g2_inv_1", {"A"}, "Y", {1.081, 0.0}, 1.2, 0.1);
  EXPECT_EQ(high.values, (std::vector<int>{1, 0}));
}

TEST(CellFunction, LevelJustPastMarginThrows) {
  expect_error([] { truth_table_from_levels("sg13g2_nand2_1", {"A", "B"}, "Y", {1.2, 1.2, 1.2, 0.121}, 1.2, 0.1); },
               {"sg13g2_nand2_1", "output Y", "A=1 B=1", "0.121"});
  expect_error([] { truth_table_from_levels("sg13g2_nand2_1", {"A", "B"}, "Y", {1.2, 1.079, 1.2, 0.0}, 1.2, 0.1); },
               {"sg13g2_nand2_1", "output Y", "A=1 B=0", "1.079"});
}

TEST(CellFunction, MidLevelNamesInputVector) {
  expect_error([] { truth_table_from_levels("sg13g2_a21oi_1", {"A1", "A2", "B1"}, "Y",
                                            {1.2, 1.2, 1.2, 0.0, 0.0, 0.6, 0.0, 0.0}, 1.2); },
               {"sg13g2_a21oi_1", "output Y", "A1=1 A2=0 B1=1"});
}

TEST(CellFunction, NotANumberLevelThrows) {
  expect_error([] { truth_table_from_levels("sg13g2_inv_1", {"A"}, "Y", {1.2, std::nan("")}, 1.2); },
               {"sg13g2_inv_1", "A=1"});
}

TEST(CellFunction, LevelCountMismatchThrows) {
  expect_error([] { truth_table_from_levels("sg13g2_nand2_1", {"A", "B"}, "Y", {1.2, 1.2, 0.0}, 1.2); },
               {"sg13g2_nand2_1", "output Y", "3 levels", "expected 4"});
  expect_error([] { truth_table_from_levels("sg13g2_nand2_1", {"A", "B"}, "Y", {1.2, 1.2, 1.2, 0.0, 0.0}, 1.2); },
               {"sg13g2_nand2_1", "5 levels"});
}

TEST(CellFunction, BadSupplyOrMarginThrows) {
  expect_error([] { truth_table_from_levels("sg13g2_inv_1", {"A"}, "Y", {1.2, 0.0}, 0.0); }, {"sg13g2_inv_1", "supply"});
  expect_error([] { truth_table_from_levels("sg13g2_inv_1", {"A"}, "Y", {1.2, 0.0}, 1.2, 0.5); }, {"sg13g2_inv_1", "margin"});
}

// Liberty functions

TEST(CellFunction, ExactStrings) {
  EXPECT_EQ(liberty_function(table({"A"}, {1, 0})), "!A");
  EXPECT_EQ(liberty_function(table({"A", "B"}, {1, 1, 1, 0})), "!A|!B");
  EXPECT_EQ(liberty_function(table({"A"}, {0, 1}, "X")), "A");
  EXPECT_EQ(liberty_function(table({"A1", "A2", "B1"}, {1, 1, 1, 0, 0, 0, 0, 0})), "!((A1&A2)|B1)");
}

TEST(CellFunction, ShorterFormWinsInBothOrders) {
  // nor2: "!A&!B" is shorter than "!(A|B)"
  EXPECT_EQ(liberty_function(table({"A", "B"}, {1, 0, 0, 0})), "!A&!B");
  // a21o: "(A1&A2)|B1" is shorter than its complement form
  EXPECT_EQ(liberty_function(table({"A1", "A2", "B1"}, {0, 0, 0, 1, 1, 1, 1, 1}, "X")), "(A1&A2)|B1");
  // a21oi: the complement form is shorter
  EXPECT_EQ(liberty_function(table({"A1", "A2", "B1"}, {1, 1, 1, 0, 0, 0, 0, 0})), "!((A1&A2)|B1)");
}

TEST(CellFunction, TieGoesToPlainSum) {
  // nand3: "!A|!B|!C" and "!(A&B&C)" both have 8 characters
  EXPECT_EQ(liberty_function(table({"A", "B", "C"}, {1, 1, 1, 1, 1, 1, 1, 0})), "!A|!B|!C");
  // nand4: one character shorter as a complement
  std::vector<int> nand4(16, 1);
  nand4[15] = 0;
  EXPECT_EQ(liberty_function(table({"A", "B", "C", "D"}, nand4)), "!(A&B&C&D)");
}

TEST(CellFunction, KitFunctionsEvaluateBack) {
  std::vector<TruthTable> cells = {
      table({"A"}, {1, 0}),
      table({"A", "B"}, {1, 1, 1, 0}),
      table({"A", "B", "C"}, {1, 1, 1, 1, 1, 1, 1, 0}),
      table({"A"}, {0, 1}, "X"),
      table({"A1", "A2", "B1"}, {1, 1, 1, 0, 0, 0, 0, 0}),
      table({"A1", "A2", "B1"}, {1, 1, 1, 1, 1, 0, 0, 0}),
      table({"A", "B"}, {0, 1, 1, 0}, "X"),
      table({"A0", "A1", "S"}, {0, 1, 0, 1, 0, 0, 1, 1}, "X"),
  };
  for (const TruthTable &truth : cells)
    expect_same_logic(truth, liberty_function(truth));
}

TEST(CellFunction, KitFunctionShapes) {
  EXPECT_EQ(liberty_function(table({"A", "B", "C"}, {1, 1, 1, 1, 1, 1, 1, 0})), "!A|!B|!C");
  EXPECT_EQ(liberty_function(table({"A1", "A2", "B1"}, {1, 1, 1, 1, 1, 0, 0, 0})), "(!A1&!A2)|!B1");
  EXPECT_EQ(liberty_function(table({"A", "B"}, {0, 1, 1, 0}, "X")), "(A&!B)|(!A&B)");
  EXPECT_EQ(liberty_function(table({"A0", "A1", "S"}, {0, 1, 0, 1, 0, 0, 1, 1}, "X")), "(A0&!S)|(A1&S)");
}

TEST(CellFunction, MinimalForEveryThreeInputFunction) {
  Names inputs = {"A", "B", "C"};
  for (unsigned f = 1; f < 255; ++f) {
    std::vector<int> values;
    for (size_t row = 0; row < 8; ++row)
      values.push_back(static_cast<int>((f >> row) & 1));
    TruthTable truth = table(inputs, values);
    std::string function = liberty_function(truth);
    expect_same_logic(truth, function);
    int level = function.rfind("!(", 0) == 0 ? 0 : 1;
    EXPECT_EQ(terms_and_literals(function), brute_force_minimum(values, 3, level)) << function;
  }
}

TEST(CellFunction, MinimalForSampledFourInputFunctions) {
  Names inputs = {"A", "B", "C", "D"};
  unsigned seed = 12345;
  for (int trial = 0; trial < 2000; ++trial) {
    seed = seed * 1103515245u + 12345u;
    unsigned f = (seed >> 8) & 0xffff;
    if (f == 0 || f == 0xffff)
      continue;
    std::vector<int> values;
    for (size_t row = 0; row < 16; ++row)
      values.push_back(static_cast<int>((f >> row) & 1));
    TruthTable truth = table(inputs, values);
    std::string function = liberty_function(truth);
    expect_same_logic(truth, function);
    int level = function.rfind("!(", 0) == 0 ? 0 : 1;
    EXPECT_EQ(terms_and_literals(function), brute_force_minimum(values, 4, level)) << function;
  }
}

TEST(CellFunction, SixInputsAccepted) {
  // mux4 with inputs A0..A3, S0, S1
  Names inputs = {"A0", "A1", "A2", "A3", "S0", "S1"};
  std::vector<int> values;
  for (size_t row = 0; row < 64; ++row)
    values.push_back(static_cast<int>((row >> ((row >> 4) & 3)) & 1));
  TruthTable truth = table(inputs, values, "X");
  std::string function = liberty_function(truth);
  expect_same_logic(truth, function);
  EXPECT_EQ(terms_and_literals(function), (std::pair<size_t, size_t>{4, 12}));
}

TEST(CellFunction, SevenInputsThrow) {
  TruthTable truth = table({"A", "B", "C", "D", "E", "F", "G"}, std::vector<int>(128, 0));
  truth.values[5] = 1;
  expect_error([&] { liberty_function(truth); }, {"output Y", "7 inputs", "at most 6"});
}

TEST(CellFunction, ConstantOutputThrows) {
  expect_error([] { liberty_function(table({"L"}, {1, 1}, "L_HI")); }, {"L_HI", "constant 1"});
  expect_error([] { liberty_function(table({"A", "B"}, {0, 0, 0, 0})); }, {"output Y", "constant 0"});
  expect_error([] { liberty_function(table({}, {1})); }, {"constant 1"});
}

TEST(CellFunction, GarbledTableThrows) {
  expect_error([] { liberty_function(table({"A", "B"}, {1, 1, 0})); }, {"output Y", "3 values", "expected 4"});
  expect_error([] { liberty_function(table({"A"}, {1, 2})); }, {"output Y", "value 2", "A=1"});
  expect_error([] { liberty_function(table({"A", "a"}, {1, 1, 1, 0})); }, {"output Y", "input a"});
}

}  // namespace
}  // namespace pecan

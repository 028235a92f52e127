#pragma once

#include <optional>
#include <string>

namespace pecan {

// Results stored under dir by the SHA-256 of the deck text. A hit is used
// only when the stored deck equals the new one byte for byte.
class Cache {
 public:
  explicit Cache(std::string dir);
  std::optional<std::string> lookup(const std::string &deck_text) const;
  void store(const std::string &deck_text, const std::string &output) const;
  std::string key(const std::string &deck_text) const;
 private:
  std::string dir_;
};

}  // namespace pecan

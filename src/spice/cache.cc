#include "spice/cache.h"

#include <unistd.h>

#include <atomic>
#include <filesystem>
#include <stdexcept>

#include "spice/hash.h"
#include "spice/template.h"

namespace pecan {

namespace fs = std::filesystem;

namespace {

std::atomic<long> temp_counter{0};

void write_atomically(const fs::path &path, const std::string &text) {
  fs::path temp = path;
  temp += ".tmp." + std::to_string(::getpid()) + "." + std::to_string(temp_counter++);
  write_text_file(temp.string(), text);
  std::error_code error;
  fs::rename(temp, path, error);
  if (error) {
    fs::remove(temp, error);
    throw std::runtime_error("cannot store cache entry " + path.string() + ": " + error.message());
  }
}

}  // namespace

Cache::Cache(std::string dir) : dir_(std::move(dir)) {}

std::string Cache::key(const std::string &deck_text) const { return sha256_hex(deck_text); }

std::optional<std::string> Cache::lookup(const std::string &deck_text) const {
  fs::path base = fs::path(dir_) / key(deck_text);
  fs::path deck_path = base.string() + ".deck";
  fs::path out_path = base.string() + ".out";

  // A stored deck that differs is a collision or a damaged entry, so it is a miss.
  std::error_code error;
  if (!fs::exists(deck_path, error))
    return std::nullopt;
  if (read_text_file(deck_path.string()) != deck_text)
    return std::nullopt;
  if (!fs::exists(out_path, error))
    return std::nullopt;
  return read_text_file(out_path.string());
}

void Cache::store(const std::string &deck_text, const std::string &output) const {
  fs::path base = fs::path(dir_) / key(deck_text);

  // The output goes first, so that a matching .deck is never seen without it.
  write_atomically(base.string() + ".out", output);
  write_atomically(base.string() + ".deck", deck_text);
}

}  // namespace pecan

#include "text/text.h"

#include <cctype>
#include <cerrno>
#include <charconv>
#include <cmath>
#include <cstring>
#include <filesystem>
#include <stdexcept>

#include <fcntl.h>
#include <sys/stat.h>
#include <unistd.h>

namespace pecan {

namespace fs = std::filesystem;

std::string read_text_file(const std::string &path) {
  int fd = ::open(path.c_str(), O_RDONLY | O_CLOEXEC);
  if (fd < 0)
    throw std::runtime_error("cannot read " + path + ": " + std::strerror(errno));
  struct stat info {};
  if (::fstat(fd, &info) == 0 && S_ISDIR(info.st_mode)) {
    ::close(fd);
    throw std::runtime_error("cannot read " + path + ": is a folder");
  }

  std::string text;
  char buffer[65536];
  while (true) {
    ssize_t count = ::read(fd, buffer, sizeof buffer);
    if (count < 0 && errno == EINTR)
      continue;
    if (count < 0) {
      int saved = errno;
      ::close(fd);
      throw std::runtime_error("cannot read " + path + ": " + std::strerror(saved));
    }
    if (count == 0)
      break;
    text.append(buffer, size_t(count));
  }
  ::close(fd);
  return text;
}

void write_text_file(const std::string &path, const std::string &text) {
  fs::path parent = fs::path(path).parent_path();
  if (!parent.empty()) {
    std::error_code error;
    fs::create_directories(parent, error);
    if (error)
      throw std::runtime_error("cannot create folder " + parent.string() + ": " + error.message());
  }

  // Files are opened close-on-exec because worker threads fork ngspice at any
  // moment, and a child must not inherit them.
  int fd = ::open(path.c_str(), O_WRONLY | O_CREAT | O_TRUNC | O_CLOEXEC, 0644);
  if (fd < 0)
    throw std::runtime_error("cannot write " + path + ": " + std::strerror(errno));
  size_t done = 0;
  while (done < text.size()) {
    ssize_t count = ::write(fd, text.data() + done, text.size() - done);
    if (count < 0 && errno == EINTR)
      continue;
    if (count < 0) {
      int saved = errno;
      ::close(fd);
      throw std::runtime_error("cannot write " + path + ": " + std::strerror(saved));
    }
    done += size_t(count);
  }
  if (::close(fd) != 0)
    throw std::runtime_error("cannot write " + path + ": " + std::strerror(errno));
}

std::string trim(const std::string &text) {
  std::size_t first = text.find_first_not_of(" \t\r\n");
  if (first == std::string::npos)
    return "";
  std::size_t last = text.find_last_not_of(" \t\r\n");
  return text.substr(first, last - first + 1);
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

// Helpers shared by the unit tests.
#pragma once

#include <gtest/gtest.h>

#include <stdlib.h>

#include <cstdlib>
#include <cstdio>
#include <filesystem>
#include <functional>
#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

#include <sys/wait.h>

namespace pecan::test_support {

// A fresh folder under the system's temporary folder, removed with its contents.
struct TempDir {
  std::filesystem::path path;
  TempDir() {
    std::string pattern = (std::filesystem::temp_directory_path() / "pecan-test-XXXXXX").string();
    if (!::mkdtemp(pattern.data()))
      throw std::runtime_error("cannot make a temporary folder from " + pattern);
    path = std::filesystem::canonical(pattern);
  }
  ~TempDir() {
    std::error_code error;
    std::filesystem::remove_all(path, error);
  }
  TempDir(const TempDir &) = delete;
  TempDir &operator=(const TempDir &) = delete;
};

// Sets or unsets an environment variable and puts the old value back.
struct ScopedVariable {
  std::string name;
  std::optional<std::string> saved;

  ScopedVariable(const std::string &variable, const std::optional<std::string> &value) : name(variable) {
    if (const char *old = std::getenv(name.c_str()))
      saved = old;
    if (value)
      ::setenv(name.c_str(), value->c_str(), 1);
    else
      ::unsetenv(name.c_str());
  }
  ~ScopedVariable() {
    if (saved)
      ::setenv(name.c_str(), saved->c_str(), 1);
    else
      ::unsetenv(name.c_str());
  }
};

// Expects action to throw std::runtime_error whose message holds every fragment.
inline void expect_error(const std::function<void()> &action, const std::vector<std::string> &fragments) {
  try {
    action();
    ADD_FAILURE() << "no exception";
  } catch (const std::exception &error) {
    for (const std::string &fragment : fragments)
      EXPECT_NE(std::string(error.what()).find(fragment), std::string::npos)
          << "'" << error.what() << "' does not name " << fragment;
  }
}

// Runs a shell command with its stderr on stdout; returns the exit status, or
// -1 when it cannot start or does not exit.
inline int run_command(const std::string &command, std::string &output) {
  FILE *pipe = popen((command + " 2>&1").c_str(), "r");
  if (!pipe)
    return -1;
  char buffer[4096];
  std::size_t count;
  while ((count = fread(buffer, 1, sizeof buffer, pipe)) > 0)
    output.append(buffer, count);
  int status = pclose(pipe);
  return WIFEXITED(status) ? WEXITSTATUS(status) : -1;
}

}  // namespace pecan::test_support

#include "characterise/build_lock.h"

#include <fcntl.h>
#include <sys/file.h>
#include <unistd.h>

#include <cerrno>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace pecan {

namespace fs = std::filesystem;

BuildLock::BuildLock(const std::string &build_dir, const std::string &command) {
  std::error_code error;
  fs::create_directories(build_dir, error);
  if (error || !fs::is_directory(build_dir))
    throw std::runtime_error("cannot use " + build_dir + " as a build folder" +
                             (error ? ": " + error.message() : ": it is not a folder"));
  path_ = (fs::path(build_dir) / "pecan.lock").string();

  descriptor_ = ::open(path_.c_str(), O_RDWR | O_CREAT | O_CLOEXEC, 0644);
  if (descriptor_ < 0)
    throw std::runtime_error("cannot open the lock file " + path_ + ": " + std::strerror(errno));
  if (::flock(descriptor_, LOCK_EX | LOCK_NB) != 0) {
    int reason = errno;
    ::close(descriptor_);
    descriptor_ = -1;
    if (reason != EWOULDBLOCK)
      throw std::runtime_error("cannot lock " + path_ + ": " + std::strerror(reason));
    std::ifstream in(path_);
    std::ostringstream holder;
    holder << in.rdbuf();
    std::string text = holder.str();
    while (!text.empty() && (text.back() == '\n' || text.back() == ' '))
      text.pop_back();
    throw std::runtime_error("build folder " + build_dir + " is in use by another run" +
                             (text.empty() ? "" : " (" + text + ")") + "; wait for it to end or give another --build");
  }

  // the holder, for the message of a refused run; a failed write loses only that
  std::string holder = "pid " + std::to_string(::getpid()) + ", " + command + "\n";
  [[maybe_unused]] bool named = ::ftruncate(descriptor_, 0) == 0 &&
                                ::pwrite(descriptor_, holder.data(), holder.size(), 0) ==
                                    static_cast<ssize_t>(holder.size());
}

BuildLock::~BuildLock() {
  if (descriptor_ >= 0)
    ::close(descriptor_);
}

}  // namespace pecan

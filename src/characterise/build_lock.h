#pragma once

#include <string>

namespace pecan {

// An exclusive flock on pecan.lock in a build folder, held until the object
// is destroyed or the process ends. Every run that shares the folder's runs/
// and cache/ takes it first, so that a second run cannot empty a worker
// folder under the first. A folder already locked, by this process or
// another, throws naming the folder and the holder.
class BuildLock {
 public:
  BuildLock(const std::string &build_dir, const std::string &command);
  ~BuildLock();
  BuildLock(const BuildLock &) = delete;
  BuildLock &operator=(const BuildLock &) = delete;
  const std::string &path() const { return path_; }

 private:
  std::string path_;
  int descriptor_ = -1;
};

}  // namespace pecan

// Collects every file an ngspice run reads and hashes it. We read each
// .include, .inc and .lib line the way ngspice 45 resolves it, follow the
// named file recursively, and add the .spiceinit and the OSDI binaries it
// loads. Every section of a library is followed, not only the named one, so
// the list can hold files ngspice skips but never misses one it reads.
#include "spice/inputs.h"

#include <fcntl.h>
#include <spawn.h>
#include <sys/wait.h>
#include <unistd.h>

#include <cctype>
#include <cerrno>
#include <cstdlib>
#include <cstring>
#include <filesystem>
#include <sstream>
#include <stdexcept>

#include "spice/hash.h"
#include "spice/template.h"

extern char **environ;

namespace pecan {

namespace fs = std::filesystem;

namespace {

std::string lower(std::string text) {
  for (char &c : text)
    c = char(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

std::string trim(const std::string &text) {
  size_t first = text.find_first_not_of(" \t\r\n");
  if (first == std::string::npos)
    return "";
  size_t last = text.find_last_not_of(" \t\r\n");
  return text.substr(first, last - first + 1);
}

std::string at(const std::string &file, int line) { return file + ":" + std::to_string(line); }

// Whitespace-separated words of a line, quotes removed. An unquoted ';' or a
// lone '$' starts an inline comment.
std::vector<std::string> split_words(const std::string &line, const std::string &where) {
  std::vector<std::string> words;
  size_t i = 0, n = line.size();
  while (true) {
    while (i < n && std::isspace(static_cast<unsigned char>(line[i])))
      ++i;
    if (i == n || line[i] == ';')
      break;
    if (line[i] == '$' && (i + 1 == n || std::isspace(static_cast<unsigned char>(line[i + 1]))))
      break;
    if (line[i] == '"' || line[i] == '\'') {
      char quote = line[i];
      size_t close = line.find(quote, i + 1);
      if (close == std::string::npos)
        throw std::runtime_error(where + ": unterminated quote in '" + trim(line) + "'");
      words.push_back(line.substr(i + 1, close - i - 1));
      i = close + 1;
      continue;
    }
    size_t start = i;
    while (i < n && !std::isspace(static_cast<unsigned char>(line[i])))
      ++i;
    words.push_back(line.substr(start, i - start));
  }
  return words;
}

// The file a line includes, or "" when it includes none. A `.lib NAME` line
// with one word is a section header inside a library file.
std::string included_name(const std::string &line, const std::string &where) {
  std::string text = trim(line);
  if (text.empty() || text[0] != '.')
    return "";
  size_t end = text.find_first_of(" \t");
  std::string keyword = lower(text.substr(0, end));
  if (keyword != ".include" && keyword != ".inc" && keyword != ".lib")
    return "";

  std::vector<std::string> words =
      split_words(end == std::string::npos ? "" : text.substr(end), where);
  if (keyword == ".lib") {
    if (words.empty())
      throw std::runtime_error(where + ": '.lib' without a file or section name");
    return words.size() >= 2 ? words[0] : "";
  }
  if (words.empty() || words[0].empty())
    throw std::runtime_error(where + ": '" + keyword + "' without a file name");
  return words[0];
}

// Expands $NAME and ${NAME} for PDK_ROOT and PDK; any other variable throws.
std::string expand(const std::string &text, const SpiceEnv &env, const std::string &where) {
  std::string expanded;
  size_t i = 0;
  while (i < text.size()) {
    if (text[i] != '$') {
      expanded += text[i++];
      continue;
    }
    bool braced = i + 1 < text.size() && text[i + 1] == '{';
    size_t start = i + (braced ? 2 : 1);
    size_t stop = start;
    while (stop < text.size() &&
           (std::isalnum(static_cast<unsigned char>(text[stop])) || text[stop] == '_'))
      ++stop;
    std::string name = text.substr(start, stop - start);
    if (braced) {
      if (stop >= text.size() || text[stop] != '}')
        throw std::runtime_error(where + ": malformed variable in '" + text + "'");
      ++stop;
    }
    if (name == "PDK_ROOT")
      expanded += env.pdk_root;
    else if (name == "PDK")
      expanded += env.pdk;
    else
      throw std::runtime_error(where + ": unknown variable '$" + name + "' in '" + text + "'");
    i = stop;
  }
  return expanded;
}

struct InputWalk {
  const SpiceEnv &env;
  fs::path deck_dir;
  std::map<std::string, std::string> found;   // path -> sha256

  // ngspice 45 tries a relative name in the folder it runs in (the deck's),
  // then in each sourcepath folder, and only then beside the including file.
  fs::path resolve(const std::string &name, const fs::path &including_dir,
                   const std::string &included_from) const {
    fs::path named(name);
    std::vector<fs::path> candidates;
    if (named.is_absolute()) {
      candidates.push_back(named);
    } else {
      candidates.push_back(deck_dir / named);
      for (const std::string &folder : env.source_path)
        candidates.push_back(fs::path(folder) / named);
      candidates.push_back(including_dir / named);
    }

    std::error_code error;
    for (const fs::path &candidate : candidates)
      if (fs::exists(candidate, error))
        return candidate;

    std::string searched;
    for (const fs::path &candidate : candidates)
      searched += (searched.empty() ? "" : ", ") + candidate.parent_path().string();
    throw std::runtime_error("cannot find '" + name + "' included from " + included_from +
                             " (searched " + searched + ")");
  }

  static std::string identity(const fs::path &path) {
    std::error_code error;
    fs::path canonical = fs::canonical(path, error);
    return error ? fs::absolute(path).lexically_normal().string() : canonical.string();
  }

  std::string read(const std::string &path, const std::string &included_from) {
    try {
      return read_text_file(path);
    } catch (const std::runtime_error &error) {
      throw std::runtime_error(std::string(error.what()) + " (included from " + included_from + ")");
    }
  }

  void walk(const std::string &text, const std::string &origin, const fs::path &dir) {
    std::istringstream lines(text);
    std::string line;
    int number = 0;
    while (std::getline(lines, line)) {
      ++number;
      std::string where = at(origin, number);
      std::string name = included_name(line, where);
      if (name.empty())
        continue;

      std::string path = identity(resolve(name, dir, where));
      if (found.count(path))
        continue;
      std::string contents = read(path, where);
      found[path] = sha256_hex(contents);
      walk(contents, path, fs::path(path).parent_path());
    }
  }

  void add_spiceinit() {
    if (env.spiceinit.empty())
      throw std::runtime_error("no .spiceinit given in the ngspice environment");
    std::string path = identity(env.spiceinit);
    std::string text = read(path, "the ngspice environment");
    found[path] = sha256_hex(text);

    std::istringstream lines(text);
    std::string line;
    int number = 0;
    while (std::getline(lines, line)) {
      ++number;
      std::string where = at(path, number);
      std::vector<std::string> words = split_words(line, where);
      if (words.empty() || lower(words[0]) != "osdi")
        continue;
      if (words.size() < 2)
        throw std::runtime_error(where + ": 'osdi' without a file name");

      for (size_t i = 1; i < words.size(); ++i) {
        fs::path osdi = expand(words[i], env, where);
        // ngspice resolves a relative OSDI path against a folder that depends on
        // how the script was sourced, so we refuse one rather than guess.
        if (!osdi.is_absolute())
          throw std::runtime_error(where + ": OSDI path '" + osdi.string() + "' is not absolute");
        std::error_code error;
        if (!fs::exists(osdi, error))
          throw std::runtime_error("cannot find OSDI file " + osdi.string() + " loaded by " + where);
        std::string osdi_path = identity(osdi);
        if (!found.count(osdi_path))
          found[osdi_path] = sha256_hex(read(osdi_path, where));
      }
    }
  }
};

}  // namespace

SpiceEnv kit_spice_env(const std::string &pdk_root, const std::string &pdk) {
  SpiceEnv env;
  env.pdk_root = pdk_root;
  if (env.pdk_root.empty()) {
    const char *from_environment = std::getenv("PDK_ROOT");
    env.pdk_root = from_environment && *from_environment ? from_environment : "/opt/pdk";
  }
  env.pdk = pdk;

  fs::path kit = fs::path(env.pdk_root) / env.pdk;
  std::error_code error;
  if (!fs::is_directory(kit, error))
    throw std::runtime_error("kit folder " + kit.string() + " not found");
  fs::path spiceinit = kit / "libs.tech" / "ngspice" / ".spiceinit";
  if (!fs::is_regular_file(spiceinit, error))
    throw std::runtime_error("kit .spiceinit " + spiceinit.string() + " not found");
  env.spiceinit = spiceinit.string();

  // the two folders the kit .spiceinit puts on sourcepath for the standard cells
  env.source_path = {(kit / "libs.tech" / "ngspice" / "models").string(),
                     (fs::path(env.pdk_root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice")
                         .string()};
  return env;
}

std::vector<InputFile> deck_inputs(const std::string &deck_text, const std::string &deck_dir,
                                   const SpiceEnv &env) {
  InputWalk walk{env, fs::absolute(deck_dir).lexically_normal(), {}};
  walk.walk(deck_text, "deck", walk.deck_dir);
  walk.add_spiceinit();

  std::vector<InputFile> inputs;
  for (const auto &[path, sha256] : walk.found)
    inputs.push_back({path, sha256});
  return inputs;
}

std::string ngspice_version(const SpiceEnv &env) {
  int pipe_fds[2];
  if (::pipe2(pipe_fds, O_CLOEXEC) != 0)
    throw std::runtime_error(std::string("cannot run ") + env.ngspice + " -v: " + std::strerror(errno));

  posix_spawn_file_actions_t actions;
  posix_spawn_file_actions_init(&actions);
  posix_spawn_file_actions_adddup2(&actions, pipe_fds[1], STDOUT_FILENO);
  posix_spawn_file_actions_adddup2(&actions, pipe_fds[1], STDERR_FILENO);
  posix_spawn_file_actions_addopen(&actions, STDIN_FILENO, "/dev/null", O_RDONLY, 0);

  std::string program = env.ngspice;
  std::string flag = "-v";
  char *argv[] = {program.data(), flag.data(), nullptr};
  pid_t pid = 0;
  int spawn_error = ::posix_spawnp(&pid, program.c_str(), &actions, nullptr, argv, environ);
  posix_spawn_file_actions_destroy(&actions);
  ::close(pipe_fds[1]);
  if (spawn_error != 0) {
    ::close(pipe_fds[0]);
    throw std::runtime_error("cannot run " + env.ngspice + " -v: " + std::strerror(spawn_error));
  }

  std::string output;
  char buffer[4096];
  while (true) {
    ssize_t count = ::read(pipe_fds[0], buffer, sizeof buffer);
    if (count < 0 && errno == EINTR)
      continue;
    if (count <= 0)
      break;
    output.append(buffer, size_t(count));
  }
  ::close(pipe_fds[0]);
  int status = 0;
  while (::waitpid(pid, &status, 0) < 0 && errno == EINTR) {
  }
  if (!WIFEXITED(status) || WEXITSTATUS(status) != 0)
    throw std::runtime_error(env.ngspice + " -v failed (status " + std::to_string(status) + "): " +
                             trim(output));

  std::istringstream lines(output);
  std::string line;
  while (std::getline(lines, line)) {
    if (line.find("ngspice-") == std::string::npos)
      continue;
    size_t first = line.find_first_not_of("* \t");
    return trim(line.substr(first == std::string::npos ? line.size() : first));
  }
  throw std::runtime_error(env.ngspice + " -v printed no line naming 'ngspice-'");
}

std::string deck_header(const std::string &version, const std::vector<InputFile> &inputs) {
  std::string header = "* ngspice: " + version + "\n";
  for (const InputFile &input : inputs)
    header += "* sha256 " + input.sha256 + " " + input.path + "\n";
  return header;
}

}  // namespace pecan

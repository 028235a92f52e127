// Collects every file an ngspice run reads and hashes it. We read each
// .include, .inc and .lib line the way ngspice 45 resolves it, follow the
// named file recursively, and add ngspice's spinit with the code models it
// loads and the kit's .spiceinit with the OSDI binaries it loads. Every
// section of a library is followed, not only the named one, so the list can
// hold files ngspice skips but never misses one it reads.
#include "spice/inputs.h"

#include <fcntl.h>
#include <spawn.h>
#include <sys/wait.h>
#include <unistd.h>

#include <algorithm>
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
  // ngspice also appends the folder of every file it reads to sourcepath,
  // behind the kit's folders. We leave that out, so a name found in none of
  // the folders here, but beside a file read earlier, can resolve differently.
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

  // A file that an osdi or codemodel line of a start-up script loads.
  void add_loaded(const std::string &word, const std::string &kind, const std::string &where) {
    fs::path file = expand(word, env, where);
    // ngspice resolves a relative path against a folder that depends on how
    // the script was sourced, so we refuse one rather than guess.
    if (!file.is_absolute())
      throw std::runtime_error(where + ": " + kind + " path '" + file.string() + "' is not absolute");
    std::error_code error;
    if (!fs::exists(file, error))
      throw std::runtime_error("cannot find " + kind + " file " + file.string() + " loaded by " + where);
    std::string path = identity(file);
    if (!found.count(path))
      found[path] = sha256_hex(read(path, where));
  }

  std::string add_script(const std::string &script, const std::string &what) {
    if (script.empty())
      throw std::runtime_error("no " + what + " given in the ngspice environment");
    std::string path = identity(script);
    std::string text = read(path, "the ngspice environment");
    found[path] = sha256_hex(text);
    return text;
  }

  void add_spiceinit() {
    std::istringstream lines(add_script(env.spiceinit, ".spiceinit"));
    std::string path = identity(env.spiceinit);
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
      for (size_t i = 1; i < words.size(); ++i)
        add_loaded(words[i], "OSDI", where);
    }
  }

  // The spinit's osdi lines sit inside `if $?osdi_enabled` after `unset
  // osdi_enabled`, so ngspice never loads them and we leave them out. We skip
  // an osdi line only under that guard, so one outside it is still hashed.
  void add_spinit() {
    std::istringstream lines(add_script(env.spinit, "spinit"));
    std::string path = identity(env.spinit);
    std::string line;
    int number = 0;
    bool osdi_enabled = true;
    std::vector<bool> osdi_skipped;   // one per open block

    while (std::getline(lines, line)) {
      ++number;
      std::string where = at(path, number);
      std::vector<std::string> words = split_words(line, where);
      if (words.empty() || words[0].empty() || words[0][0] == '*')
        continue;
      std::string command = lower(words[0]);

      // osdi_enabled and blocks
      if (command == "unset" || command == "set") {
        for (size_t i = 1; i < words.size(); ++i)
          if (words[i] == "osdi_enabled" || words[i].rfind("osdi_enabled=", 0) == 0)
            osdi_enabled = command == "set";
      } else if (command == "if") {
        osdi_skipped.push_back(!osdi_enabled && words.size() == 2 && words[1] == "$?osdi_enabled");
      } else if (command == "while" || command == "dowhile" || command == "repeat" ||
                 command == "foreach") {
        osdi_skipped.push_back(false);
      } else if (command == "else" || command == "end") {
        if (osdi_skipped.empty())
          throw std::runtime_error(where + ": '" + words[0] + "' outside any block");
        if (command == "else")
          osdi_skipped.back() = false;
        else
          osdi_skipped.pop_back();
      }

      // loaded files
      bool skipped = std::find(osdi_skipped.begin(), osdi_skipped.end(), true) != osdi_skipped.end();
      if (command == "codemodel" || (command == "osdi" && !skipped)) {
        if (words.size() < 2)
          throw std::runtime_error(where + ": '" + words[0] + "' without a file name");
        for (size_t i = 1; i < words.size(); ++i)
          add_loaded(words[i], command == "osdi" ? "OSDI" : "code model", where);
      }
    }
  }
};

// Applies the `set sourcepath` and `setcs sourcepath` lines of a start-up
// script to folders. Only the list form is understood, in which $sourcepath
// stands for the folders so far. Duplicates stay in place, as in ngspice's
// own list, which it searches in order.
void apply_sourcepath(const std::string &text, const std::string &origin, const SpiceEnv &env,
                      std::vector<std::string> &folders) {
  const std::string variable = "sourcepath";
  std::istringstream lines(text);
  std::string line;
  int number = 0;
  while (std::getline(lines, line)) {
    ++number;
    std::string where = at(origin, number);
    std::string statement = trim(line);
    if (statement.empty() || statement[0] == '*')
      continue;
    size_t gap = statement.find_first_of(" \t");
    std::string command = lower(statement.substr(0, gap));
    if ((command != "set" && command != "setcs") || gap == std::string::npos)
      continue;
    std::string rest = trim(statement.substr(gap));
    if (lower(rest.substr(0, variable.size())) != variable)
      continue;
    if (rest.size() > variable.size() && rest[variable.size()] != '=' &&
        !std::isspace(static_cast<unsigned char>(rest[variable.size()])))
      continue;

    size_t open = rest.find('(');
    size_t close = rest.rfind(')');
    if (open == std::string::npos || close == std::string::npos || close < open ||
        trim(rest.substr(variable.size(), open - variable.size())) != "=" ||
        !trim(rest.substr(close + 1)).empty())
      throw std::runtime_error(where + ": garbled sourcepath line '" + statement +
                               "', expected '" + command + " sourcepath = ( $sourcepath FOLDER ... )'");

    std::vector<std::string> updated;
    for (const std::string &word : split_words(rest.substr(open + 1, close - open - 1), where)) {
      if (word == "$sourcepath" || word == "${sourcepath}") {
        updated.insert(updated.end(), folders.begin(), folders.end());
        continue;
      }
      fs::path folder = expand(word, env, where);
      if (!folder.is_absolute())
        throw std::runtime_error(where + ": sourcepath folder '" + folder.string() + "' is not absolute");
      updated.push_back(folder.lexically_normal().string());
    }
    folders = updated;
  }
}


// ngspice reads $SPICE_SCRIPTS/spinit, else $SPICE_LIB_DIR/scripts/spinit,
// else the spinit under the prefix it was built for, which we take to be the
// one it is installed in.
std::string find_spinit(const std::string &ngspice) {
  auto variable = [](const char *name) {
    const char *value = std::getenv(name);
    return std::string(value ? value : "");
  };

  fs::path spinit;
  std::string origin;
  std::error_code error;
  if (!variable("SPICE_SCRIPTS").empty()) {
    spinit = fs::path(variable("SPICE_SCRIPTS")) / "spinit";
    origin = "$SPICE_SCRIPTS";
  } else if (!variable("SPICE_LIB_DIR").empty()) {
    spinit = fs::path(variable("SPICE_LIB_DIR")) / "scripts" / "spinit";
    origin = "$SPICE_LIB_DIR";
  } else {
    fs::path program = find_program(ngspice);
    fs::path binary = fs::canonical(program, error);
    if (error)
      throw std::runtime_error("cannot resolve ngspice program " + program.string() + ": " +
                               error.message());
    spinit = binary.parent_path().parent_path() / "share" / "ngspice" / "scripts" / "spinit";
    origin = "ngspice at " + binary.string();
  }

  if (!fs::is_regular_file(spinit, error))
    throw std::runtime_error("cannot find ngspice's spinit: tried " + spinit.string() + " (from " +
                             origin + ")");
  return fs::absolute(spinit).lexically_normal().string();
}

}  // namespace

// The program the shell runs for name.
std::string find_program(const std::string &name) {
  if (name.empty())
    throw std::runtime_error("no program given");
  if (name.find('/') != std::string::npos) {
    if (::access(name.c_str(), X_OK) != 0)
      throw std::runtime_error("program " + name + " is not executable");
    return name;
  }

  const char *path = std::getenv("PATH");
  std::string folders = path ? path : "";
  size_t start = 0;
  while (start <= folders.size()) {
    size_t stop = folders.find(':', start);
    if (stop == std::string::npos)
      stop = folders.size();
    fs::path candidate = fs::path(stop == start ? "." : folders.substr(start, stop - start)) / name;
    std::error_code error;
    if (fs::is_regular_file(candidate, error) && ::access(candidate.c_str(), X_OK) == 0)
      return candidate.string();
    start = stop + 1;
  }
  throw std::runtime_error("cannot find program '" + name + "' on PATH (" + folders + ")");
}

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
  env.spinit = find_spinit(env.ngspice);

  // sourcepath
  env.source_path = {fs::path(env.spinit).parent_path().string()};
  apply_sourcepath(read_text_file(env.spinit), env.spinit, env, env.source_path);
  apply_sourcepath(read_text_file(env.spiceinit), env.spiceinit, env, env.source_path);
  return env;
}

std::vector<InputFile> deck_inputs(const std::string &deck_text, const std::string &deck_dir,
                                   const SpiceEnv &env) {
  InputWalk walk{env, fs::absolute(deck_dir).lexically_normal(), {}};
  walk.walk(deck_text, "deck", walk.deck_dir);
  walk.add_spinit();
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

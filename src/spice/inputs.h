// Every file an ngspice run reads, so that a change to any of them changes
// the deck text and so the cache key.
#pragma once

#include <map>
#include <string>
#include <vector>

namespace pecan {

struct SpiceEnv {
  std::string pdk_root;          // /opt/pdk
  std::string pdk = "ihp-sg13g2";
  std::string spiceinit;         // the kit's .spiceinit, copied beside every deck
  std::string ngspice = "ngspice";
  std::vector<std::string> source_path;   // folders .lib and .include search, after the including file's own
};

// The environment for the kit under $PDK_ROOT (default /opt/pdk). Throws
// when the kit folder or its .spiceinit is missing.
SpiceEnv kit_spice_env(const std::string &pdk_root, const std::string &pdk = "ihp-sg13g2");

struct InputFile {
  std::string path;
  std::string sha256;
};

// Follows .include, .inc and .lib (file and section form) from the deck text
// into the files they name, recursively, and adds the .spiceinit and the OSDI
// files that its osdi lines load ($PDK_ROOT and $PDK expanded). Sorted by
// path, each once. A file that cannot be read throws std::runtime_error.
std::vector<InputFile> deck_inputs(const std::string &deck_text, const std::string &deck_dir,
                                   const SpiceEnv &env);

// First line of `ngspice -v` that names the version ("ngspice-45 : ...").
std::string ngspice_version(const SpiceEnv &env);

// Comment lines for a deck header: the version and one "* sha256 PATH" line
// per input file.
std::string deck_header(const std::string &version, const std::vector<InputFile> &inputs);

}  // namespace pecan

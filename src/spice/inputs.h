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
  std::string spinit;            // ngspice's own start-up script
  std::string ngspice = "ngspice";
  std::vector<std::string> source_path;   // ngspice's sourcepath, scripts folder first
};

// The environment for the kit under $PDK_ROOT (default /opt/pdk). The spinit
// is taken from $SPICE_SCRIPTS, else $SPICE_LIB_DIR/scripts, else
// <prefix>/share/ngspice/scripts for the ngspice found at <prefix>/bin on PATH,
// which is where ngspice itself looks. source_path is the spinit's folder
// followed by the folders of every `set sourcepath` or `setcs sourcepath` line
// of the spinit and then the .spiceinit, in order, duplicates kept. Throws when
// the kit folder, its .spiceinit or the spinit is missing, or when a sourcepath
// line is garbled or names a relative folder.
SpiceEnv kit_spice_env(const std::string &pdk_root, const std::string &pdk = "ihp-sg13g2");

struct InputFile {
  std::string path;
  std::string sha256;
};

// Follows .include, .inc and .lib (file and section form) from the deck text
// into the files they name, recursively. A relative name is looked up in
// deck_dir (the folder ngspice runs in, which run_deck empties before every
// run), then in each env.source_path folder, and only then in the including
// file's own folder. Adds the spinit with the code models its codemodel lines
// load, and the .spiceinit with the OSDI files its osdi lines load ($PDK_ROOT
// and $PDK expanded). Sorted by path, each once. A file that cannot be read
// throws std::runtime_error.
std::vector<InputFile> deck_inputs(const std::string &deck_text, const std::string &deck_dir,
                                   const SpiceEnv &env);

// The program the shell runs for name: name itself when it holds a slash,
// else the first executable file of that name on PATH. Throws when there is none.
std::string find_program(const std::string &name);

// First line of `ngspice -v` that names the version ("ngspice-45 : ...").
std::string ngspice_version(const SpiceEnv &env);

// Comment lines for a deck header: the version and one "* sha256 PATH" line
// per input file.
std::string deck_header(const std::string &version, const std::vector<InputFile> &inputs);

}  // namespace pecan

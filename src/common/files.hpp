// ---------------------------------------------------------------------------
// files.hpp  run names, atomic writes and small file helpers
// ---------------------------------------------------------------------------
#pragma once

#include <string>

namespace dapath {

// UTC time and `git describe --always --dirty` of the project root
// (20261219T213000Z-1a2b3c4-dirty). DAPATH_RUN overrides it, so that shards
// started from a jobs file carry the name of their run.
std::string run_name();

// Writes to PATH.tmp and renames, so a failed run never leaves half a file.
void write_file(const std::string& path, const std::string& text);
std::string read_file(const std::string& path);

// Kit paths relative to $PDK_ROOT, so tables read the same on every machine
std::string portable(const std::string& path);

// quoted where the text holds a comma, a quote or a newline
std::string csv_field(const std::string& text);

}  // namespace dapath

// ---------------------------------------------------------------------------
// folders.hpp  project root, its scripts and folder swaps
// ---------------------------------------------------------------------------
#pragma once

#include <string>

namespace dapath {

// project root and its files
// The root is found at run time from the executable, so that no compile
// line carries the source folder and a copy of the tree builds from cache.
std::string executable_folder();
std::string find_root(const std::string& start);
std::string project_root();
std::string script(const std::string& name);
std::string deck_template(const std::string& name);

std::string absolute(const std::string& path);

// Puts the complete folder `fresh` where `target` was. The old target is
// renamed aside first and restored when the second rename fails.
void swap_in(const std::string& fresh, const std::string& target);

// Copies `fresh` beside `target` and renames the copy over it, so a reader
// sees the old file or the whole new one.
void replace_file(const std::string& fresh, const std::string& target);

}  // namespace dapath

// ---------------------------------------------------------------------------
// helpers.hpp  small helpers shared by the unit tests
// ---------------------------------------------------------------------------
#pragma once

#include "common/error.hpp"
#include "common/files.hpp"
#include "common/folders.hpp"

#include <cstdlib>
#include <filesystem>
#include <functional>
#include <string>
#include <sys/wait.h>
#include <vector>

namespace dapath::test_helpers {

// tests/ of the project root found at run time
inline std::string test_folder() { return project_root() + "/tests"; }

// dapath built beside the test binary
inline std::string dapath_binary() { return executable_folder() + "/dapath"; }

// Message of the Error that `action` throws, or "no error".
inline std::string error_of(const std::function<void()>& action)
{
    try {
        action();
    } catch (const Error& error) {
        return error.what();
    }
    return "no error";
}

inline bool contains(const std::string& text, const std::string& part)
{
    return text.find(part) != std::string::npos;
}

// A new folder under the temporary folder, named dapath_PREFIX_XXXXXX
inline std::filesystem::path fresh_folder(const std::string& prefix)
{
    std::string pattern = (std::filesystem::temp_directory_path() / ("dapath_" + prefix + "_XXXXXX")).string();
    std::vector<char> buffer(pattern.begin(), pattern.end());
    buffer.push_back('\0');
    if (!mkdtemp(buffer.data()))
        throw Error("cannot make a folder from " + pattern);
    return std::filesystem::path(buffer.data());
}

struct Outcome {
    int status = -1;
    std::string output;
};

// Runs a shell command in the folder, output and errors together
inline Outcome run_in(const std::filesystem::path& folder, const std::string& command)
{
    std::string line = "cd '" + folder.string() + "' && (" + command + ") >output.txt 2>&1";
    int raw = std::system(line.c_str());
    Outcome outcome;
    outcome.status = WIFEXITED(raw) ? WEXITSTATUS(raw) : -1;
    outcome.output = read_file((folder / "output.txt").string());
    return outcome;
}

}  // namespace dapath::test_helpers

// ---------------------------------------------------------------------------
// tool.hpp  external tool runs with their log
// ---------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <vector>

namespace dapath {

struct ToolRun {
    int status = 0;
    double seconds = 0.0;
    std::string log;
};

// Runs a tool with the settings added to the environment. Standard output
// and error both go to log_path. A tool that cannot be started is an error.
ToolRun run_tool(const std::vector<std::string>& command, const std::map<std::string, std::string>& settings,
                 const std::string& log_path);

// As run_tool, started in `dir` (empty: this one), with standard output to
// out_path and errors to err_path, which may be the same file
ToolRun run_tool_in(const std::string& dir, const std::vector<std::string>& command,
                    const std::map<std::string, std::string>& settings, const std::string& out_path,
                    const std::string& err_path);

// error lines of a failed run, or its last lines when it printed none
std::string failure_of(const ToolRun& run, const std::string& log_path);

}  // namespace dapath

// ---------------------------------------------------------------------------
// tool.cpp  external tool runs with their log
// ---------------------------------------------------------------------------
#include "common/tool.hpp"
#include "common/error.hpp"
#include "common/files.hpp"

#include <cerrno>
#include <chrono>
#include <fcntl.h>
#include <fmt/format.h>
#include <sstream>
#include <sys/wait.h>
#include <unistd.h>

extern char** environ;

namespace dapath {

ToolRun run_tool(const std::vector<std::string>& command, const std::map<std::string, std::string>& settings,
                 const std::string& log_path)
{
    return run_tool_in("", command, settings, log_path, log_path);
}

ToolRun run_tool_in(const std::string& dir, const std::vector<std::string>& command,
                    const std::map<std::string, std::string>& settings, const std::string& out_path,
                    const std::string& err_path)
{
    // environment and arguments built before the fork, so the child only
    // redirects and execs
    std::vector<std::string> environment;
    for (char** entry = environ; *entry; ++entry) {
        std::string text = *entry;
        std::string key = text.substr(0, text.find('='));
        if (!settings.count(key))
            environment.push_back(text);
    }
    for (const auto& [key, value] : settings)
        environment.push_back(key + "=" + value);
    std::vector<char*> envp;
    for (auto& text : environment)
        envp.push_back(text.data());
    envp.push_back(nullptr);
    std::vector<std::string> words = command;
    std::vector<char*> argv;
    for (auto& word : words)
        argv.push_back(word.data());
    argv.push_back(nullptr);

    auto start = std::chrono::steady_clock::now();
    pid_t pid = fork();
    if (pid < 0)
        throw Error(command[0] + ": cannot fork");
    if (pid == 0) {
        int out = open(out_path.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
        int err = err_path == out_path ? out : open(err_path.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
        if (out < 0 || err < 0 || (!dir.empty() && chdir(dir.c_str()) != 0))
            _exit(126);
        dup2(out, STDOUT_FILENO);
        dup2(err, STDERR_FILENO);
        int null = open("/dev/null", O_RDONLY);
        if (null >= 0)
            dup2(null, STDIN_FILENO);
        execvpe(argv[0], argv.data(), envp.data());
        _exit(127);
    }

    int status = 0;
    while (waitpid(pid, &status, 0) < 0)
        if (errno != EINTR)
            throw Error(command[0] + ": lost the child process");

    ToolRun run;
    run.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    if (WIFEXITED(status))
        run.status = WEXITSTATUS(status);
    else
        run.status = 128 + (WIFSIGNALED(status) ? WTERMSIG(status) : 0);
    if (run.status == 126 || run.status == 127)
        throw Error(fmt::format("{}{}: could not be started (status {})", dir.empty() ? "" : dir + ": ", command[0],
                                run.status));
    run.log = read_file(out_path);
    return run;
}

std::string failure_of(const ToolRun& run, const std::string& log_path)
{
    std::string lines;
    std::istringstream in(run.log);
    std::string line;
    std::vector<std::string> tail;
    while (std::getline(in, line)) {
        if (line.find("ERROR") != std::string::npos || line.find("Error") != std::string::npos)
            lines += "\n  " + line;
        tail.push_back(line);
        if (tail.size() > 5)
            tail.erase(tail.begin());
    }
    if (lines.empty())
        for (const auto& last : tail)
            lines += "\n  " + last;
    return fmt::format("{} (exit status {}):{}", log_path, run.status, lines);
}

}  // namespace dapath

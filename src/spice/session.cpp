// ---------------------------------------------------------------------------
// session.cpp  one ngspice process driven through pipes
// ---------------------------------------------------------------------------
#include "spice/session.hpp"
#include "common/error.hpp"
#include "common/kit.hpp"

#include <csignal>
#include <cstdlib>
#include <cstring>
#include <filesystem>
#include <fcntl.h>
#include <sys/wait.h>
#include <unistd.h>

namespace dapath::spice {

void require_tool(const std::string& name)
{
    const char* path = std::getenv("PATH");
    std::string folders = path ? path : "";
    size_t start = 0;
    while (start <= folders.size()) {
        size_t end = folders.find(':', start);
        if (end == std::string::npos)
            end = folders.size();
        std::string folder = folders.substr(start, end - start);
        if (folder.empty())
            folder = ".";
        if (access((folder + "/" + name).c_str(), X_OK) == 0)
            return;
        start = end + 1;
    }
    throw Error(name + ": not found on PATH");
}

void prepare_run_dir(const std::string& run_dir)
{
    std::filesystem::create_directories(run_dir);
    std::filesystem::copy_file(kit::spiceinit(), run_dir + "/.spiceinit",
                               std::filesystem::copy_options::overwrite_existing);
}

Session::Session(const std::string& run_dir, const std::string& deck_name) : run_dir_(run_dir)
{
    int input[2], output[2];
    if (pipe(input) != 0 || pipe(output) != 0)
        throw Error("ngspice: cannot create pipes");

    std::string error_log = run_dir + "/ngspice.log";
    pid_ = fork();
    if (pid_ < 0)
        throw Error("ngspice: cannot fork");
    if (pid_ == 0) {
        dup2(input[0], STDIN_FILENO);
        dup2(output[1], STDOUT_FILENO);
        int error_fd = open(error_log.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
        if (error_fd >= 0)
            dup2(error_fd, STDERR_FILENO);
        close(input[0]);
        close(input[1]);
        close(output[0]);
        close(output[1]);
        if (chdir(run_dir.c_str()) != 0)
            _exit(127);
        setenv("PDK", "ihp-sg13g2", 1);
        setenv("OMP_NUM_THREADS", "1", 1);
        execlp("ngspice", "ngspice", "-p", deck_name.c_str(), static_cast<char*>(nullptr));
        _exit(127);
    }
    close(input[0]);
    close(output[1]);
    to_child_ = input[1];
    from_child_ = output[0];
    signal(SIGPIPE, SIG_IGN);

    log_.open(run_dir + "/session.ctl");
    // *ng_script makes `source` run the file against the loaded deck
    // instead of replacing it with an empty circuit
    log_ << "*ng_script\n* dapath session on " << deck_name << "\n.control\n";
    stdout_log_.open(run_dir + "/ngspice.out");
    run({"set num_threads=1"});
}

Session::~Session()
{
    log_ << ".endc\n";
    log_.close();
    if (to_child_ >= 0) {
        const char quit[] = "quit\n";
        ssize_t ignored = write(to_child_, quit, sizeof quit - 1);
        (void)ignored;
        close(to_child_);
    }
    if (from_child_ >= 0)
        close(from_child_);
    if (pid_ > 0) {
        int status = 0;
        waitpid(pid_, &status, 0);
    }
}

bool Session::read_line(std::string& line)
{
    while (true) {
        auto newline = pending_.find('\n');
        if (newline != std::string::npos) {
            line = pending_.substr(0, newline);
            pending_.erase(0, newline + 1);
            return true;
        }
        char buffer[4096];
        ssize_t count = read(from_child_, buffer, sizeof buffer);
        if (count < 0 && errno == EINTR)
            continue;
        if (count <= 0)
            return false;
        pending_.append(buffer, size_t(count));
    }
}

std::vector<std::string> Session::run(const std::vector<std::string>& commands)
{
    std::string marker = "@@end " + std::to_string(++marker_);
    std::string text;
    for (const auto& command : commands) {
        text += command + "\n";
        if (command.rfind("tran ", 0) == 0)
            ++transients_;
    }
    log_ << text;
    log_.flush();
    text += "echo " + marker + "\n";

    const char* data = text.data();
    size_t left = text.size();
    while (left > 0) {
        ssize_t written = write(to_child_, data, left);
        if (written < 0 && errno == EINTR)
            continue;
        if (written <= 0)
            throw Error(run_dir_ + ": ngspice has exited (see ngspice.log)");
        data += written;
        left -= size_t(written);
    }

    std::vector<std::string> tagged;
    std::string line;
    while (read_line(line)) {
        stdout_log_ << line << '\n';
        if (line == marker)
            return tagged;
        if (line.rfind("@@", 0) == 0)
            tagged.push_back(line);
    }
    stdout_log_.flush();
    throw Error(run_dir_ + ": ngspice has exited (see ngspice.log)");
}

}  // namespace dapath::spice

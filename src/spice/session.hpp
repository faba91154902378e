// ---------------------------------------------------------------------------
// session.hpp  one ngspice process driven through pipes
// ---------------------------------------------------------------------------
#pragma once

#include <fstream>
#include <string>
#include <vector>

namespace dapath::spice {

// what a shard talks to
class Simulator {
public:
    virtual ~Simulator() = default;

    // Returns the "@@" lines that the commands printed.
    virtual std::vector<std::string> run(const std::vector<std::string>& commands) = 0;
    virtual int transients() const = 0;
};

// ngspice in pipe mode, one process a run folder. Every command sent is
// appended to the script session.ctl, which `source session.ctl` runs again
// against the loaded deck (its result lines come out at 27 C, because
// `option temp` after `reset` does not take in a script).
class Session : public Simulator {
public:
    Session(const std::string& run_dir, const std::string& deck_name);
    ~Session() override;

    Session(const Session&) = delete;
    Session& operator=(const Session&) = delete;

    std::vector<std::string> run(const std::vector<std::string>& commands) override;
    int transients() const override { return transients_; }

private:
    std::string run_dir_;
    int pid_ = -1;
    int to_child_ = -1;
    int from_child_ = -1;
    std::string pending_;
    std::ofstream log_;
    std::ofstream stdout_log_;
    long marker_ = 0;
    int transients_ = 0;

    bool read_line(std::string& line);
};

// Throws Error naming the tool when it is not on PATH.
void require_tool(const std::string& name);

// Copies the kit's .spiceinit into the run folder.
void prepare_run_dir(const std::string& run_dir);

}  // namespace dapath::spice

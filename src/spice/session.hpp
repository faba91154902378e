// ---------------------------------------------------------------------------
// session.hpp  one ngspice process driven through pipes
// ---------------------------------------------------------------------------
#pragma once

#include <fstream>
#include <string>
#include <vector>

namespace dapath::spice {

// ngspice in pipe mode (-p) with the deck loaded, in its own run folder
// with the kit's .spiceinit beside the deck and PDK=ihp-sg13g2. Every
// command sent is appended to session.ctl, so the whole session can be
// replayed with `source session.ctl` after loading the deck. ngspice's
// standard error goes to ngspice.log.
class Session {
public:
    Session(const std::string& run_dir, const std::string& deck_name);
    ~Session();

    Session(const Session&) = delete;
    Session& operator=(const Session&) = delete;

    // Sends the commands and returns every standard-output line that starts
    // with "@@", up to the end marker. Throws Error when ngspice has exited.
    std::vector<std::string> run(const std::vector<std::string>& commands);

    int transients() const { return transients_; }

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

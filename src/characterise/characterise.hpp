// ---------------------------------------------------------------------------
// characterise.hpp  shards, workers and the written library
// ---------------------------------------------------------------------------
#pragma once

#include "common/config.hpp"

#include <string>
#include <vector>

namespace dapath::characterise {

struct Options {
    Config config;
    std::vector<std::string> corners;  // empty: the configuration's
    bool sample = false;               // the CI sample instead of every cell
    int jobs = 0;                      // 0: one worker a core
    std::string jobs_file;             // write one shard command a line and stop
    bool collect = false;              // read run folders left by a jobs file
};

// Returns 0 when every cell was written at every corner asked for, 1 when
// any was left out, 2 when a corner's pairing is unconfirmed.
int run(const Options& options);

}  // namespace dapath::characterise

// ---------------------------------------------------------------------------
// calibrate.hpp  calibration chains against stages driven alone
// ---------------------------------------------------------------------------
#pragma once

#include "common/config.hpp"

#include <string>
#include <vector>

namespace dapath::calibrate {

struct Options {
    Config config;
    std::vector<std::string> corners;                  // empty: the configuration's
    int jobs = 0;                                      // 0: one worker a core
    std::string chains  = "tests/cases/calibration";  // the calibration set
    std::string library = "lib";                       // pin capacitance of record
};

// 0 when every chain ran at every corner, 1 when any failed
int run(const Options& options);

}  // namespace dapath::calibrate

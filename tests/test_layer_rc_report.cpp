// ---------------------------------------------------------------------------
// test_layer_rc_report.cpp  the layer RC report needs FLOW_HOME
// ---------------------------------------------------------------------------
#include "common/folders.hpp"
#include "helpers.hpp"

#include <gtest/gtest.h>

#include <filesystem>
#include <string>

using namespace dapath;
using dapath::test_helpers::contains;
using dapath::test_helpers::fresh_folder;
using dapath::test_helpers::Outcome;
using dapath::test_helpers::run_in;

namespace fs = std::filesystem;

// unset and empty alike
TEST(LayerRcReport, MissingFlowHomeStopsNamingIt)
{
    const std::string script = project_root() + "/scripts/layer_rc_report.py";
    for (const char* environment : {"env -u FLOW_HOME", "FLOW_HOME="}) {
        const fs::path folder = fresh_folder("layer_rc_report");
        const Outcome outcome =
            run_in(folder, std::string(environment) + " python3 '" + script + "' --out report.md");
        EXPECT_NE(outcome.status, 0) << environment << "\n" << outcome.output;
        EXPECT_TRUE(contains(outcome.output, "FLOW_HOME is not set")) << environment << "\n" << outcome.output;
        EXPECT_FALSE(fs::exists(folder / "report.md")) << environment;
        fs::remove_all(folder);
    }
}

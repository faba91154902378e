// ---------------------------------------------------------------------------
// files.cpp  run names, atomic writes and small file helpers
// ---------------------------------------------------------------------------
#include "common/files.hpp"
#include "common/error.hpp"
#include "common/folders.hpp"

#include <array>
#include <cstdio>
#include <cstdlib>
#include <ctime>
#include <filesystem>
#include <fstream>
#include <sstream>

namespace dapath {

namespace {

std::string describe()
{
    std::string command = "git -C '" + project_root() + "' describe --always --dirty 2>/dev/null";
    FILE* pipe = popen(command.c_str(), "r");
    if (!pipe)
        return "nogit";
    std::array<char, 256> buffer{};
    std::string text;
    while (fgets(buffer.data(), buffer.size(), pipe))
        text += buffer.data();
    int status = pclose(pipe);
    while (!text.empty() && (text.back() == '\n' || text.back() == '\r'))
        text.pop_back();
    if (status != 0 || text.empty())
        return "nogit";
    return text;
}

}  // namespace

std::string run_name()
{
    if (const char* given = std::getenv("DAPATH_RUN"); given && *given)
        return given;
    static const std::string name = [] {
        std::time_t now = std::time(nullptr);
        std::tm utc{};
        gmtime_r(&now, &utc);
        char stamp[32];
        std::strftime(stamp, sizeof stamp, "%Y%m%dT%H%M%SZ", &utc);
        return std::string(stamp) + "-" + describe();
    }();
    return name;
}

void write_file(const std::string& path, const std::string& text)
{
    std::filesystem::path target(path);
    if (target.has_parent_path())
        std::filesystem::create_directories(target.parent_path());
    std::string temporary = path + ".tmp";
    {
        std::ofstream out(temporary, std::ios::binary);
        if (!out)
            throw Error(temporary + ": cannot write");
        out << text;
        out.close();
        if (!out)
            throw Error(temporary + ": write failed");
    }
    std::filesystem::rename(temporary, target);
}

std::string portable(const std::string& path)
{
    std::string text = path;
    const char* root = std::getenv("PDK_ROOT");
    if (root && *root) {
        std::string prefix = std::string(root);
        while (prefix.size() > 1 && prefix.back() == '/')
            prefix.pop_back();
        if (text.compare(0, prefix.size() + 1, prefix + "/") == 0)
            text = "$PDK_ROOT" + text.substr(prefix.size());
    }
    return text;
}

std::string csv_field(const std::string& text)
{
    if (text.find_first_of(",\"\n") == std::string::npos)
        return text;
    std::string quoted = "\"";
    for (char c : text) {
        if (c == '"')
            quoted += '"';
        quoted += c;
    }
    return quoted + "\"";
}

std::string read_file(const std::string& path)
{
    std::ifstream in(path, std::ios::binary);
    if (!in)
        throw Error(path + ": cannot read");
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

}  // namespace dapath

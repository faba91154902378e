// ---------------------------------------------------------------------------
// folders.cpp  project root, its scripts and folder swaps
// ---------------------------------------------------------------------------
#include "common/folders.hpp"
#include "common/error.hpp"

#include <filesystem>

namespace dapath {

namespace fs = std::filesystem;

// ---------------------------------------------------------------------------
// project root
// ---------------------------------------------------------------------------

namespace {

bool holds_layout(const fs::path& folder)
{
    std::error_code error;
    return fs::is_regular_file(folder / "tcl" / "input.tcl", error) && fs::is_directory(folder / "decks", error);
}

}  // namespace

std::string executable_folder()
{
    std::error_code error;
    fs::path executable = fs::canonical("/proc/self/exe", error);
    if (error)
        throw Error("/proc/self/exe: cannot resolve the running executable (" + error.message() + ")");
    return executable.parent_path().string();
}

std::string find_root(const std::string& start)
{
    fs::path first = fs::absolute(start).lexically_normal();
    if (!first.has_filename() && first.has_parent_path())
        first = first.parent_path();
    for (fs::path folder = first;; folder = folder.parent_path()) {
        if (holds_layout(folder))
            return folder.string();
        if (folder == folder.parent_path())
            break;
    }
    throw Error("no project root (tcl/input.tcl and decks/) in " + first.string() + " or any folder above it");
}

std::string project_root()
{
    static const std::string root = find_root(executable_folder());
    return root;
}

std::string script(const std::string& name) { return project_root() + "/tcl/" + name; }

std::string deck_template(const std::string& name) { return project_root() + "/decks/" + name; }

std::string absolute(const std::string& path) { return fs::absolute(path).lexically_normal().string(); }

// ---------------------------------------------------------------------------
// swaps
// ---------------------------------------------------------------------------

void swap_in(const std::string& fresh, const std::string& target)
{
    if (!fs::is_directory(fresh))
        throw Error(fresh + ": no folder to swap in");
    std::error_code error;
    if (!fs::exists(target)) {
        fs::rename(fresh, target, error);
        if (error)
            throw Error(target + ": cannot rename " + fresh + " into place (" + error.message() + ")");
        return;
    }

    std::string old = target + ".old";
    fs::remove_all(old);
    fs::rename(target, old, error);
    if (error)
        throw Error(target + ": cannot move aside (" + error.message() + ")");
    fs::rename(fresh, target, error);
    if (error) {
        std::error_code restore;
        fs::rename(old, target, restore);
        throw Error(target + ": cannot rename " + fresh + " into place (" + error.message() + ")");
    }
    fs::remove_all(old);
}

void replace_file(const std::string& fresh, const std::string& target)
{
    if (!fs::is_regular_file(fresh))
        throw Error(fresh + ": no file to put in place");
    std::string beside = target + ".new";
    std::error_code error;
    fs::copy_file(fresh, beside, fs::copy_options::overwrite_existing, error);
    if (error)
        throw Error(beside + ": cannot write (" + error.message() + ")");
    fs::rename(beside, target, error);
    if (error)
        throw Error(target + ": cannot rename " + beside + " into place (" + error.message() + ")");
}

}  // namespace dapath

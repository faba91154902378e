// ---------------------------------------------------------------------------
// replay.hpp  ngspice stand-ins that answer with result lines
// ---------------------------------------------------------------------------
#pragma once

#include "common/error.hpp"
#include "common/files.hpp"
#include "common/numbers.hpp"
#include "spice/session.hpp"

#include <deque>
#include <fmt/format.h>
#include <functional>
#include <map>
#include <memory>
#include <sstream>
#include <string>
#include <vector>

namespace dapath::test_helpers {

// One result line asked for: its prefix ("@@P", "@@Q", "@@L", or a flop's "@@C",
// "@@F", "@@H" and "@@S"), its tag, and the words after the tag, of which a
// point's last two are its window lengths.
struct Request {
    std::string prefix;
    std::string tag;
    std::vector<std::string> words;  // the echo command's words after the tag
};

// Returns the numbers of the line, or no numbers for a missing line.
using Answer = std::function<std::vector<double>(const Request& request)>;

// every batch of commands sent, one entry a run() call
using Sent = std::vector<std::vector<std::string>>;

class FakeNgspice : public spice::Simulator {
public:
    explicit FakeNgspice(Answer answer, Sent* sent = nullptr) : answer_(std::move(answer)), sent_(sent) {}

    std::vector<std::string> run(const std::vector<std::string>& commands) override
    {
        if (sent_)
            sent_->push_back(commands);
        std::vector<std::string> lines;
        for (const auto& command : commands) {
            if (command.rfind("tran ", 0) == 0)
                ++transients_;
            bool answered = false;
            for (const char* prefix : {"echo @@P ", "echo @@Q ", "echo @@L ", "echo @@C ", "echo @@F ", "echo @@H ", "echo @@S "})
                answered = answered || command.rfind(prefix, 0) == 0;
            if (!answered)
                continue;
            std::istringstream words(command.substr(5));
            Request request;
            words >> request.prefix >> request.tag;
            std::string word;
            while (words >> word)
                request.words.push_back(word);
            std::vector<double> values = answer_(request);
            if (values.empty())
                continue;
            std::string line = request.prefix + " " + request.tag;
            for (double value : values)
                line += fmt::format(" {:.9e}", value);
            lines.push_back(line);
        }
        return lines;
    }

    int transients() const override { return transients_; }

private:
    Answer answer_;
    Sent* sent_;
    int transients_ = 0;
};

// Result lines of a real run, answered in the order they were printed.
class Recording {
public:
    explicit Recording(const std::string& path)
    {
        std::istringstream in(read_file(path));
        std::string line;
        while (std::getline(in, line)) {
            if (line.empty() || line[0] == '*')
                continue;
            std::istringstream words(line);
            std::string prefix, tag;
            words >> prefix >> tag;
            std::string rest;
            std::getline(words, rest);
            lines_[prefix + " " + tag].push_back(parse_numbers(rest, path));
        }
        if (lines_.empty())
            throw Error(path + ": no result lines");
    }

    std::vector<double> next(const Request& request)
    {
        auto found = lines_.find(request.prefix + " " + request.tag);
        if (found == lines_.end() || found->second.empty())
            return {};
        std::vector<double> values = found->second.front();
        found->second.pop_front();
        return values;
    }

private:
    std::map<std::string, std::deque<std::vector<double>>> lines_;
};

// A flop's held states for `answer`: the cleared operating point's nodes
// ("@@S") and the state reached before a held transient ("@@H": supply,
// temperature, Q and Q_N of the label's Q, then the nodes), each at 0.6 V.
inline Answer with_held(Answer answer, double vdd)
{
    return [answer, vdd](const Request& request) -> std::vector<double> {
        if (request.prefix == "@@S")
            return std::vector<double>(request.words.size(), 0.6);
        if (request.prefix != "@@H" || request.tag.find("/held/") == std::string::npos)
            return answer(request);
        bool q = request.tag.find("Q=1") != std::string::npos;
        std::vector<double> values = {vdd, 25, q ? vdd : 0.0, q ? 0.0 : vdd};
        values.resize(request.words.size(), 0.6);
        return values;
    };
}

inline std::function<std::unique_ptr<spice::Simulator>(const std::string&, const std::string&)>
opener(const Answer& answer, Sent* sent = nullptr)
{
    return [answer, sent](const std::string&, const std::string&) {
        return std::make_unique<FakeNgspice>(answer, sent);
    };
}

}  // namespace dapath::test_helpers

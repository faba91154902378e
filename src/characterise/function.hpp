// ---------------------------------------------------------------------------
// function.hpp  Liberty boolean functions and side states
// ---------------------------------------------------------------------------
#pragma once

#include <map>
#include <memory>
#include <string>
#include <vector>

namespace dapath::characterise {

using Assignment = std::map<std::string, bool>;

// Liberty function or `when` string, with ! ' * & + | ^ ( ) 1 0 and
// juxtaposition for AND
class Function {
public:
    Function() = default;
    explicit Function(const std::string& text);

    bool evaluate(const Assignment& values) const;  // throws on an unset name
    const std::vector<std::string>& names() const { return names_; }
    const std::string& text() const { return text_; }
    bool empty() const { return !root_; }

    struct Node;

private:
    std::string text_;
    std::shared_ptr<const Node> root_;
    std::vector<std::string> names_;
};

// side-input values under which one input switches the output
struct SideState {
    Assignment side;
    bool output_rises_with_input = false;

    std::string label() const;  // "B=1 C=0", or "-" with no side pins
};

// in ascending binary order of `inputs` less `related`
std::vector<SideState> sensitising_states(const Function& function,
                                          const std::vector<std::string>& inputs,
                                          const std::string& related);

// A `when` that no state satisfies is an error.
std::vector<SideState> states_for_when(const std::vector<SideState>& all,
                                       const std::string& when,
                                       const std::string& context);

// index of the largest value, the first of equals
size_t slowest(const std::vector<double>& values);

// index of the value of largest magnitude, either sign, the first of equals
size_t farthest(const std::vector<double>& values);

// positive_unate, negative_unate or non_unate
std::string sense_of(const std::vector<SideState>& states);

}  // namespace dapath::characterise

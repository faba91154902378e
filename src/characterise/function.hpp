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

// A parsed Liberty function or `when` string: ! ' * & + | ^ ( ) 1 0 and
// juxtaposition for AND.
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

// One way to make an input switch the output: values of the other inputs,
// and the output edge that a rising input gives.
struct SideState {
    Assignment side;
    bool output_rises_with_input = false;

    std::string label() const;  // "B=1 C=0", or "-" with no side pins
};

// Every assignment of the side inputs under which `related` switches the
// output, in ascending binary order of `inputs` less `related`.
std::vector<SideState> sensitising_states(const Function& function,
                                          const std::vector<std::string>& inputs,
                                          const std::string& related);

// The states of `all` that satisfy `when`; throws Error when none does.
std::vector<SideState> states_for_when(const std::vector<SideState>& all,
                                       const std::string& when,
                                       const std::string& context);

// Index of the largest value, the first of equals; throws Error on an
// empty list or a value that is not a number.
size_t slowest(const std::vector<double>& values);

// The sense that the states give: positive_unate, negative_unate or
// non_unate.
std::string sense_of(const std::vector<SideState>& states);

}  // namespace dapath::characterise

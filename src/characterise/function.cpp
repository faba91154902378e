// ---------------------------------------------------------------------------
// function.cpp  Liberty boolean functions and side states
// ---------------------------------------------------------------------------
#include "characterise/function.hpp"
#include "common/error.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>

namespace dapath::characterise {

struct Function::Node {
    char op = 0;  // 'v' name, 'c' constant, '!' not, '&' and, '|' or, '^' xor
    std::string name;
    bool constant = false;
    std::shared_ptr<const Node> left;
    std::shared_ptr<const Node> right;
};

namespace {

using NodePtr = std::shared_ptr<const Function::Node>;

// Recursive descent: or := xor ('+'|'|' xor)*, xor := and ('^' and)*,
// and := unary (('*'|'&'|juxtaposed) unary)*, unary := '!' unary | atom '\''*
class Parser {
public:
    Parser(const std::string& text, std::vector<std::string>& names) : text_(text), names_(names) {}

    NodePtr parse()
    {
        NodePtr node = parse_or();
        skip();
        if (position_ != text_.size())
            fail("unexpected '" + std::string(1, text_[position_]) + "'");
        return node;
    }

private:
    const std::string& text_;
    std::vector<std::string>& names_;
    size_t position_ = 0;

    [[noreturn]] void fail(const std::string& message) const
    {
        throw Error("function \"" + text_ + "\": " + message + " at column " +
                    std::to_string(position_ + 1));
    }

    void skip()
    {
        while (position_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[position_])))
            ++position_;
    }

    bool peek(char c)
    {
        skip();
        return position_ < text_.size() && text_[position_] == c;
    }

    static NodePtr binary(char op, NodePtr left, NodePtr right)
    {
        auto node = std::make_shared<Function::Node>();
        node->op = op;
        node->left = std::move(left);
        node->right = std::move(right);
        return node;
    }

    NodePtr parse_or()
    {
        NodePtr node = parse_xor();
        while (peek('+') || peek('|')) {
            ++position_;
            node = binary('|', node, parse_xor());
        }
        return node;
    }

    NodePtr parse_xor()
    {
        NodePtr node = parse_and();
        while (peek('^')) {
            ++position_;
            node = binary('^', node, parse_and());
        }
        return node;
    }

    bool starts_unary()
    {
        skip();
        if (position_ >= text_.size())
            return false;
        char c = text_[position_];
        return c == '!' || c == '(' || std::isalnum(static_cast<unsigned char>(c)) || c == '_';
    }

    NodePtr parse_and()
    {
        NodePtr node = parse_unary();
        while (true) {
            if (peek('*') || peek('&')) {
                ++position_;
                node = binary('&', node, parse_unary());
            } else if (starts_unary()) {
                node = binary('&', node, parse_unary());
            } else {
                return node;
            }
        }
    }

    NodePtr parse_unary()
    {
        if (peek('!')) {
            ++position_;
            auto node = std::make_shared<Function::Node>();
            node->op = '!';
            node->left = parse_unary();
            return node;
        }
        NodePtr node = parse_atom();
        while (peek('\'')) {
            ++position_;
            auto inverted = std::make_shared<Function::Node>();
            inverted->op = '!';
            inverted->left = node;
            node = inverted;
        }
        return node;
    }

    NodePtr parse_atom()
    {
        skip();
        if (position_ >= text_.size())
            fail("unexpected end");
        char c = text_[position_];
        if (c == '(') {
            ++position_;
            NodePtr node = parse_or();
            if (!peek(')'))
                fail("missing ')'");
            ++position_;
            return node;
        }
        if (c == '0' || c == '1') {
            ++position_;
            auto node = std::make_shared<Function::Node>();
            node->op = 'c';
            node->constant = c == '1';
            return node;
        }
        if (std::isalpha(static_cast<unsigned char>(c)) || c == '_') {
            size_t start = position_;
            while (position_ < text_.size() &&
                   (std::isalnum(static_cast<unsigned char>(text_[position_])) || text_[position_] == '_'))
                ++position_;
            auto node = std::make_shared<Function::Node>();
            node->op = 'v';
            node->name = text_.substr(start, position_ - start);
            if (std::find(names_.begin(), names_.end(), node->name) == names_.end())
                names_.push_back(node->name);
            return node;
        }
        fail("unexpected '" + std::string(1, c) + "'");
    }
};

bool evaluate_node(const Function::Node& node, const Assignment& values, const std::string& text)
{
    switch (node.op) {
    case 'c':
        return node.constant;
    case 'v': {
        auto found = values.find(node.name);
        if (found == values.end())
            throw Error("function \"" + text + "\": no value for " + node.name);
        return found->second;
    }
    case '!':
        return !evaluate_node(*node.left, values, text);
    case '&':
        return evaluate_node(*node.left, values, text) && evaluate_node(*node.right, values, text);
    case '|':
        return evaluate_node(*node.left, values, text) || evaluate_node(*node.right, values, text);
    case '^':
        return evaluate_node(*node.left, values, text) != evaluate_node(*node.right, values, text);
    }
    throw Error("function \"" + text + "\": bad node");
}

}  // namespace

Function::Function(const std::string& text) : text_(text)
{
    Parser parser(text, names_);
    root_ = parser.parse();
}

bool Function::evaluate(const Assignment& values) const
{
    if (!root_)
        throw Error("empty function");
    return evaluate_node(*root_, values, text_);
}

std::string SideState::label() const
{
    if (side.empty())
        return "-";
    std::string text;
    for (const auto& [name, value] : side) {
        if (!text.empty())
            text += ' ';
        text += name + "=" + (value ? "1" : "0");
    }
    return text;
}

std::vector<SideState> sensitising_states(const Function& function,
                                          const std::vector<std::string>& inputs,
                                          const std::string& related)
{
    std::vector<std::string> side;
    for (const auto& name : inputs)
        if (name != related)
            side.push_back(name);
    if (std::find(inputs.begin(), inputs.end(), related) == inputs.end())
        throw Error("function \"" + function.text() + "\": " + related + " is not an input");

    std::vector<SideState> states;
    const size_t count = size_t(1) << side.size();
    for (size_t code = 0; code < count; ++code) {
        Assignment values;
        for (size_t bit = 0; bit < side.size(); ++bit)
            values[side[bit]] = (code >> (side.size() - 1 - bit)) & 1;
        Assignment low = values, high = values;
        low[related] = false;
        high[related] = true;
        bool before = function.evaluate(low);
        bool after = function.evaluate(high);
        if (before == after)
            continue;
        states.push_back({values, after});
    }
    return states;
}

std::vector<SideState> states_for_when(const std::vector<SideState>& all,
                                       const std::string& when,
                                       const std::string& context)
{
    if (when.empty())
        return all;
    Function condition(when);
    std::vector<SideState> chosen;
    for (const auto& state : all) {
        for (const auto& name : condition.names())
            if (!state.side.count(name))
                throw Error(context + ": when \"" + when + "\" names " + name +
                            ", which is not a side input");
        if (condition.evaluate(state.side))
            chosen.push_back(state);
    }
    if (chosen.empty())
        throw Error(context + ": no sensitising state satisfies when \"" + when + "\"");
    return chosen;
}

size_t farthest(const std::vector<double>& values)
{
    std::vector<double> magnitudes;
    for (double value : values)
        magnitudes.push_back(std::fabs(value));
    return slowest(magnitudes);
}

size_t slowest(const std::vector<double>& values)
{
    if (values.empty())
        throw Error("slowest of no values");
    size_t chosen = 0;
    for (size_t k = 0; k < values.size(); ++k) {
        if (std::isnan(values[k]))
            throw Error("slowest: value is not a number");
        if (values[k] > values[chosen])
            chosen = k;
    }
    return chosen;
}

std::string sense_of(const std::vector<SideState>& states)
{
    bool rises = false, falls = false;
    for (const auto& state : states)
        (state.output_rises_with_input ? rises : falls) = true;
    if (rises && falls)
        return "non_unate";
    return rises ? "positive_unate" : "negative_unate";
}

}  // namespace dapath::characterise

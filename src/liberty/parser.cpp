// ---------------------------------------------------------------------------
// parser.cpp  Liberty tokenizer and recursive group parser
// ---------------------------------------------------------------------------
#include "liberty/parser.hpp"

#include "common/files.hpp"
#include "common/numbers.hpp"

#include <filesystem>
#include <string_view>

namespace dapath::liberty {

namespace {

// ---------------------------------------------------------------------------
// Tokenizer
// ---------------------------------------------------------------------------

enum class Kind { Word, String, Open, Close, LeftBrace, RightBrace, Colon, Semicolon, Comma, End };

struct Token {
    Kind kind = Kind::End;
    std::string_view text;    // words and strings without continuations
    std::string unescaped;    // strings that held a backslash-newline
    int line = 0;
    bool newline_before = false;

    std::string value() const
    {
        if (kind == Kind::String && !unescaped.empty())
            return unescaped;
        return std::string(text);
    }
};

const char* describe(Kind kind)
{
    switch (kind) {
    case Kind::Word:       return "name";
    case Kind::String:     return "string";
    case Kind::Open:       return "'('";
    case Kind::Close:      return "')'";
    case Kind::LeftBrace:  return "'{'";
    case Kind::RightBrace: return "'}'";
    case Kind::Colon:      return "':'";
    case Kind::Semicolon:  return "';'";
    case Kind::Comma:      return "','";
    case Kind::End:        return "end of file";
    }
    return "token";
}

bool is_space(char c) { return c == ' ' || c == '\t' || c == '\r' || c == '\f' || c == '\v'; }

bool ends_word(char c)
{
    return is_space(c) || c == '\n' || c == '(' || c == ')' || c == '{' || c == '}' ||
           c == ':' || c == ';' || c == ',' || c == '"';
}

class Lexer {
public:
    Lexer(std::string_view text, const std::string& file) : text_(text), file_(file) {}

    Token next()
    {
        Token token;
        token.newline_before = skip_blanks();
        token.line = line_;
        if (at_ >= text_.size())
            return token;

        char c = text_[at_];
        switch (c) {
        case '(': return single(token, Kind::Open);
        case ')': return single(token, Kind::Close);
        case '{': return single(token, Kind::LeftBrace);
        case '}': return single(token, Kind::RightBrace);
        case ':': return single(token, Kind::Colon);
        case ';': return single(token, Kind::Semicolon);
        case ',': return single(token, Kind::Comma);
        case '"': return string(token);
        default:  return word(token);
        }
    }

    [[noreturn]] void fail(int line, const std::string& message) const
    {
        throw Error(file_ + ":" + std::to_string(line) + ": " + message);
    }

private:
    Token& single(Token& token, Kind kind)
    {
        token.kind = kind;
        token.text = text_.substr(at_, 1);
        ++at_;
        return token;
    }

    // Returns true when a newline that ends a statement was skipped.
    bool skip_blanks()
    {
        bool newline = false;
        while (at_ < text_.size()) {
            char c = text_[at_];
            if (c == '\n') {
                newline = true;
                ++line_;
                ++at_;
            } else if (is_space(c)) {
                ++at_;
            } else if (c == '\\' && continuation(at_)) {
                skip_continuation();
            } else if (c == '/' && peek(1) == '*') {
                int start = line_;
                std::size_t close = text_.find("*/", at_ + 2);
                if (close == std::string_view::npos)
                    fail(start, "unterminated comment");
                count_lines(at_, close + 2);
                if (line_ != start)
                    newline = true;
                at_ = close + 2;
            } else if (c == '/' && peek(1) == '/') {
                while (at_ < text_.size() && text_[at_] != '\n')
                    ++at_;
            } else {
                break;
            }
        }
        return newline;
    }

    char peek(std::size_t ahead) const
    {
        return at_ + ahead < text_.size() ? text_[at_ + ahead] : '\0';
    }

    // backslash, blanks, end of line
    bool continuation(std::size_t position) const
    {
        std::size_t i = position + 1;
        while (i < text_.size() && (text_[i] == ' ' || text_[i] == '\t' || text_[i] == '\r'))
            ++i;
        return i >= text_.size() || text_[i] == '\n';
    }

    void skip_continuation()
    {
        ++at_;
        while (at_ < text_.size() && text_[at_] != '\n')
            ++at_;
        if (at_ < text_.size()) {
            ++at_;
            ++line_;
        }
    }

    void count_lines(std::size_t from, std::size_t to)
    {
        for (std::size_t i = from; i < to; ++i)
            if (text_[i] == '\n')
                ++line_;
    }

    // A backslash before any other character keeps both, so \" stays in
    // the value and does not close the string.
    Token& string(Token& token)
    {
        token.kind = Kind::String;
        int start = line_;
        std::size_t begin = ++at_;
        bool joined = false;
        while (true) {
            if (at_ >= text_.size())
                fail(start, "unterminated string");
            char c = text_[at_];
            if (c == '"')
                break;
            if (c == '\\' && at_ + 1 < text_.size()) {
                if (continuation(at_)) {
                    if (!joined)
                        token.unescaped.assign(text_.substr(begin, at_ - begin));
                    joined = true;
                    skip_continuation();
                    continue;
                }
                if (joined)
                    token.unescaped += c;
                ++at_;
                c = text_[at_];
            }
            if (c == '\n')
                ++line_;
            if (joined)
                token.unescaped += c;
            ++at_;
        }
        token.text = text_.substr(begin, at_ - begin);
        ++at_;

        // An empty string that only held a continuation stays empty.
        if (joined && token.unescaped.empty())
            token.text = {};
        return token;
    }

    Token& word(Token& token)
    {
        token.kind = Kind::Word;
        std::size_t begin = at_;
        while (at_ < text_.size()) {
            char c = text_[at_];
            if (ends_word(c))
                break;
            if (c == '/' && (peek(1) == '*' || peek(1) == '/'))
                break;
            if (c == '\\' && continuation(at_))
                break;
            ++at_;
        }
        token.text = text_.substr(begin, at_ - begin);
        return token;
    }

    std::string_view text_;
    const std::string& file_;
    std::size_t at_ = 0;
    int line_ = 1;
};

// ---------------------------------------------------------------------------
// Parser
// ---------------------------------------------------------------------------

class Parser {
public:
    Parser(std::string_view text, const std::string& file) : lexer_(text, file), file_(file)
    {
        advance();
    }

    Group library()
    {
        while (current_.kind == Kind::Semicolon)
            advance();
        if (current_.kind == Kind::End)
            lexer_.fail(current_.line, "no library group");

        Token name = expect_word();
        if (current_.kind != Kind::Open)
            unexpected("'(' after " + std::string(name.text));
        std::vector<std::string> args = list();
        if (current_.kind != Kind::LeftBrace)
            unexpected("'{' to open group " + std::string(name.text));
        Group top = group(name, std::move(args));

        while (current_.kind == Kind::Semicolon)
            advance();
        if (current_.kind != Kind::End)
            unexpected("end of file after group " + top.type);
        return top;
    }

private:
    void advance() { current_ = lexer_.next(); }

    [[noreturn]] void unexpected(const std::string& wanted) const
    {
        std::string found = describe(current_.kind);
        if (current_.kind == Kind::Word || current_.kind == Kind::String)
            found += " '" + current_.value() + "'";
        lexer_.fail(current_.line, "unexpected " + found + ", expected " + wanted);
    }

    Token expect_word()
    {
        if (current_.kind != Kind::Word)
            unexpected("a name");
        Token name = current_;
        advance();
        return name;
    }

    // ( item, item, ... ) with the current token on '('. Words inside one
    // item are joined by a single space.
    std::vector<std::string> list()
    {
        int open_line = current_.line;
        advance();
        std::vector<std::string> items;
        std::string item;
        bool filled = false;
        bool after_comma = false;
        while (true) {
            switch (current_.kind) {
            case Kind::Word:
            case Kind::String:
                if (filled && !item.empty())
                    item += ' ';
                item += current_.value();
                filled = true;
                break;
            case Kind::Comma:
                if (!filled)
                    unexpected("a value before ','");
                items.push_back(std::move(item));
                item.clear();
                filled = false;
                after_comma = true;
                break;
            case Kind::Close:
                if (filled)
                    items.push_back(std::move(item));
                else if (after_comma)
                    unexpected("a value after ','");
                advance();
                return items;
            case Kind::End:
                lexer_.fail(open_line, "unterminated '('");
            default:
                unexpected("a value or ')'");
            }
            advance();
        }
    }

    // group body, from '{'
    Group group(const Token& name, std::vector<std::string> args)
    {
        Group result;
        result.type = std::string(name.text);
        result.args = std::move(args);
        result.where = Location{file_, name.line};
        advance();

        while (true) {
            switch (current_.kind) {
            case Kind::RightBrace:
                advance();
                return result;
            case Kind::Semicolon:
                advance();
                continue;
            case Kind::End: {
                std::string label = result.type + " (";
                for (std::size_t i = 0; i < result.args.size(); ++i)
                    label += (i ? ", " : "") + result.args[i];
                lexer_.fail(name.line, "unterminated group " + label + ")");
            }
            case Kind::Word:
                break;
            default:
                unexpected("an attribute, a group or '}'");
            }

            Token statement = current_;
            advance();
            if (current_.kind == Kind::Colon) {
                result.attributes.push_back(simple(statement));
            } else if (current_.kind == Kind::Open) {
                std::vector<std::string> items = list();
                if (current_.kind == Kind::LeftBrace) {
                    result.groups.push_back(group(statement, std::move(items)));
                } else {
                    Attribute attribute;
                    attribute.name = std::string(statement.text);
                    attribute.values = std::move(items);
                    attribute.complex = true;
                    attribute.where = Location{file_, statement.line};
                    result.attributes.push_back(std::move(attribute));
                    end_statement(statement);
                }
            } else {
                unexpected("':' or '(' after " + std::string(statement.text));
            }
        }
    }

    // An attribute ends at ';', at the end of its line or before '}'.
    void end_statement(const Token& name)
    {
        if (current_.kind == Kind::Semicolon)
            advance();
        else if (!current_.newline_before && current_.kind != Kind::RightBrace &&
                 current_.kind != Kind::End)
            unexpected("';' after " + std::string(name.text));
    }

    // name : value ;   the value runs to ';', '}' or the end of the line
    Attribute simple(const Token& name)
    {
        Attribute attribute;
        attribute.name = std::string(name.text);
        attribute.where = Location{file_, name.line};
        advance();

        std::string value;
        bool filled = false;
        while ((current_.kind == Kind::Word || current_.kind == Kind::String) &&
               !(filled && current_.newline_before)) {
            if (filled)
                value += ' ';
            value += current_.value();
            filled = true;
            advance();
        }
        if (!filled)
            unexpected("a value for " + attribute.name);
        attribute.values.push_back(std::move(value));
        end_statement(name);
        return attribute;
    }

    Lexer lexer_;
    const std::string& file_;
    Token current_;
};

// A list entry or a quoted value may carry blanks around its number.
bool trimmed_number(std::string_view text, double& value)
{
    while (!text.empty() && (is_space(text.front()) || text.front() == '\n'))
        text.remove_prefix(1);
    while (!text.empty() && (is_space(text.back()) || text.back() == '\n'))
        text.remove_suffix(1);
    return parse_number(std::string(text), value);
}

}  // namespace

// ---------------------------------------------------------------------------
// Entry points
// ---------------------------------------------------------------------------

Group parse_text(const std::string& text, const std::string& file_name)
{
    Parser parser(text, file_name);
    return parser.library();
}

Group parse_file(const std::string& path)
{
    if (!std::filesystem::is_regular_file(path))
        throw Error(path + ": cannot read Liberty file");
    std::string text = read_file(path);
    return parse_text(text, path);
}

std::vector<double> number_list(const std::string& text, const Location& where)
{
    std::vector<double> numbers;
    std::string_view rest(text);
    if (rest.find_first_not_of(" \t\r\n") == std::string_view::npos)
        return numbers;

    while (true) {
        std::size_t comma = rest.find(',');
        std::string_view entry = rest.substr(0, comma);
        double value = 0.0;
        if (!trimmed_number(entry, value))
            throw Error(where.str() + ": not a number: '" + std::string(entry) + "' in \"" + text + "\"");
        numbers.push_back(value);
        if (comma == std::string_view::npos)
            break;
        rest.remove_prefix(comma + 1);
    }
    return numbers;
}

// ---------------------------------------------------------------------------
// Group queries
// ---------------------------------------------------------------------------

const Attribute* Group::attribute(const std::string& name) const
{
    for (const Attribute& attribute : attributes)
        if (attribute.name == name)
            return &attribute;
    return nullptr;
}

std::optional<std::string> Group::simple(const std::string& name) const
{
    for (const Attribute& attribute : attributes)
        if (attribute.name == name && !attribute.complex && !attribute.values.empty())
            return attribute.values.front();
    return std::nullopt;
}

double Group::number(const std::string& name) const
{
    const Attribute* found = attribute(name);
    if (!found) {
        std::string label = type + " (" + (args.empty() ? std::string() : args.front()) + ")";
        throw Error(where.str() + ": " + label + " has no attribute " + name);
    }

    double value = 0.0;
    if (found->complex || found->values.size() != 1 || !trimmed_number(found->values.front(), value))
        throw Error(found->where.str() + ": " + name + " is not a number: '" +
                    (found->values.empty() ? std::string() : found->values.front()) + "'");
    return value;
}

std::vector<const Group*> Group::children(const std::string& wanted) const
{
    std::vector<const Group*> found;
    for (const Group& group : groups)
        if (group.type == wanted)
            found.push_back(&group);
    return found;
}

const Group* Group::child(const std::string& wanted, const std::string& arg) const
{
    for (const Group& group : groups)
        if (group.type == wanted && !group.args.empty() && group.args.front() == arg)
            return &group;
    return nullptr;
}

}  // namespace dapath::liberty

#include "common/logic.h"

#include "common/model.h"

#include <cctype>

namespace amtis {

namespace {

class Parser {
public:
    Parser(const std::string &text, const std::map<std::string, int> &levels) : text_(text), levels_(levels) {}

    bool parse()
    {
        bool value = parse_or();
        skip();
        if (position_ != text_.size())
            fail("unexpected '" + text_.substr(position_, 1) + "'");
        return value;
    }

private:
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

    [[noreturn]] void fail(const std::string &what)
    {
        throw Error("Function", "'" + text_ + "': " + what);
    }

    // Liberty precedence: inversion, then ^, then & (or juxtaposition), then |
    bool parse_or()
    {
        bool value = parse_and();
        while (peek('|') || peek('+')) {
            ++position_;
            value = parse_and() || value;
        }
        return value;
    }

    bool parse_and()
    {
        bool value = parse_xor();
        for (;;) {
            if (peek('&') || peek('*')) {
                ++position_;
                value = parse_xor() && value;
            } else if (peek('(') || peek('!') || (position_ < text_.size() && (std::isalnum(static_cast<unsigned char>(text_[position_])) || text_[position_] == '_'))) {
                value = parse_xor() && value;
            } else {
                return value;
            }
        }
    }

    bool parse_xor()
    {
        bool value = parse_unary();
        while (peek('^')) {
            ++position_;
            value = value != parse_unary();
        }
        return value;
    }

    bool parse_unary()
    {
        if (peek('!')) {
            ++position_;
            return !parse_unary();
        }
        bool value = parse_primary();
        while (peek('\'')) {
            ++position_;
            value = !value;
        }
        return value;
    }

    bool parse_primary()
    {
        skip();
        if (peek('(')) {
            ++position_;
            bool value = parse_or();
            if (!peek(')'))
                fail("missing ')'");
            ++position_;
            return value;
        }
        std::string name;
        while (position_ < text_.size() && (std::isalnum(static_cast<unsigned char>(text_[position_])) || text_[position_] == '_'))
            name += text_[position_++];
        if (name.empty())
            fail("expected a pin name");
        if (name == "0" || name == "1")
            return name == "1";
        auto found = levels_.find(name);
        if (found == levels_.end())
            fail("no level for " + name);
        return found->second != 0;
    }

    const std::string &text_;
    const std::map<std::string, int> &levels_;
    size_t position_ = 0;
};

}  // namespace

bool evaluate_function(const std::string &function, const std::map<std::string, int> &levels)
{
    return Parser(function, levels).parse();
}

}  // namespace amtis

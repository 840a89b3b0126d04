// ============================================================================
// logic.cpp  Liberty function strings
// ============================================================================
#include "logic.hpp"

#include <cctype>

namespace jotile::characterise {

namespace {

class Parser {
public:
    Parser(const std::string& text, const std::map<std::string, bool>* levels) : text_(text), levels_(levels) {}

    bool whole() {
        const bool value = either();
        skip();
        if (at_ < text_.size()) fail("unexpected '" + std::string(1, text_[at_]) + "'");
        return value;
    }

    std::vector<std::string> seen;

private:
    void skip() { while (at_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[at_]))) ++at_; }
    [[noreturn]] void fail(const std::string& why) { throw LogicError("function \"" + text_ + "\": " + why); }
    bool take(char c) { skip(); if (at_ < text_.size() && text_[at_] == c) { ++at_; return true; } return false; }

    bool either() {
        bool value = exclusive();
        while (take('+') || take('|')) { const bool right = exclusive(); value = value || right; }
        return value;
    }

    bool exclusive() {
        bool value = both();
        while (take('^')) { const bool right = both(); value = value != right; }
        return value;
    }

    bool both() {
        bool value = unary();
        while (take('*') || take('&')) { const bool right = unary(); value = value && right; }
        return value;
    }

    bool unary() {
        if (take('!')) return !unary();
        bool value = atom();
        while (take('\'')) value = !value;
        return value;
    }

    bool atom() {
        skip();
        if (take('(')) {
            const bool value = either();
            if (!take(')')) fail("missing ')'");
            return value;
        }
        if (at_ < text_.size() && (text_[at_] == '0' || text_[at_] == '1')) return text_[at_++] == '1';
        const size_t start = at_;
        while (at_ < text_.size() && (std::isalnum(static_cast<unsigned char>(text_[at_])) || text_[at_] == '_')) ++at_;
        if (start == at_) fail(at_ < text_.size() ? "unexpected '" + std::string(1, text_[at_]) + "'" : "ends early");
        const std::string name = text_.substr(start, at_ - start);
        bool known = false;
        for (const auto& other : seen) known = known || other == name;
        if (!known) seen.push_back(name);
        if (!levels_) return false;
        const auto found = levels_->find(name);
        if (found == levels_->end()) fail("no level for " + name);
        return found->second;
    }

    const std::string& text_;
    const std::map<std::string, bool>* levels_;
    size_t at_ = 0;
};

}  // namespace

bool evaluate(const std::string& function, const std::map<std::string, bool>& levels) {
    Parser parser(function, &levels);
    return parser.whole();
}

std::vector<std::string> names_in(const std::string& function) {
    Parser parser(function, nullptr);
    parser.whole();
    return parser.seen;
}

}  // namespace jotile::characterise

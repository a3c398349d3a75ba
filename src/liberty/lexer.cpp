#include "liberty/lexer.hpp"

#include <algorithm>
#include <utility>

#include <fmt/format.h>

#include "error.hpp"

namespace uxtri::liberty {

namespace {

bool is_space(char c) { return c == ' ' || c == '\t' || c == '\r' || c == '\f' || c == '\n'; }

bool is_punct(char c) { return c == '(' || c == ')' || c == '{' || c == '}' || c == ':' || c == ';' || c == ','; }

// The scanning helpers and skip_blank are marked inline so that GCC folds them into scan() at -O2.
// Called out of line, they cost the read of a 13 MB kit file about a third more instructions.

// a backslash with nothing but blanks after it on its line
inline bool continuation_at(std::string_view text, std::size_t at) {
    if (text[at] != '\\') return false;
    std::size_t after = at + 1;
    while (after < text.size() && (text[after] == ' ' || text[after] == '\t' || text[after] == '\r')) ++after;
    return after >= text.size() || text[after] == '\n';
}

inline bool comment_at(std::string_view text, std::size_t at) {
    return at + 1 < text.size() && text[at] == '/' && text[at + 1] == '*';
}

}  // namespace

std::vector<Token> Lexer::tokens() {
    std::vector<Token> out;
    while (peek().kind != TokenKind::end) out.push_back(next());
    return out;
}

std::string_view Lexer::keep(std::string text) {
    kept_.push_back(std::move(text));
    return kept_.back();
}

void Lexer::fail(int line, const std::string& what) const {
    throw InputError(fmt::format("{}:{}: {}", source_, line, what));
}

void Lexer::skip_line_end() {
    at_ = text_.find('\n', at_);
    if (at_ == std::string_view::npos) {
        at_ = text_.size();
    } else {
        ++at_;
        ++line_;
    }
}

// Where the comment at at_ closes
std::size_t Lexer::comment_end(int line) const {
    const std::size_t end = text_.find("*/", at_ + 2);
    if (end == std::string_view::npos) fail(line, "comment is not closed");
    return end;
}

// Blanks and continued line ends, and comments when they are skipped. Tells whether a real line
// end was passed.
inline bool Lexer::skip_blank() {
    bool line_end = false;
    while (at_ < text_.size()) {
        const char c = text_[at_];
        if (continuation_at(text_, at_)) {
            skip_line_end();
        } else if (is_space(c)) {
            if (c == '\n') {
                ++line_;
                line_end = true;
            }
            ++at_;
        } else if (comments_ == Comments::skip && comment_at(text_, at_)) {
            const std::size_t end = comment_end(line_);
            line_ += static_cast<int>(std::count(text_.begin() + at_, text_.begin() + end, '\n'));
            at_ = end + 2;
        } else {
            break;
        }
    }
    return line_end;
}

Token Lexer::scan() {
    Token token;
    token.starts_line = skip_blank();
    token.line = line_;
    if (at_ >= text_.size()) return token;
    const char c = text_[at_];

    if (comment_at(text_, at_)) {
        const std::size_t end = comment_end(token.line);
        std::string_view body = text_.substr(at_ + 2, end - at_ - 2);
        line_ += static_cast<int>(std::count(body.begin(), body.end(), '\n'));
        at_ = end + 2;
        const auto first = body.find_first_not_of(" \t\r\n");
        const auto last = body.find_last_not_of(" \t\r\n");
        token.kind = TokenKind::comment;
        token.text = first == std::string_view::npos ? std::string_view() : body.substr(first, last - first + 1);
        return token;
    }

    // A continuation inside a string is dropped with its line end, so the string is copied.
    if (c == '"') {
        const std::size_t start = ++at_;
        std::string joined;
        bool continued = false;
        while (at_ < text_.size() && text_[at_] != '"') {
            if (continuation_at(text_, at_)) {
                if (!continued) joined.assign(text_.substr(start, at_ - start));
                continued = true;
                skip_line_end();
                continue;
            }
            if (text_[at_] == '\n') ++line_;
            if (continued) joined += text_[at_];
            ++at_;
        }
        if (at_ >= text_.size()) fail(token.line, "string is not closed");
        token.kind = TokenKind::string;
        token.text = continued ? keep(std::move(joined)) : text_.substr(start, at_ - start);
        ++at_;
        return token;
    }

    if (is_punct(c)) {
        token.kind = TokenKind::punct;
        token.text = text_.substr(at_++, 1);
        return token;
    }

    const std::size_t start = at_;
    while (at_ < text_.size() && !is_space(text_[at_]) && !is_punct(text_[at_]) && text_[at_] != '"' &&
           !comment_at(text_, at_) && !continuation_at(text_, at_))
        ++at_;
    if (at_ == start) fail(token.line, fmt::format("unexpected '{}'", c));
    token.kind = TokenKind::word;
    token.text = text_.substr(start, at_ - start);
    return token;
}

}  // namespace uxtri::liberty

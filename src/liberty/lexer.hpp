#pragma once

#include <deque>
#include <optional>
#include <string>
#include <string_view>
#include <vector>

namespace uxtri::liberty {

enum class TokenKind { word, string, punct, comment, end };

struct Token {
    TokenKind kind = TokenKind::end;
    std::string_view text;
    int line = 0;

    // a line end, outside comments and continuations, lies between this token and the one before
    bool starts_line = false;

    bool is(char c) const { return kind == TokenKind::punct && text.size() == 1 && text[0] == c; }
};

// Whether comments come out as tokens (their text trimmed) or are passed over like blanks
enum class Comments { keep, skip };

// Scans Liberty text on demand, so a large kit file can be read a token at a time. Token text points
// into the text, or into the lexer for a string continued over a line end, so the text and the lexer
// must outlive the tokens. Errors throw InputError as "file:line: message".
class Lexer {
public:
    Lexer(std::string_view text, const std::string& source, Comments comments)
        : text_(text), source_(source), comments_(comments) {}

    // An end token once the text is used up, and again on every later call
    const Token& peek() {
        if (!pending_) pending_ = scan();
        return *pending_;
    }

    Token next() {
        Token token = peek();
        pending_.reset();
        return token;
    }

    // Every token left, without the end token
    std::vector<Token> tokens();

    int line() const { return line_; }

    // Text that must live as long as the tokens
    std::string_view keep(std::string text);

    [[noreturn]] void fail(int line, const std::string& what) const;

private:
    std::string_view text_;
    const std::string& source_;
    Comments comments_;
    std::size_t at_ = 0;
    int line_ = 1;
    std::optional<Token> pending_;
    std::deque<std::string> kept_;

    void skip_line_end();
    bool skip_blank();
    std::size_t comment_end(int line) const;
    Token scan();
};

}  // namespace uxtri::liberty

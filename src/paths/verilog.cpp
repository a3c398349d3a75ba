#include "paths/verilog.hpp"

#include <cctype>
#include <set>

#include <fmt/format.h>

#include "error.hpp"
#include "kit/netlist.hpp"
#include "util/text.hpp"

namespace uxtri {

namespace {

struct Token {
    std::string text;
    int line = 0;
};

std::vector<Token> tokenize(std::string_view text, const std::string& source) {
    std::vector<Token> tokens;
    int line = 1;
    std::size_t at = 0;
    while (at < text.size()) {
        const char c = text[at];
        if (c == '\n') {
            ++line;
            ++at;
        } else if (std::isspace(static_cast<unsigned char>(c))) {
            ++at;
        } else if (text.substr(at, 2) == "//") {
            while (at < text.size() && text[at] != '\n') ++at;
        } else if (text.substr(at, 2) == "/*") {
            const auto end = text.find("*/", at + 2);
            if (end == std::string_view::npos)
                throw InputError(fmt::format("{}:{}: comment not closed", source, line));
            for (auto i = at; i < end; ++i)
                if (text[i] == '\n') ++line;
            at = end + 2;
        } else if (std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '\'') {
            const auto start = at;
            while (at < text.size() && (std::isalnum(static_cast<unsigned char>(text[at])) || text[at] == '_' ||
                                        text[at] == '\'' || text[at] == '$'))
                ++at;
            tokens.push_back({std::string(text.substr(start, at - start)), line});
        } else if (std::string_view("(),;.").find(c) != std::string_view::npos) {
            tokens.push_back({std::string(1, c), line});
            ++at;
        } else {
            throw InputError(fmt::format("{}:{}: unexpected '{}' (only scalar nets and named connections are read)",
                                         source, line, c));
        }
    }
    return tokens;
}

class Parser {
public:
    Parser(std::vector<Token> tokens, std::string source) : tokens_(std::move(tokens)), source_(std::move(source)) {}

    Module module() {
        expect("module");
        result_.name = name("module name");
        if (accept("(")) {
            if (!accept(")")) {
                do {
                    if (peek() == "input" || peek() == "output")
                        declaration_in_header();
                    else
                        header_ports_.push_back(name("port"));
                } while (accept(","));
                expect(")");
            }
        }
        expect(";");
        while (!accept("endmodule")) {
            if (at_ >= tokens_.size()) fail("'endmodule' missing");
            const std::string word = peek();
            if (word == "input" || word == "output" || word == "wire")
                declaration();
            else
                instance();
        }
        if (at_ != tokens_.size()) fail("text after endmodule");
        check();
        return result_;
    }

private:
    [[noreturn]] void fail(const std::string& why) const {
        const int line = at_ < tokens_.size() ? tokens_[at_].line : (tokens_.empty() ? 0 : tokens_.back().line);
        throw InputError(fmt::format("{}:{}: {}", source_, line, why));
    }

    std::string peek() const { return at_ < tokens_.size() ? tokens_[at_].text : std::string(); }
    int line() const { return at_ < tokens_.size() ? tokens_[at_].line : 0; }

    bool accept(const std::string& text) {
        if (peek() != text) return false;
        ++at_;
        return true;
    }

    void expect(const std::string& text) {
        if (!accept(text)) fail(fmt::format("expected '{}', found '{}'", text, peek()));
    }

    std::string name(const std::string& what) {
        const std::string word = peek();
        if (!is_plain_identifier(word) || keywords().count(word)) fail(fmt::format("expected {}, found '{}'", what, word));
        ++at_;
        return word;
    }

    static const std::set<std::string>& keywords() {
        static const std::set<std::string> words{"module", "endmodule", "input", "output", "inout", "wire", "assign"};
        return words;
    }

    std::vector<std::string>& list_for(const std::string& kind) {
        if (kind == "input") return result_.inputs;
        if (kind == "output") return result_.outputs;
        return result_.wires;
    }

    // input a, b, output c in an ANSI header
    void declaration_in_header() {
        std::string kind = peek();
        ++at_;
        accept("wire");
        list_for(kind).push_back(name(kind + " name"));
        while (peek() == "," && at_ + 1 < tokens_.size() && tokens_[at_ + 1].text != "input" &&
               tokens_[at_ + 1].text != "output") {
            ++at_;
            list_for(kind).push_back(name(kind + " name"));
        }
        ansi_ = true;
    }

    void declaration() {
        const std::string kind = peek();
        ++at_;
        if (kind != "wire") accept("wire");
        do list_for(kind).push_back(name(kind + " name"));
        while (accept(","));
        expect(";");
    }

    void instance() {
        Instance cell;
        cell.line = line();
        cell.cell = name("cell name");
        cell.name = name("instance name");
        expect("(");
        if (!accept(")")) {
            do {
                if (peek() != ".") fail(fmt::format("instance {} connects pins by position; name them", cell.name));
                expect(".");
                const std::string pin = name("pin name");
                expect("(");
                std::string net = peek();
                if (is_constant(net))
                    ++at_;
                else
                    net = name("net or 1'b0, 1'b1");
                expect(")");
                if (!cell.pins.emplace(pin, net).second)
                    fail(fmt::format("instance {} connects pin {} twice", cell.name, pin));
            } while (accept(","));
            expect(")");
        }
        expect(";");
        result_.instances.push_back(std::move(cell));
    }

    void check() const {
        std::set<std::string> nets;
        const auto add = [&](const std::string& net) {
            if (!nets.insert(net).second)
                throw InputError(fmt::format("{}: {} is declared twice", source_, net));
        };
        for (const auto& net : result_.inputs) add(net);
        for (const auto& net : result_.outputs) add(net);
        for (const auto& net : result_.wires) add(net);
        if (!ansi_) {
            std::set<std::string> declared(result_.inputs.begin(), result_.inputs.end());
            declared.insert(result_.outputs.begin(), result_.outputs.end());
            for (const auto& port : header_ports_)
                if (!declared.count(port))
                    throw InputError(fmt::format("{}: port {} has no direction", source_, port));
        }
        std::set<std::string> names;
        for (const auto& cell : result_.instances) {
            if (!names.insert(cell.name).second)
                throw InputError(fmt::format("{}:{}: instance {} is named twice", source_, cell.line, cell.name));
            for (const auto& [pin, net] : cell.pins)
                if (!is_constant(net) && !nets.count(net))
                    throw InputError(fmt::format("{}:{}: net {} of {}.{} is not declared", source_, cell.line, net,
                                                 cell.name, pin));
        }
        if (result_.instances.empty()) throw InputError(fmt::format("{}: module {} has no instance", source_, result_.name));
    }

    std::vector<Token> tokens_;
    std::string source_;
    std::size_t at_ = 0;
    Module result_;
    std::vector<std::string> header_ports_;
    bool ansi_ = false;
};

}  // namespace

bool is_constant(const std::string& net) { return net == "1'b0" || net == "1'b1"; }

Module parse_structural_verilog(std::string_view text, const std::string& source) {
    return Parser(tokenize(text, source), source).module();
}

Module read_structural_verilog(const std::filesystem::path& path) {
    return parse_structural_verilog(read_text(path), path.string());
}

}  // namespace uxtri

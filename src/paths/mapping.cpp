#include "paths/mapping.hpp"

#include <cctype>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <iostream>
#include <sstream>
#include <sys/wait.h>

#include <fmt/format.h>

#include "error.hpp"
#include "kit/kit_config.hpp"
#include "liberty/reader.hpp"
#include "util/text.hpp"

namespace uxtri {

namespace {

namespace fs = std::filesystem;

constexpr const char* top_module = "bus";

const std::set<std::string> declarations = {"input", "output",  "inout",   "wire",      "reg",       "tri",
                                            "supply0", "supply1", "parameter", "localparam", "genvar"};

// Verilog tokens

struct Token {
    enum Kind { identifier, constant, symbol, end } kind = end;
    std::string text;
    int line = 0;
};

bool starts_identifier(char c) { return std::isalpha(static_cast<unsigned char>(c)) || c == '_'; }
bool inside_identifier(char c) { return std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '$'; }
bool inside_number(char c) {
    return std::isxdigit(static_cast<unsigned char>(c)) || c == '_' || c == 'x' || c == 'X' || c == 'z' ||
           c == 'Z' || c == '?';
}

std::vector<Token> tokenize(std::string_view text, const std::string& source) {
    std::vector<Token> tokens;
    int line = 1;
    std::size_t at = 0;
    const auto skip_to = [&](std::string_view closing, const char* what) {
        const int opened = line;
        const auto stop = text.find(closing, at);
        if (stop == std::string_view::npos)
            throw InputError(fmt::format("{}:{}: {} is never closed", source, opened, what));
        for (; at < stop; ++at)
            if (text[at] == '\n') ++line;
        at = stop + closing.size();
    };

    while (at < text.size()) {
        const char c = text[at];
        if (c == '\n') {
            ++line;
            ++at;
        } else if (std::isspace(static_cast<unsigned char>(c))) {
            ++at;
        } else if (text.compare(at, 2, "//") == 0) {
            while (at < text.size() && text[at] != '\n') ++at;
        } else if (text.compare(at, 2, "/*") == 0) {
            at += 2;
            skip_to("*/", "comment");
        } else if (text.compare(at, 2, "(*") == 0 && text.compare(at, 3, "(*)") != 0) {
            at += 2;
            skip_to("*)", "attribute");
        } else if (c == '\\') {
            const std::size_t begin = ++at;
            while (at < text.size() && !std::isspace(static_cast<unsigned char>(text[at]))) ++at;
            if (at == begin) throw InputError(fmt::format("{}:{}: empty escaped name", source, line));
            tokens.push_back({Token::identifier, std::string(text.substr(begin, at - begin)), line});
        } else if (starts_identifier(c) || c == '$') {
            const std::size_t begin = at++;
            while (at < text.size() && inside_identifier(text[at])) ++at;
            tokens.push_back({Token::identifier, std::string(text.substr(begin, at - begin)), line});
        } else if (std::isdigit(static_cast<unsigned char>(c)) || c == '\'') {
            const std::size_t begin = at;
            while (at < text.size() && std::isdigit(static_cast<unsigned char>(text[at]))) ++at;
            if (at < text.size() && text[at] == '\'') {
                ++at;
                if (at < text.size() && (text[at] == 's' || text[at] == 'S')) ++at;
                if (at >= text.size() || std::string_view("bBoOdDhH").find(text[at]) == std::string_view::npos)
                    throw InputError(fmt::format("{}:{}: constant without a base", source, line));
                const std::size_t digits = ++at;
                while (at < text.size() && inside_number(text[at])) ++at;
                if (at == digits) throw InputError(fmt::format("{}:{}: constant without digits", source, line));
            }
            tokens.push_back({Token::constant, std::string(text.substr(begin, at - begin)), line});
        } else {
            tokens.push_back({Token::symbol, std::string(1, c), line});
            ++at;
        }
    }
    tokens.push_back({Token::end, "", line});
    return tokens;
}

// Netlist parser

class NetlistParser {
public:
    NetlistParser(std::string_view text, const std::string& source)
        : tokens_(tokenize(text, source)), source_(source) {}

    std::vector<NetlistModule> modules() {
        std::vector<NetlistModule> found;
        while (peek().kind != Token::end) found.push_back(module());
        return found;
    }

private:
    const Token& peek() const { return tokens_[next_]; }
    const Token& take() {
        const Token& token = tokens_[next_];
        if (token.kind != Token::end) ++next_;
        return token;
    }
    bool is(const char* text) const { return peek().text == text && peek().kind != Token::end; }

    [[noreturn]] void fail(const Token& token, const std::string& reason) const {
        const std::string seen = token.kind == Token::end ? "the end of the file" : "'" + token.text + "'";
        throw InputError(fmt::format("{}:{}: {}, found {}", source_, token.line, reason, seen));
    }

    std::string identifier(const char* what) {
        if (peek().kind != Token::identifier) fail(peek(), fmt::format("expected {}", what));
        return take().text;
    }

    void expect(const char* symbol) {
        if (!is(symbol)) fail(peek(), fmt::format("expected '{}'", symbol));
        take();
    }

    // From an opening parenthesis past its partner, which must come before the statement ends.
    void skip_parentheses() {
        const Token& opening = peek();
        expect("(");
        int depth = 1;
        while (depth > 0) {
            const Token& token = take();
            if (token.kind == Token::end || token.text == ";")
                fail(token, fmt::format("parenthesis opened on line {} is not closed", opening.line));
            if (token.text == "(") ++depth;
            if (token.text == ")") --depth;
        }
    }

    void skip_statement() {
        while (!is(";")) {
            if (peek().kind == Token::end || is("endmodule")) fail(peek(), "expected ';'");
            take();
        }
        take();
    }

    NetlistModule module() {
        if (!is("module")) fail(peek(), "expected 'module'");
        take();
        NetlistModule found;
        found.name = identifier("a module name");
        if (is("#")) {
            take();
            skip_parentheses();
        }
        if (is("(")) skip_parentheses();
        expect(";");

        while (!is("endmodule")) {
            const Token& token = peek();
            if (token.kind == Token::end) fail(token, fmt::format("module {} has no endmodule", found.name));
            if (token.kind == Token::identifier && declarations.count(token.text)) {
                skip_statement();
            } else if (token.text == "assign") {
                take();
                if (assignment_holds_logic()) ++found.expressions;
            } else if (token.kind == Token::identifier) {
                found.instances.push_back(instance());
            } else {
                fail(token, "expected a declaration, an assign or an instance");
            }
        }
        take();
        return found;
    }

    // Yosys writes plain connections as assigns; an operator on the right is logic outside the cells.
    bool assignment_holds_logic() {
        bool seen_equals = false, logic = false;
        while (!is(";")) {
            const Token& token = take();
            if (token.kind == Token::end || token.text == "endmodule") fail(token, "assign without ';'");
            if (token.text == "=" && !seen_equals) {
                seen_equals = true;
                continue;
            }
            if (seen_equals && token.kind == Token::symbol &&
                std::string_view("{}[],:").find(token.text[0]) == std::string_view::npos)
                logic = true;
        }
        if (!seen_equals) fail(peek(), "assign without '='");
        take();
        return logic;
    }

    NetlistInstance instance() {
        NetlistInstance found;
        found.line = peek().line;
        found.type = take().text;
        if (is("#")) {
            take();
            skip_parentheses();
        }
        found.name = identifier(fmt::format("an instance name after {}", found.type).c_str());
        expect("(");
        if (!is(")")) {
            while (true) {
                expect(".");
                identifier("a pin name");
                skip_parentheses();
                if (is(")")) break;
                expect(",");
            }
        }
        expect(")");
        expect(";");
        return found;
    }

    std::vector<Token> tokens_;
    std::size_t next_ = 0;
    std::string source_;
};

// External tools

int run_command(const std::string& command) {
    const int status = std::system(command.c_str());
    return WIFEXITED(status) ? WEXITSTATUS(status) : 128;
}

std::string quoted(const fs::path& path) { return "'" + path.string() + "'"; }

// First line that holds any of the words, or empty.
std::string first_line_with(const std::string& text, const std::vector<std::string>& words) {
    std::istringstream in(text);
    for (std::string line; std::getline(in, line);)
        for (const auto& word : words)
            if (line.find(word) != std::string::npos) return line;
    return {};
}

std::string read_log(const fs::path& path) {
    std::ifstream in(path);
    std::stringstream buffer;
    buffer << in.rdbuf();
    return buffer.str();
}

void copy_input(const fs::path& from, const fs::path& to) {
    std::error_code error;
    fs::copy_file(from, to, fs::copy_options::overwrite_existing, error);
    if (error) throw Error(fmt::format("cannot copy {} to {}: {}", from.string(), to.string(), error.message()));
}

}  // namespace

std::vector<NetlistModule> parse_netlist(std::string_view text, const std::string& source) {
    return NetlistParser(text, source).modules();
}

int CellTally::cells() const {
    int total = 0;
    for (const auto& [type, count] : library) total += count;
    return total;
}

int CellTally::foreign_cells() const {
    int total = 0;
    for (const auto& [type, count] : foreign) total += count;
    return total;
}

CellTally tally_cells(const std::vector<NetlistModule>& modules, const std::string& top,
                      const std::set<std::string>& library_cells, const std::string& source) {
    std::map<std::string, const NetlistModule*> by_name;
    for (const auto& module : modules) {
        if (!by_name.emplace(module.name, &module).second)
            throw InputError(fmt::format("{}: module {} is defined twice", source, module.name));
        if (library_cells.count(module.name))
            throw InputError(fmt::format("{}: module {} shadows the library cell of that name", source, module.name));
    }
    if (!by_name.count(top)) throw InputError(fmt::format("{}: holds no module {}", source, top));

    CellTally tally;
    std::vector<std::string> path;
    std::function<void(const NetlistModule&)> walk = [&](const NetlistModule& module) {
        for (const auto& name : path)
            if (name == module.name)
                throw InputError(fmt::format("{}: module {} instantiates itself", source, module.name));
        path.push_back(module.name);
        if (module.expressions > 0) tally.foreign["assign"] += module.expressions;
        for (const auto& instance : module.instances) {
            if (const auto inner = by_name.find(instance.type); inner != by_name.end())
                walk(*inner->second);
            else if (library_cells.count(instance.type))
                ++tally.library[instance.type];
            else
                ++tally.foreign[instance.type];
        }
        path.pop_back();
    };
    walk(*by_name.at(top));
    return tally;
}

CellTally tally_netlist(const fs::path& netlist, const std::string& top, const std::set<std::string>& library_cells) {
    if (!fs::is_regular_file(netlist)) throw Error(fmt::format("{} is missing", netlist.string()));
    const std::string source = netlist.string();
    const auto tally = tally_cells(parse_netlist(read_text(netlist), source), top, library_cells, source);
    if (tally.cells() + tally.foreign_cells() == 0)
        throw Error(fmt::format("{}: module {} holds no instance", source, top));
    return tally;
}

void require_library_cells(const CellTally& tally, const std::string& source) {
    if (tally.foreign.empty()) return;
    std::string types;
    for (const auto& [type, count] : tally.foreign) types += fmt::format("{}{} x{}", types.empty() ? "" : ", ", type, count);
    throw Error(fmt::format("{}: {} instances are not cells of the library ({})", source, tally.foreign_cells(), types));
}

std::string tally_figures(const CellTally& tally) {
    std::string out = fmt::format("foreign_cells = {}\ncells = {}\n", tally.foreign_cells(), tally.cells());
    for (const auto& [type, count] : tally.library) out += fmt::format("cells_{} = {}\n", type, count);
    return out;
}

std::set<std::string> liberty_cell_names(const fs::path& path) {
    std::set<std::string> names;
    for (const auto& cell : read_liberty(path).cells) names.insert(cell.name);
    if (names.empty()) throw InputError(fmt::format("{} holds no cell", path.string()));
    return names;
}

namespace {

// One library: Yosys, the cells left, then OpenSTA. Returns the tally; throws on any failure.
CellTally map_library(const fs::path& root, const std::string& kit, const fs::path& lib, const fs::path& run) {
    const fs::path design = root / "synth" / "bus.v";
    const fs::path script = root / "synth" / "map.ys";
    const fs::path techmap = root / "synth" / fmt::format("cells_{}.v", kit);
    const fs::path reader = root / "sta" / "read_mapped.tcl";
    if (!fs::is_regular_file(techmap))
        throw InputError(fmt::format("kit {} has no techmap file {}", kit, techmap.string()));
    for (const auto& input : {design, script, reader, lib})
        if (!fs::is_regular_file(input)) throw InputError(fmt::format("{} is missing", input.string()));
    const auto library_cells = liberty_cell_names(lib);

    // run folder
    fs::create_directories(run);
    for (const char* stale : {"mapped.v", "yosys.log", "yosys.out", "sta.log"}) fs::remove(run / stale);
    copy_input(design, run / "bus.v");
    copy_input(lib, run / "cells.lib");
    copy_input(techmap, run / "cells_map.v");

    // Yosys
    const int yosys_exit = run_command(
        fmt::format("cd {} && yosys -q -l yosys.log -s {} > yosys.out 2>&1", quoted(run), quoted(script)));
    const std::string yosys_log = read_log(run / "yosys.log") + read_log(run / "yosys.out");
    const std::string yosys_error = first_line_with(yosys_log, {"ERROR"});
    if (yosys_exit != 0 || !yosys_error.empty())
        throw Error(fmt::format("{}: yosys exited with {}{}", (run / "yosys.log").string(), yosys_exit,
                                yosys_error.empty() ? "" : ": " + yosys_error));

    // cells left
    const fs::path netlist = run / "mapped.v";
    const auto tally = tally_netlist(netlist, top_module, library_cells);
    if (tally.foreign_cells() > 0) std::cout << fmt::format("foreign_cells = {}\n", tally.foreign_cells()) << std::flush;
    require_library_cells(tally, netlist.string());

    // OpenSTA
    const int sta_exit = run_command(fmt::format(
        "cd {} && MAP_LIBERTY=cells.lib MAP_NETLIST=mapped.v sta -no_init -no_splash -exit {} > sta.log 2>&1",
        quoted(run), quoted(reader)));
    const std::string sta_log = read_log(run / "sta.log");
    const std::string sta_problem = first_line_with(sta_log, {"Error", "Warning"});
    if (sta_exit != 0 || !sta_problem.empty())
        throw Error(fmt::format("{}: sta exited with {}{}", (run / "sta.log").string(), sta_exit,
                                sta_problem.empty() ? "" : ": " + sta_problem));
    return tally;
}

}  // namespace

int map_design(const MapOptions& options) {
    if (options.kit.empty()) throw InputError("no kit given");
    const fs::path root = fs::absolute(options.root).lexically_normal();
    fs::path run = options.run;
    if (run.empty())
        if (const char* value = std::getenv("SIGNOFF_DIR")) run = value;

    // every written library of the kit, each in a folder of its own
    if (options.every_corner) {
        if (!options.corner.empty() || !options.lib.empty())
            throw InputError("--every-corner takes the place of --corner and --lib");
        const KitConfig kit = load_kit_config(root, options.kit);
        if (run.empty()) run = root / "build" / "map" / options.kit;
        run = fs::absolute(run).lexically_normal();
        std::string figures;
        int foreign = 0;
        for (const auto& corner : kit.corners) {
            const fs::path lib = root / "liberty" / options.kit / fmt::format("{}__{}.lib", options.kit, corner.name);
            const auto tally = map_library(root, options.kit, lib, run / corner.name);
            foreign += tally.foreign_cells();
            figures += fmt::format("cells_{} = {}\n", corner.name, tally.cells());
        }
        std::cout << fmt::format("foreign_cells = {}\n", foreign) << figures << std::flush;
        return 0;
    }

    std::string corner = options.corner;
    if (corner.empty())
        if (const char* value = std::getenv("SIGNOFF_CORNER")) corner = value;
    if (corner.empty()) throw InputError("no corner: give --corner or set SIGNOFF_CORNER");
    const fs::path lib = options.lib.empty()
                             ? root / "liberty" / options.kit / fmt::format("{}__{}.lib", options.kit, corner)
                             : fs::absolute(options.lib).lexically_normal();
    if (run.empty()) run = root / "build" / "map" / options.kit / corner;
    run = fs::absolute(run).lexically_normal();

    const auto tally = map_library(root, options.kit, lib, run);
    std::cout << tally_figures(tally) << std::flush;
    return 0;
}

}  // namespace uxtri

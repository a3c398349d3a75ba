#include "kit/kit_config.hpp"

#include "error.hpp"
#include "kit/netlist.hpp"

#include <fmt/format.h>
#include <toml++/toml.hpp>

#include <algorithm>
#include <array>
#include <cctype>
#include <cmath>
#include <cstdint>
#include <cstdlib>
#include <fstream>
#include <limits>
#include <map>
#include <set>
#include <sstream>

namespace uxtri {

namespace {

const std::array<Family, 3> families = {{
    {"ebufn", "A", "TE_B", "Z", "A", "TE_B", false, false},
    {"einvn", "A", "TE_B", "Z", "!A", "TE_B", true, false},
    {"einvp", "A", "TE", "Z", "!A", "!TE", true, true},
}};

template <typename Items, typename Name>
std::string name_list(const Items& items, Name name) {
    std::string list;
    for (const auto& item : items)
        list += (list.empty() ? "" : ", ") + name(item);
    return list.empty() ? "none" : list;
}

// TOML access
toml::table parse_toml(const std::string& text, const std::string& source) {
    try {
        return toml::parse(text, source);
    } catch (const toml::parse_error& error) {
        throw InputError(fmt::format("{}:{}: {}", source, error.source().begin.line, error.description()));
    }
}

class Reader {
public:
    Reader(const toml::table& table, std::string where) : table_(table), where_(std::move(where)) {}

    void allow_only(std::initializer_list<std::string_view> keys) const {
        for (const auto& [key, node] : table_) {
            bool known = false;
            for (auto allowed : keys)
                known = known || key.str() == allowed;
            if (!known)
                throw InputError(fmt::format("{}: unknown key '{}'", where_, key.str()));
        }
    }

    bool has(std::string_view key) const { return table_.contains(key); }

    const toml::node& node(std::string_view key) const {
        const toml::node* found = table_.get(key);
        if (!found)
            throw InputError(fmt::format("{}: missing key '{}'", where_, key));
        return *found;
    }

    std::string text(std::string_view key) const {
        auto value = node(key).value_exact<std::string>();
        if (!value)
            throw InputError(fmt::format("{}: '{}' must be a string", where_, key));
        return *value;
    }

    double number(std::string_view key) const {
        const toml::node& found = node(key);
        if (!found.is_number())
            throw InputError(fmt::format("{}: '{}' must be a number", where_, key));
        return *found.value<double>();
    }

    std::int64_t integer(std::string_view key) const {
        auto value = node(key).value_exact<std::int64_t>();
        if (!value)
            throw InputError(fmt::format("{}: '{}' must be an integer", where_, key));
        return *value;
    }

    const toml::array& array(std::string_view key) const {
        const toml::array* found = node(key).as_array();
        if (!found)
            throw InputError(fmt::format("{}: '{}' must be an array", where_, key));
        return *found;
    }

    std::vector<std::string> texts(std::string_view key) const {
        std::vector<std::string> values;
        for (const toml::node& item : array(key)) {
            auto value = item.value_exact<std::string>();
            if (!value)
                throw InputError(fmt::format("{}: every entry of '{}' must be a string", where_, key));
            values.push_back(*value);
        }
        return values;
    }

    std::vector<double> numbers(std::string_view key) const {
        std::vector<double> values;
        for (const toml::node& item : array(key)) {
            if (!item.is_number())
                throw InputError(fmt::format("{}: every entry of '{}' must be a number", where_, key));
            values.push_back(*item.value<double>());
        }
        return values;
    }

    std::vector<Reader> tables(std::string_view key, std::string_view label) const {
        std::vector<Reader> result;
        int index = 0;
        for (const toml::node& item : array(key)) {
            const toml::table* table = item.as_table();
            if (!table)
                throw InputError(fmt::format("{}: every '{}' entry must be a table", where_, key));
            result.emplace_back(*table, fmt::format("{}: {} {}", where_, label, ++index));
        }
        return result;
    }

    Reader table(std::string_view key) const {
        const toml::table* found = node(key).as_table();
        if (!found)
            throw InputError(fmt::format("{}: '{}' must be a table", where_, key));
        return Reader(*found, fmt::format("{} [{}]", where_, key));
    }

    const std::string& where() const { return where_; }

    const toml::table& raw() const { return table_; }

    void rename(std::string where) { where_ = std::move(where); }

private:
    const toml::table& table_;
    std::string where_;
};

// Values of the cells file
std::filesystem::path expand_pdk_root(const std::string& written, std::string_view key, const std::string& source) {
    std::string result;
    std::size_t at = 0;
    while (at < written.size()) {
        if (written[at] != '$') {
            result += written[at++];
            continue;
        }

        std::string_view rest = std::string_view(written).substr(at);
        std::size_t length = 0;
        if (rest.starts_with("${PDK_ROOT}"))
            length = 11;
        else if (rest.starts_with("$PDK_ROOT") &&
                 (rest.size() == 9 || !(std::isalnum(static_cast<unsigned char>(rest[9])) || rest[9] == '_')))
            length = 9;
        if (length == 0)
            throw InputError(fmt::format("{}: '{}' uses a variable other than $PDK_ROOT: {}", source, key, written));

        const char* pdk_root = std::getenv("PDK_ROOT");
        if (!pdk_root || !*pdk_root)
            throw InputError(fmt::format("{}: '{}' uses $PDK_ROOT, but PDK_ROOT is not set", source, key));
        result += pdk_root;
        at += length;
    }
    return result;
}

void check_axis(const std::vector<double>& values, std::string_view key, const std::string& where) {
    if (values.size() < 2)
        throw InputError(fmt::format("{}: '{}' needs at least two entries", where, key));
    for (std::size_t index = 0; index < values.size(); ++index) {
        if (!(values[index] > 0) || !std::isfinite(values[index]))
            throw InputError(fmt::format("{}: '{}' has {}, every entry must be positive", where, key, values[index]));
        if (index > 0 && values[index] <= values[index - 1])
            throw InputError(fmt::format("{}: '{}' must be strictly increasing ({} follows {})", where, key,
                                         values[index], values[index - 1]));
    }
}

std::vector<double> scaled(std::vector<double> values, double scale) {
    for (double& value : values)
        value *= scale;
    return values;
}

// Cell names go into file names and decks, so they are checked before anything
// else is read.
void check_cell_names(const toml::table& cells, const std::string& source) {
    const toml::array* entries = cells["cell"].as_array();
    if (!entries)
        return;
    for (const toml::node& entry : *entries) {
        const toml::table* table = entry.as_table();
        if (!table)
            continue;
        const toml::node* name = table->get("name");
        if (!name)
            continue;
        auto text = name->value_exact<std::string>();
        if (!text)
            throw InputError(fmt::format("{}: a cell name must be a string", source));
        if (!is_plain_identifier(*text))
            throw InputError(fmt::format("{}: cell name '{}' is not a plain identifier "
                                         "(letters, digits and underscores)",
                                         source, *text));
    }
}

// Limits file
struct Limits {
    std::string kit;
    std::vector<Corner> corners;
    std::set<std::string> cells;
};

Limits read_limits(const toml::table& table, const std::string& source) {
    Reader limits(table, source);
    Limits result;
    result.kit = limits.text("kit");

    std::set<std::string> seen;
    for (const Reader& entry : limits.tables("corner", "corner")) {
        Corner corner;
        corner.name = entry.text("name");
        if (!is_plain_identifier(corner.name))
            throw InputError(fmt::format("{}: corner name '{}' is not a plain identifier", entry.where(),
                                         corner.name));
        if (!seen.insert(corner.name).second)
            throw InputError(fmt::format("{}: corner {} is listed twice", source, corner.name));
        corner.process = entry.text("process");
        corner.vdd = entry.number("vdd");
        corner.temp = entry.number("temp");
        if (!(corner.vdd > 0))
            throw InputError(fmt::format("{}: corner {} has vdd {}, it must be positive", source, corner.name,
                                         corner.vdd));
        result.corners.push_back(corner);
    }
    if (result.corners.empty())
        throw InputError(fmt::format("{}: no [[corner]] entries", source));

    for (const std::string& cell : limits.table("library").texts("cells"))
        result.cells.insert(cell);
    return result;
}

KitConfig build(const toml::table& cells_table, const std::string& source, const Limits& limits,
                const std::string& limits_source) {
    Reader cells(cells_table, source);
    cells.allow_only({"kit", "limits_kit", "limits", "seed", "liberty", "netlist", "lef", "model", "model_include",
                      "spiceinit", "supply", "ground", "nwell", "pwell", "timing_buffer", "cell",
                      "between_case"});

    KitConfig config;
    config.kit = cells.text("kit");
    if (std::filesystem::path(cells.text("limits")).is_absolute())
        throw InputError(fmt::format("{}: 'limits' must be a path relative to the project root", source));
    // signoff may name the kit otherwise (ihp-sg13g2 for sg13g2)
    const std::string limits_kit = cells.has("limits_kit") ? cells.text("limits_kit") : config.kit;
    if (limits_kit != limits.kit)
        throw InputError(fmt::format("{}: kit '{}' does not match kit '{}' of {}", source, limits_kit, limits.kit,
                                     limits_source));

    // Kit files
    std::string liberty = cells.text("liberty");
    if (liberty.find("{corner}") == std::string::npos)
        throw InputError(fmt::format("{}: 'liberty' must contain {{corner}}: {}", source, liberty));
    config.liberty_pattern = expand_pdk_root(liberty, "liberty", source);
    config.netlist = expand_pdk_root(cells.text("netlist"), "netlist", source);
    config.lef = expand_pdk_root(cells.text("lef"), "lef", source);

    // Device models
    if (!cells.has("model"))
        throw InputError(fmt::format("{}: no [[model]] entries", source));
    for (Reader entry : cells.tables("model", "model")) {
        entry.allow_only({"lib", "section"});
        ModelLibrary library;
        library.file = expand_pdk_root(entry.text("lib"), "lib", entry.where());
        library.section = entry.text("section");
        std::string bare = library.section;
        if (auto at = bare.find("{process}"); at != std::string::npos) bare.replace(at, 9, "tt");
        if (!is_plain_identifier(bare))
            throw InputError(fmt::format("{}: section '{}' is not a plain identifier", entry.where(),
                                         library.section));
        config.models.push_back(std::move(library));
    }
    if (config.models.empty())
        throw InputError(fmt::format("{}: no [[model]] entries", source));
    if (cells.has("model_include"))
        for (const std::string& path : cells.texts("model_include"))
            config.model_includes.push_back(expand_pdk_root(path, "model_include", source));
    if (cells.has("spiceinit"))
        for (const std::string& line : cells.texts("spiceinit"))
            config.spiceinit.push_back(expand_pdk_root(line, "spiceinit", source).string());

    // Pins and seed
    config.pins.supply = cells.text("supply");
    config.pins.ground = cells.text("ground");
    if (cells.has("nwell") != cells.has("pwell"))
        throw InputError(fmt::format("{}: give both 'nwell' and 'pwell', or neither", source));
    if (cells.has("nwell")) {
        config.pins.nwell = cells.text("nwell");
        config.pins.pwell = cells.text("pwell");
    }
    std::vector<std::string> named = {config.pins.supply, config.pins.ground};
    if (!config.pins.nwell.empty())
        named.insert(named.end(), {config.pins.nwell, config.pins.pwell});
    std::set<std::string> pin_names;
    for (const std::string& pin : named) {
        if (!is_plain_identifier(pin))
            throw InputError(fmt::format("{}: pin name '{}' is not a plain identifier", source, pin));
        if (!pin_names.insert(pin).second)
            throw InputError(fmt::format("{}: pin name '{}' is given twice", source, pin));
    }

    std::int64_t seed = cells.integer("seed");
    if (seed < 0 || seed > std::numeric_limits<unsigned>::max())
        throw InputError(fmt::format("{}: seed {} is out of range", source, seed));
    config.seed = static_cast<unsigned>(seed);

    config.corners = limits.corners;

    // Cells, with a grid at every corner of the limits
    std::set<std::string> seen;
    for (Reader entry : cells.tables("cell", "cell")) {
        KitCell cell;
        cell.name = entry.text("name");
        entry.rename(fmt::format("{}: cell {}", source, cell.name));
        entry.allow_only({"name", "family", "corner"});

        if (!seen.insert(cell.name).second)
            throw InputError(fmt::format("{}: cell {} is listed twice", source, cell.name));
        if (!limits.cells.contains(cell.name))
            throw InputError(fmt::format("{}: cell {} is not in the library cells of {}", source, cell.name,
                                         limits_source));

        cell.family = entry.text("family");
        try {
            family_named(cell.family);
        } catch (const InputError& error) {
            throw InputError(fmt::format("{}: {}", entry.where(), error.what()));
        }

        const Reader corners = entry.table("corner");
        for (const auto& [key, node] : corners.raw()) {
            const std::string corner_name(key.str());
            if (std::none_of(limits.corners.begin(), limits.corners.end(),
                             [&](const Corner& corner) { return corner.name == corner_name; }))
                throw InputError(fmt::format("{}: corner {} is not a corner of {}", entry.where(), corner_name,
                                             limits_source));
        }
        for (const Corner& corner : limits.corners) {
            if (!corners.has(corner.name))
                throw InputError(fmt::format("{}: no grid for corner {} of {}", entry.where(), corner.name,
                                             limits_source));
            Reader at = corners.table(corner.name);
            at.rename(fmt::format("{} at {}", entry.where(), corner.name));
            at.allow_only({"drive_kohm", "slews_ns", "loads_pf"});

            CellGrid grid;
            double drive = at.number("drive_kohm");
            if (!(drive > 0) || !std::isfinite(drive))
                throw InputError(fmt::format("{}: drive_kohm is {}, it must be positive", at.where(), drive));
            grid.drive_resistance = drive * 1e3;

            auto slews = at.numbers("slews_ns");
            check_axis(slews, "slews_ns", at.where());
            grid.slews = scaled(slews, 1e-9);

            auto loads = at.numbers("loads_pf");
            check_axis(loads, "loads_pf", at.where());
            grid.loads = scaled(loads, 1e-12);
            cell.grids[corner.name] = std::move(grid);
        }

        config.cells.push_back(std::move(cell));
    }
    if (config.cells.empty())
        throw InputError(fmt::format("{}: no [[cell]] entries", source));

    // Timing buffer
    Reader buffer = cells.table("timing_buffer");
    buffer.rename(fmt::format("{}: timing_buffer", source));
    buffer.allow_only({"cell", "input", "output"});
    config.buffer.cell = buffer.text("cell");
    config.buffer.input = buffer.text("input");
    config.buffer.output = buffer.text("output");
    for (const std::string& name : {config.buffer.cell, config.buffer.input, config.buffer.output})
        if (!is_plain_identifier(name))
            throw InputError(fmt::format("{}: '{}' is not a plain identifier", buffer.where(), name));

    // Fixed between points, each inside its cell's grid at its corner
    if (cells.has("between_case"))
        for (Reader entry : cells.tables("between_case", "between_case")) {
            entry.allow_only({"cell", "corner", "slew_ns", "load_pf"});
            BetweenCase point;
            point.cell = entry.text("cell");
            point.corner = entry.text("corner");
            point.slew = entry.number("slew_ns") * 1e-9;
            point.load = entry.number("load_pf") * 1e-12;
            const KitCell* kit_cell = nullptr;
            try {
                kit_cell = &config.cell(point.cell);
            } catch (const InputError& error) {
                throw InputError(fmt::format("{}: {}", entry.where(), error.what()));
            }
            const auto grid = kit_cell->grids.find(point.corner);
            if (grid == kit_cell->grids.end())
                throw InputError(fmt::format("{}: {} has no grid at corner {}", entry.where(), point.cell,
                                             point.corner));
            const auto inside = [](double value, const std::vector<double>& axis) {
                return value > axis.front() && value < axis.back();
            };
            if (!inside(point.slew, grid->second.slews) || !inside(point.load, grid->second.loads))
                throw InputError(fmt::format("{}: {:g} ns and {:g} pF lie outside the grid of {} at {}",
                                             entry.where(), point.slew * 1e9, point.load * 1e12, point.cell,
                                             point.corner));
            config.between_cases.push_back(point);
        }

    return config;
}

std::string read_text(const std::filesystem::path& path) {
    std::ifstream file(path, std::ios::binary);
    if (!file)
        throw InputError(fmt::format("cannot open {}", path.string()));
    std::ostringstream text;
    text << file.rdbuf();
    return text.str();
}

}  // namespace

const Family& family_named(const std::string& name) {
    for (const Family& family : families)
        if (family.name == name)
            return family;
    throw InputError(fmt::format("unknown family '{}' (known: {})", name,
                                 name_list(families, [](const Family& family) { return family.name; })));
}

const Corner& KitConfig::corner(const std::string& name) const {
    for (const Corner& item : corners)
        if (item.name == name)
            return item;
    throw InputError(fmt::format("kit {} has no corner '{}' (corners: {})", kit, name,
                                 name_list(corners, [](const Corner& item) { return item.name; })));
}

const KitCell& KitConfig::cell(const std::string& name) const {
    for (const KitCell& item : cells)
        if (item.name == name)
            return item;
    throw InputError(fmt::format("kit {} has no cell '{}' (cells: {})", kit, name,
                                 name_list(cells, [](const KitCell& item) { return item.name; })));
}

CellSpec KitConfig::cell(const std::string& name, const std::string& corner_name) const {
    const KitCell& found = cell(name);
    corner(corner_name);
    const auto grid = found.grids.find(corner_name);
    if (grid == found.grids.end())
        throw InputError(fmt::format("kit {}: cell {} has no grid at {}", kit, name, corner_name));
    return {found.name, found.family, grid->second.slews, grid->second.loads, grid->second.drive_resistance};
}

std::vector<CellSpec> KitConfig::cells_at(const std::string& corner_name) const {
    std::vector<CellSpec> specs;
    for (const KitCell& item : cells) specs.push_back(cell(item.name, corner_name));
    return specs;
}

std::filesystem::path KitConfig::liberty_for(const std::string& corner_name) const {
    const Corner& found = corner(corner_name);
    std::string pattern = liberty_pattern.string();
    std::string result;
    std::size_t at = 0;
    for (std::size_t hit; (hit = pattern.find("{corner}", at)) != std::string::npos; at = hit + 8)
        result += pattern.substr(at, hit - at) + found.name;
    result += pattern.substr(at);
    return result;
}

namespace {

std::string ports_in_order(const std::vector<std::string>& ports, const std::string& cell,
                           std::map<std::string, std::string> node_of, const PowerPins& pins,
                           const std::string& supply, const std::string& ground) {
    node_of[pins.supply] = supply;
    node_of[pins.ground] = ground;
    if (!pins.nwell.empty()) {
        node_of[pins.nwell] = supply;
        node_of[pins.pwell] = ground;
    }

    std::string list;
    std::set<std::string> placed;
    for (const auto& port : ports) {
        const auto found = node_of.find(port);
        if (found == node_of.end())
            throw InputError(fmt::format("{}: port {} has no place in the deck", cell, port));
        list += (list.empty() ? "" : " ") + found->second;
        placed.insert(port);
    }
    for (const auto& [pin, node] : node_of)
        if (!placed.count(pin)) throw InputError(fmt::format("{}: the subcircuit has no port {}", cell, pin));
    return list;
}

}  // namespace

std::string instance_ports(const std::vector<std::string>& ports, const std::string& cell, const Family& family,
                           const PowerPins& pins, const InstanceNodes& nodes) {
    return ports_in_order(ports, cell,
                          {{family.data_pin, nodes.data}, {family.enable_pin, nodes.enable},
                           {family.output_pin, nodes.output}},
                          pins, nodes.supply, nodes.ground);
}

std::string buffer_ports(const std::vector<std::string>& ports, const TimingBuffer& buffer, const PowerPins& pins,
                         const std::string& input, const std::string& output, const std::string& supply,
                         const std::string& ground) {
    return ports_in_order(ports, buffer.cell, {{buffer.input, input}, {buffer.output, output}}, pins, supply,
                          ground);
}

std::vector<std::string> model_lines(const std::vector<ModelLibrary>& models,
                                     const std::vector<std::filesystem::path>& includes, const std::string& process) {
    std::vector<std::string> lines;
    for (const ModelLibrary& library : models) {
        std::string section = library.section;
        if (auto at = section.find("{process}"); at != std::string::npos) section.replace(at, 9, process);
        lines.push_back(fmt::format(".lib \"{}\" {}", library.file.string(), section));
    }
    for (const auto& path : includes) lines.push_back(fmt::format(".include \"{}\"", path.string()));
    return lines;
}

KitConfig parse_kit_config(const std::string& cells_toml, const std::string& limits_toml,
                           const std::string& source) {
    toml::table cells = parse_toml(cells_toml, source);
    check_cell_names(cells, source);

    std::string limits_source = "the limits file";
    if (auto named = cells["limits"].value_exact<std::string>())
        limits_source = *named;
    Limits limits = read_limits(parse_toml(limits_toml, limits_source), limits_source);
    return build(cells, source, limits, limits_source);
}

KitConfig load_kit_config(const std::filesystem::path& root, const std::string& kit) {
    if (!is_plain_identifier(kit))
        throw InputError(fmt::format("kit name '{}' is not a plain identifier", kit));

    std::filesystem::path relative = std::filesystem::path("cells") / (kit + ".toml");
    std::filesystem::path cells_path = root / relative;
    if (!std::filesystem::is_regular_file(cells_path))
        throw InputError(fmt::format("unknown kit '{}': no {} under {}", kit, relative.string(), root.string()));

    std::string source = cells_path.string();
    toml::table cells = parse_toml(read_text(cells_path), source);
    check_cell_names(cells, source);

    std::string declared = Reader(cells, source).text("kit");
    if (declared != kit)
        throw InputError(fmt::format("{}: kit is '{}', the file name says '{}'", source, declared, kit));

    std::filesystem::path limits_path = root / Reader(cells, source).text("limits");
    if (!std::filesystem::is_regular_file(limits_path))
        throw InputError(fmt::format("{}: limits file {} does not exist", source, limits_path.string()));
    std::string limits_source = limits_path.string();
    Limits limits = read_limits(parse_toml(read_text(limits_path), limits_source), limits_source);

    KitConfig config = build(cells, source, limits, limits_source);
    config.cells_file = relative;
    config.limits_file = Reader(cells, source).text("limits");
    return config;
}

}  // namespace uxtri

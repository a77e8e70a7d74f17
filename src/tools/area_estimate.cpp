// Area estimate from the subcircuits

#include "area_estimate.hpp"

#include <cctype>
#include <cmath>
#include <cstdlib>
#include <sstream>

namespace weylock::area {

namespace {

// Kit footprints in um. A finger's contacted source or drain is about 0.5 um long and the gate
// overhangs the diffusion by 0.13 um on each side. A precision poly resistor has a contact head of
// about 2 um at each end and keeps 0.4 um from other poly. MIM plates keep 0.84 um apart (capm.2a).
constexpr double contacted_diffusion = 0.5;
constexpr double gate_overhang = 2 * 0.13;
constexpr double resistor_heads = 2 * 2.0;
constexpr double resistor_spacing = 0.4;
constexpr double mim_spacing = 0.84;

bool starts_with(const std::string& text, const std::string& prefix) {
    return text.compare(0, prefix.size(), prefix) == 0;
}

std::string lower(std::string text) {
    for (char& c : text)
        c = char(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

double value_of(const std::map<std::string, double>& parameters, const std::string& key, const std::string& model) {
    auto found = parameters.find(key);
    if (found == parameters.end())
        throw AreaError(model + " has no " + key);
    if (!(found->second > 0) || !std::isfinite(found->second))
        throw AreaError(model + " has a " + key + " that is not a positive number");
    return found->second;
}

double parse_value(const std::string& text, const std::string& where) {
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (text.empty() || *end != '\0' || !std::isfinite(value))
        throw AreaError(where + ": '" + text + "' is not a number");
    return value;
}

// Join continuation lines and drop comments
std::vector<std::string> logical_lines(const std::string& text) {
    std::vector<std::string> lines;
    std::istringstream input(text);
    for (std::string line; std::getline(input, line);) {
        auto comment = line.find('$');
        if (comment != std::string::npos)
            line.erase(comment);
        line.erase(0, line.find_first_not_of(" \t\r"));
        if (line.empty() || line[0] == '*')
            continue;
        if (line[0] == '+') {
            if (lines.empty())
                throw AreaError("a continuation line has nothing to continue");
            lines.back() += " " + line.substr(1);
        } else {
            lines.push_back(line);
        }
    }
    return lines;
}

}  // namespace

bool is_transistor(const std::string& model) { return model.find("fet_") != std::string::npos; }

double device_area(const std::string& model, const std::map<std::string, double>& parameters) {
    if (!starts_with(model, "sky130_fd_pr__"))
        throw AreaError(model + " is not a kit device");
    double width = value_of(parameters, "w", model), length = value_of(parameters, "l", model);

    if (is_transistor(model)) {
        double fingers = parameters.count("nf") ? value_of(parameters, "nf", model) : 1;
        return (width / fingers + gate_overhang) * (fingers * length + (fingers + 1) * contacted_diffusion);
    }
    if (model.find("__res_") != std::string::npos)
        return (width + resistor_spacing) * (length + resistor_heads);
    if (model.find("__cap_mim") != std::string::npos)
        return (width + mim_spacing) * (length + mim_spacing);
    throw AreaError(model + " has no footprint rule");
}

std::map<std::string, Subcircuit> read_subcircuits(const std::string& text, const std::string& source) {
    std::map<std::string, Subcircuit> library;
    Subcircuit* open = nullptr;
    std::string name;
    int count = 0;
    for (const auto& line : logical_lines(text)) {
        ++count;
        std::string where = source + ", statement " + std::to_string(count);
        std::istringstream words(line);
        std::vector<std::string> tokens;
        for (std::string word; words >> word;)
            tokens.push_back(word);
        std::string first = lower(tokens[0]);

        if (first == ".subckt") {
            if (open)
                throw AreaError(where + ": .subckt inside " + name);
            if (tokens.size() < 2)
                throw AreaError(where + ": .subckt without a name");
            name = tokens[1];
            if (library.count(name))
                throw AreaError(where + ": " + name + " is defined twice");
            open = &library[name];
            continue;
        }
        if (first == ".ends") {
            if (!open)
                throw AreaError(where + ": .ends outside a subcircuit");
            open = nullptr;
            continue;
        }
        if (!open || first[0] != 'x')
            continue;

        // Instance: nodes, then the model or subcircuit, then key=value parameters
        std::map<std::string, double> parameters;
        std::string model;
        for (std::size_t i = 1; i < tokens.size(); ++i) {
            auto equals = tokens[i].find('=');
            if (equals == std::string::npos) {
                if (!parameters.empty())
                    throw AreaError(where + ": a node follows the parameters");
                model = tokens[i];
            } else {
                parameters[lower(tokens[i].substr(0, equals))] = parse_value(tokens[i].substr(equals + 1), where);
            }
        }
        if (model.empty())
            throw AreaError(where + ": instance without a model");
        if (starts_with(model, "sky130_fd_pr__")) {
            if (parameters.count("m") || parameters.count("mult"))
                throw AreaError(where + ": multiplier on " + model);
            (is_transistor(model) ? open->devices.transistors : open->devices.passives) += device_area(model, parameters);
        } else {
            if (!parameters.empty())
                throw AreaError(where + ": parameters on subcircuit " + model);
            ++open->instances[model];
        }
    }
    if (open)
        throw AreaError(source + ": " + name + " has no .ends");
    return library;
}

Footprint flattened(const std::map<std::string, Subcircuit>& library, const std::string& name) {
    Footprint total;
    for (const auto& [cell, count] : occurrences(library, name)) {
        total.transistors += count * library.at(cell).devices.transistors;
        total.passives += count * library.at(cell).devices.passives;
    }
    return total;
}

std::map<std::string, int> occurrences(const std::map<std::string, Subcircuit>& library, const std::string& top) {
    std::map<std::string, int> found;
    std::vector<std::pair<std::string, int>> pending{{top, 1}};
    while (!pending.empty()) {
        auto [name, count] = pending.back();
        pending.pop_back();
        auto cell = library.find(name);
        if (cell == library.end())
            throw AreaError("no subcircuit named " + name);
        if (found.size() > 1000 || count > 1000000)
            throw AreaError("the hierarchy below " + top + " does not end");
        found[name] += count;
        for (const auto& [child, times] : cell->second.instances)
            pending.push_back({child, count * times});
    }
    return found;
}

}  // namespace weylock::area

// Port trace of the logic bench for a gate-level replay

#include "replay.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <map>
#include <optional>
#include <set>

namespace weylock::replay {

namespace {

const PortInfo ports[port_count] = {
    {"ref_clk", 1, false}, {"fdiv", 1, false},      {"mon_clk", 1, false},  {"rst_n", 1, false},
    {"mon_q", 1, false},   {"reg_we", 1, false},    {"reg_addr", 4, false}, {"reg_wdata", 8, false},
    {"reg_rdata", 8, true}, {"vco_en", 1, true},    {"hold", 1, true},      {"sel", 2, true},
    {"pfd_en", 1, true},   {"band", 3, true},       {"m", 4, true},         {"mon_en", 1, true},
    {"mon_cal", 1, true},  {"mon_code", 7, true},   {"locked", 1, true},
};

// A window shorter than 100 reference cycles says little about an average
constexpr std::int64_t shortest_window_ps = 2'000'000;

std::string at_ps(std::int64_t time_ps) {
    char text[32];
    std::snprintf(text, sizeof text, "%.3f us", time_ps * 1e-6);
    return text;
}

class Tokens {
public:
    explicit Tokens(std::istream& in) : in_(in) {}

    std::optional<std::string> next() {
        std::string token;
        if (in_ >> token)
            return token;
        return std::nullopt;
    }

    std::string need(const char* what) {
        auto token = next();
        if (!token)
            throw ReplayError(std::string("the trace ends inside ") + what);
        return *token;
    }

    // Tokens up to $end
    std::vector<std::string> statement(const char* what) {
        std::vector<std::string> tokens;
        for (auto token = need(what); token != "$end"; token = need(what))
            tokens.push_back(token);
        return tokens;
    }

private:
    std::istream& in_;
};

double timescale_ps(const std::vector<std::string>& tokens) {
    std::string text;
    for (const auto& token : tokens)
        text += token;
    std::size_t digits = 0;
    while (digits < text.size() && std::isdigit(static_cast<unsigned char>(text[digits])))
        ++digits;
    if (digits == 0)
        throw ReplayError("timescale '" + text + "' has no number");
    double number = std::stod(text.substr(0, digits));
    const std::map<std::string, double> units = {{"fs", 1e-3}, {"ps", 1.0},  {"ns", 1e3},
                                                 {"us", 1e6},  {"ms", 1e9}, {"s", 1e12}};
    auto unit = units.find(text.substr(digits));
    if (unit == units.end())
        throw ReplayError("timescale '" + text + "' has no known unit");
    return number * unit->second;
}

struct Variable {
    std::string id;
    int width;
};

}  // namespace

const PortInfo& port_info(int port) {
    if (port < 0 || port >= port_count)
        throw ReplayError("no port " + std::to_string(port));
    return ports[port];
}

int output_bits() {
    int bits = 0;
    for (const auto& port : ports)
        if (port.output)
            bits += port.width;
    return bits;
}

Trace read_ports(std::istream& vcd) {
    Tokens tokens(vcd);
    double scale_ps = 0;

    // Read the declarations, keeping every scope's variables by name
    std::vector<std::string> scope;
    std::map<std::vector<std::string>, std::map<std::string, Variable>> scopes;
    bool defined = false;
    while (!defined) {
        auto token = tokens.next();
        if (!token)
            throw ReplayError("the trace ends before $enddefinitions");
        if (*token == "$timescale") {
            scale_ps = timescale_ps(tokens.statement("$timescale"));
        } else if (*token == "$scope") {
            auto words = tokens.statement("$scope");
            if (words.size() != 2)
                throw ReplayError("a $scope without a type and a name");
            scope.push_back(words[1]);
        } else if (*token == "$upscope") {
            tokens.statement("$upscope");
            if (scope.empty())
                throw ReplayError("an $upscope outside every scope");
            scope.pop_back();
        } else if (*token == "$var") {
            auto words = tokens.statement("$var");
            if (words.size() < 4 || words.size() > 5)
                throw ReplayError("a $var line that can't be read");
            std::string name = words[3].substr(0, words[3].find('['));
            int width = std::stoi(words[1]);
            scopes[scope].emplace(name, Variable{words[2], width});
        } else if (*token == "$enddefinitions") {
            tokens.statement("$enddefinitions");
            defined = true;
        } else if (*token == "$date" || *token == "$version" || *token == "$comment") {
            tokens.statement(token->c_str());
        } else {
            throw ReplayError("unexpected '" + *token + "' in the declarations");
        }
    }
    if (scale_ps <= 0)
        throw ReplayError("the trace has no $timescale");

    // Take the shallowest scope that holds every port
    const std::vector<std::string>* chosen = nullptr;
    for (const auto& [path, variables] : scopes) {
        bool complete = std::all_of(std::begin(ports), std::end(ports),
                                    [&](const PortInfo& port) { return variables.count(port.name) > 0; });
        if (!complete)
            continue;
        if (chosen && path.size() == chosen->size())
            throw ReplayError("two scopes at one depth hold every port");
        if (!chosen || path.size() < chosen->size())
            chosen = &path;
    }
    if (!chosen)
        throw ReplayError("no scope holds every port of weylock_logic");
    std::map<std::string, std::vector<int>> by_id;
    for (int port = 0; port < port_count; ++port) {
        const auto& variable = scopes[*chosen].at(ports[port].name);
        if (variable.width != ports[port].width)
            throw ReplayError(std::string("port ") + ports[port].name + " is " + std::to_string(variable.width) +
                              " bits wide in the trace");
        by_id[variable.id].push_back(port);
    }

    // Read the value changes of the chosen ports
    Trace trace;
    std::vector<std::optional<std::uint32_t>> values(port_count);
    std::optional<std::int64_t> now;
    std::optional<std::int64_t> first;
    auto set = [&](const std::string& id, const std::string& bits) {
        auto found = by_id.find(id);
        if (found == by_id.end())
            return;
        if (!now)
            throw ReplayError("a port value before the first timestamp");
        if (bits.empty() || bits.find_first_not_of("01xXzZ") != std::string::npos)
            throw ReplayError("value '" + bits + "' can't be read at " + at_ps(*now));

        // A simulator may dump x before reset settles, but only at the first timestamp
        if (bits.find_first_not_of("01") != std::string::npos) {
            if (*now != *first)
                throw ReplayError("port " + std::string(ports[found->second.front()].name) + " reads '" + bits +
                                  "' at " + at_ps(*now));
            for (int port : found->second) {
                values[port].reset();
                trace.changes.erase(std::remove_if(trace.changes.begin(), trace.changes.end(),
                                                   [&](const Change& item) { return item.port == port; }),
                                    trace.changes.end());
            }
            return;
        }
        std::uint32_t value = 0;
        for (char bit : bits)
            value = (value << 1) | static_cast<std::uint32_t>(bit - '0');
        for (int port : found->second) {
            if (bits.size() > static_cast<std::size_t>(ports[port].width))
                throw ReplayError(std::string("port ") + ports[port].name + " has a value wider than itself");
            if (values[port] == value)
                continue;
            values[port] = value;
            trace.changes.push_back({*now, port, value});
        }
    };
    for (auto token = tokens.next(); token; token = tokens.next()) {
        char lead = (*token)[0];
        if (lead == '#') {
            std::size_t used = 0;
            long long raw = -1;
            try {
                raw = std::stoll(token->substr(1), &used);
            } catch (const std::exception&) {
            }
            if (raw < 0 || used + 1 != token->size())
                throw ReplayError("timestamp '" + *token + "' can't be read");
            auto time = static_cast<std::int64_t>(std::llround(raw * scale_ps));
            if (now && time < *now)
                throw ReplayError("time runs backwards at " + at_ps(time));
            now = time;
            if (!first)
                first = time;
        } else if (lead == '$') {
            const std::set<std::string> markers = {"$dumpvars", "$dumpall", "$dumpon", "$dumpoff", "$end"};
            if (*token == "$comment")
                tokens.statement("$comment");
            else if (!markers.count(*token))
                throw ReplayError("unexpected '" + *token + "' among the values");
        } else if (lead == 'b' || lead == 'B') {
            set(tokens.need("a vector change"), token->substr(1));
        } else if (lead == 'r' || lead == 'R') {
            if (by_id.count(tokens.need("a real change")))
                throw ReplayError("a real value on a port");
        } else if (std::string("01xXzZ").find(lead) != std::string::npos && token->size() > 1) {
            set(token->substr(1), token->substr(0, 1));
        } else {
            throw ReplayError("value '" + *token + "' can't be read");
        }
    }
    if (!now)
        throw ReplayError("the trace has no timestamp");

    // Every port needs a value from the first timestamp on
    for (int port = 0; port < port_count; ++port) {
        auto change = std::find_if(trace.changes.begin(), trace.changes.end(),
                                   [&](const Change& item) { return item.port == port; });
        if (change == trace.changes.end() || change->time_ps != *first)
            throw ReplayError(std::string("port ") + ports[port].name + " has no value at the trace's start");
    }
    trace.end_ps = *now;
    return trace;
}

Window lock_window(const Trace& trace) {
    std::optional<std::int64_t> rise;
    for (const auto& change : trace.changes) {
        if (change.port != locked)
            continue;
        if (change.value && !rise)
            rise = change.time_ps;
        else if (!change.value && rise)
            throw ReplayError("lock falls at " + at_ps(change.time_ps) + ", after it rose at " + at_ps(*rise));
    }
    if (!rise)
        throw ReplayError("locked never rises");
    Window window{*rise, trace.end_ps};
    if (window.stop_ps - window.start_ps < shortest_window_ps)
        throw ReplayError("the trace ends " + at_ps(window.stop_ps - window.start_ps) + " after lock");
    return window;
}

Window sweep_window(const Trace& trace) {
    bool is_locked = false;
    std::optional<std::int64_t> rise;
    for (const auto& change : trace.changes) {
        if (change.port == locked) {
            is_locked = change.value != 0;
            if (rise && !is_locked)
                throw ReplayError("lock falls at " + at_ps(change.time_ps) + " during the sweep");
        } else if (change.port == mon_en) {
            if (change.value && !rise && is_locked) {
                rise = change.time_ps;
            } else if (!change.value && rise) {
                Window window{*rise, change.time_ps};
                if (window.stop_ps - window.start_ps < shortest_window_ps)
                    throw ReplayError("the sweep lasts only " + at_ps(window.stop_ps - window.start_ps));
                return window;
            }
        }
    }
    if (!rise)
        throw ReplayError("mon_en never rises while locked");
    throw ReplayError("the sweep started at " + at_ps(*rise) + " has not ended when the trace does");
}

double rising_rate(const Trace& trace, int port, const Window& window) {
    if (port_info(port).width != 1)
        throw ReplayError(std::string("port ") + ports[port].name + " is not one bit");
    if (window.stop_ps <= window.start_ps)
        throw ReplayError("an empty window");
    long edges = 0;
    for (const auto& change : trace.changes)
        if (change.port == port && change.value && change.time_ps >= window.start_ps &&
            change.time_ps < window.stop_ps)
            ++edges;
    return edges / ((window.stop_ps - window.start_ps) * 1e-12);
}

void write_stimulus(std::ostream& out, const Trace& trace, const Window& window) {
    if (window.stop_ps <= window.start_ps || window.stop_ps > trace.end_ps)
        throw ReplayError("the window lies outside the trace");
    out << window.start_ps << ' ' << window.stop_ps << '\n';

    // Write each timestamp's clocks, then its other inputs and outputs 1 ps later
    std::vector<std::uint32_t> values(port_count, 0);
    std::size_t index = 0;
    while (index < trace.changes.size() && trace.changes[index].time_ps <= window.stop_ps) {
        std::int64_t time = trace.changes[index].time_ps;
        std::vector<Change> later;
        bool outputs_changed = false;
        for (; index < trace.changes.size() && trace.changes[index].time_ps == time; ++index) {
            const auto& change = trace.changes[index];
            values[change.port] = change.value;
            if (change.port <= mon_clk)
                out << time << ' ' << change.port << ' ' << change.value << '\n';
            else if (ports[change.port].output)
                outputs_changed = true;
            else
                later.push_back(change);
        }
        for (const auto& change : later)
            out << time + 1 << ' ' << change.port << ' ' << change.value << '\n';
        if (outputs_changed) {
            std::uint32_t word = 0;
            for (int port = reg_rdata; port < port_count; ++port)
                word = (word << ports[port].width) | values[port];
            out << time + 1 << ' ' << int(reg_rdata) << ' ' << word << '\n';
        }
    }
}

}  // namespace weylock::replay

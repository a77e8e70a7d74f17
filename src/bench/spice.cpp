// ngspice runs for the command benches

#include "spice.hpp"

#include <sys/resource.h>
#include <sys/stat.h>
#include <sys/wait.h>
#include <unistd.h>

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <regex>
#include <sstream>

namespace weylock {

namespace {

// Leaves drawn in Magic, simulated by hand from their extraction as under signoff
const std::vector<std::string> drawn_cells{"vco"};

std::string environment(const char* name) {
    const char* value = std::getenv(name);
    return value ? value : "";
}

void make_folders(const std::string& path) {
    std::string partial;
    std::istringstream parts(path);
    for (std::string part; std::getline(parts, part, '/');) {
        partial += part + "/";
        if (!part.empty())
            mkdir(partial.c_str(), 0755);
    }
    struct stat info;
    if (stat(path.c_str(), &info) != 0 || !S_ISDIR(info.st_mode))
        throw MeasureError("cannot make the folder " + path);
}

// Corners of the project and the crossings of its ranges, for runs by hand
Corner corner_named(const std::string& name) {
    static const std::vector<Corner> corners{
        {"tt", 1.8, 27, "tt", "nom"},
        {"ss", 1.71, 125, "ss", "high"},
        {"ff", 1.89, -40, "ff", "low"},
        {"ss_lowrc", 1.71, 125, "ss", "low"},    // slow transistors, low passives
        {"ff_highrc", 1.89, -40, "ff", "high"},  // fast transistors, high passives
        {"ss_cold", 1.71, -40, "ss", "high"},
        {"ff_hot_low", 1.71, 125, "ff", "low"},  // fast and hot at low supply
    };
    for (const auto& corner : corners)
        if (corner.name == name)
            return corner;
    throw MeasureError("unknown corner " + name + " (tt, ss, ff, ss_lowrc, ff_highrc, ss_cold or ff_hot_low)");
}

// Model set of one corner, as the kit's combined library assembles its sections
std::string corner_header(const Corner& corner, const std::string& kit) {
    const std::string base = kit + "/sky130A/libs.tech/combined/";
    const std::string rescap = corner.passives == "nom" ? "res_typical__cap_typical" : "res_" + corner.passives + "__cap_" + corner.passives;
    std::ostringstream header;
    header << "* " << corner.name << " by hand: " << corner.process << " transistors, " << corner.passives << " passives\n"
           << ".param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.param corner_factor=1\n"
           << ".param process_mc_factor=1\n.param mismatch_factor=1\n";
    for (const std::string& part :
         {"continuous/parameters_fet_" + corner.process + ".spice", "continuous/parameters_res_" + corner.passives + ".spice",
          "continuous/parameters_cap_" + corner.passives + ".spice", std::string("continuous/models_global.spice"),
          std::string("continuous/models_fet.spice"), std::string("continuous/models_bjt.spice"),
          std::string("continuous/models_diodes.spice"), std::string("continuous/models_resistors.spice"),
          std::string("continuous/models_capacitors.spice"), "corners/" + corner.process + ".spice",
          "corners/" + corner.process + "/specialized_cells.spice", "rescap/" + rescap + ".spice",
          "rescap/" + rescap + "__lin.spice"})
        header << ".include " << base << part << "\n";
    header << ".temp " << corner.temp << "\n.param vdd=" << corner.vdd << "\n";
    return header.str();
}

}  // namespace

std::string read_text(const std::string& path) {
    std::ifstream file(path);
    if (!file)
        throw MeasureError("cannot read " + path);
    std::stringstream text;
    text << file.rdbuf();
    return text.str();
}


std::string lowercase(std::string text) {
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
    return text;
}

KitDevices kit_devices(const std::vector<std::string>& paths) {
    static const std::string kit_prefix = "sky130_fd_pr__";
    KitDevices found;
    std::string cell;
    for (const std::string& path : paths) {
        std::istringstream lines(read_text(path));
        for (std::string line; std::getline(lines, line);) {
            std::istringstream words(line);
            std::string first;
            words >> first;
            first = lowercase(first);
            if (first == ".subckt") {
                words >> cell;
                cell = lowercase(cell);
                continue;
            }
            if (first == ".ends") {
                cell.clear();
                continue;
            }
            if (cell.empty() || first.empty() || first[0] != 'x')
                continue;
            for (std::string word; words >> word && word.find('=') == std::string::npos;) {
                word = lowercase(word);
                if (word.rfind(kit_prefix + "nfet", 0) == 0 || word.rfind(kit_prefix + "pfet", 0) == 0) {
                    found[cell].emplace_back(first, word);
                    break;
                }
            }
        }
    }
    return found;
}

void write_text(const std::string& path, const std::string& text) {
    std::ofstream file(path);
    file << text;
    if (!file)
        throw MeasureError("cannot write " + path);
}

Setting setting_for(const std::string& bench, const std::vector<std::string>& cells, const std::string& corner_name) {
    Setting setting;
    char here[4096];
    if (!getcwd(here, sizeof here))
        throw MeasureError("cannot read the working folder");
    setting.root = here;

    // Under signoff every path comes from the environment
    if (!environment("SIGNOFF_HEADER").empty()) {
        setting.header = environment("SIGNOFF_HEADER");
        setting.netlist = environment("SIGNOFF_NETLIST");
        setting.folder = environment("SIGNOFF_DIR");
        setting.corner.name = environment("SIGNOFF_CORNER");
        try {
            setting.corner.vdd = std::stod(environment("SIGNOFF_VDD"));
            setting.corner.temp = std::stod(environment("SIGNOFF_TEMP"));
        } catch (const std::exception&) {
            throw MeasureError("SIGNOFF_VDD or SIGNOFF_TEMP is not a number");
        }
        if (setting.netlist.empty() || setting.folder.empty())
            throw MeasureError("SIGNOFF_NETLIST and SIGNOFF_DIR must be set with SIGNOFF_HEADER");
        return setting;
    }

    // By hand: the kit's models of the corner, and the schematics
    setting.standalone = true;
    setting.corner = corner_named(corner_name);
    setting.folder = setting.root + "/build/run/" + bench + "/" + setting.corner.name;
    make_folders(setting.folder);
    std::string kit = environment("PDK_ROOT");
    if (kit.empty())
        throw MeasureError("PDK_ROOT is not set");
    setting.header = setting.folder + "/header.spice";
    write_text(setting.header, corner_header(setting.corner, kit));
    std::string netlist = "* The cells of bench " + bench + "\n";
    for (const auto& cell : cells) {
        bool drawn = std::find(drawn_cells.begin(), drawn_cells.end(), cell) != drawn_cells.end() &&
                     environment("WEYLOCK_NETLIST") != "schematic";
        std::string path = setting.root + (drawn ? "/build/extracted/" : "/circuits/") + cell + ".spice";
        if (drawn && !std::ifstream(path))
            throw MeasureError(path + " is missing, so run 'make extract' first");
        netlist += read_text(path) + "\n";
    }
    setting.netlist = setting.folder + "/cells.spice";
    write_text(setting.netlist, netlist);
    write_text(setting.folder + "/.spiceinit", "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n");
    setenv("SPICE_USERINIT_DIR", setting.folder.c_str(), 1);
    return setting;
}

Deck::Deck(const Setting& setting, std::string name) : setting_(setting), name_(std::move(name)) {
    netlist_.push_back("* Weylock " + name_ + " at " + setting_.corner.name);
    netlist_.push_back(".include \"" + setting_.header + "\"");
    netlist_.push_back(".include \"" + setting_.netlist + "\"");
}

void Deck::include(const std::string& path) { netlist_.push_back(".include \"" + setting_.root + "/" + path + "\""); }

void Deck::body(const std::string& bench_file) {
    std::istringstream lines(read_text(setting_.root + "/" + bench_file));
    std::string line;
    std::getline(lines, line);
    for (; std::getline(lines, line);) {
        if (line == ".end")
            break;
        netlist_.push_back(line);
    }
}

void Deck::line(const std::string& text) { netlist_.push_back(text); }

void Deck::param(const std::string& name, double value) {
    std::ostringstream text;
    text.precision(12);
    text << ".param " << name << "=" << value;
    netlist_.push_back(text.str());
}

void Deck::control(const std::string& text) { control_.push_back(text); }

std::string Deck::path(const std::string& file) const { return setting_.folder + "/" + file; }

std::string Deck::run() const {
    std::ostringstream text;
    for (const auto& line : netlist_)
        text << line << "\n";
    text << ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\noption numdgt=12\n";
    for (const auto& line : control_)
        text << line << "\n";
    text << "quit\n.endc\n.end\n";
    std::string deck = path(name_ + ".sp");
    std::string log = path(name_ + ".log");
    write_text(deck, text.str());

    std::string command = "cd '" + setting_.folder + "' && stdbuf -oL ngspice -b '" + deck + "' > '" + log + "' 2>&1";
    int status = std::system(command.c_str());
    std::string output = read_text(log);
    if (status == -1 || !WIFEXITED(status))
        throw MeasureError("ngspice did not finish normally (wait status " + std::to_string(status) + ") in " + log);
    if (WEXITSTATUS(status) != 0)
        throw MeasureError("ngspice stopped with status " + std::to_string(WEXITSTATUS(status)) + " in " + log);

    // Refuse a run that ngspice itself distrusts
    static const std::regex fault(
        R"((^|\n)\s*(error|fatal)\b|error:|timestep too small|simulation\(s\) aborted|no such vector|unable to open|could not find a valid modelname|too (few|many) parameters for subcircuit|undefined parameter|is not a valid .* line)",
        std::regex::icase);
    std::smatch found;
    if (std::regex_search(output, found, fault)) {
        auto start = output.rfind('\n', found.position(0) + 1);
        auto end = output.find('\n', found.position(0) + 1);
        start = start == std::string::npos ? 0 : start + 1;
        throw MeasureError("ngspice reported '" + output.substr(start, end - start) + "' in " + log);
    }
    return output;
}

std::map<std::string, double> measured(const std::string& log) {
    static const std::regex value(R"((^|\n)\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)(?=\s))");
    std::map<std::string, double> found;
    for (auto match = std::sregex_iterator(log.begin(), log.end(), value); match != std::sregex_iterator(); ++match) {
        try {
            found[(*match)[2]] = std::stod((*match)[3]);
        } catch (const std::exception&) {
        }
    }
    return found;
}

double measured(const std::map<std::string, double>& values, const std::string& name) {
    auto found = values.find(name);
    if (found == values.end())
        throw MeasureError("ngspice gave no value for " + name);
    if (!std::isfinite(found->second))
        throw MeasureError(name + " is not finite");
    return found->second;
}

std::string number_text(double value) {
    std::ostringstream out;
    out.precision(12);
    out << value;
    return out.str();
}

double child_cpu_minutes() {
    rusage used{};
    getrusage(RUSAGE_CHILDREN, &used);
    return (used.ru_utime.tv_sec + used.ru_stime.tv_sec + 1e-6 * (used.ru_utime.tv_usec + used.ru_stime.tv_usec)) / 60;
}

std::string text(const char* format, double value) {
    char line[160];
    std::snprintf(line, sizeof line, format, value);
    return line;
}

void figure(const std::string& name, double value) {
    if (!std::isfinite(value))
        throw MeasureError("the figure " + name + " is not finite");
    std::printf("%s = %.6g\n", name.c_str(), value);
    std::fflush(stdout);
}

void progress(const std::string& text) {
    std::printf("%s\n", text.c_str());
    std::fflush(stdout);
}

}  // namespace weylock

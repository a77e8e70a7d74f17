// ngspice runs for the command benches
#pragma once

#include "waveform.hpp"

#include <map>
#include <string>
#include <vector>

namespace weylock {

struct Corner {
    std::string name;
    double vdd = 1.8;
    double temp = 27;
    std::string process = "tt";
    std::string passives = "nom";  // res and cap together: low, nom or high
};

// Where a bench runs: set by signoff, or by the bench itself when run by hand
struct Setting {
    std::string root;     // the project's root
    std::string header;   // models, temperature and vdd
    std::string netlist;  // the cells' subcircuits
    std::string folder;   // run folder
    Corner corner;
    bool standalone = false;
};

Setting setting_for(const std::string& bench, const std::vector<std::string>& cells, const std::string& corner_name);

// One ngspice deck built from a bench body and run in batch mode
class Deck {
public:
    Deck(const Setting& setting, std::string name);

    void include(const std::string& path);            // a file of the project, relative to its root
    void body(const std::string& bench_file);         // a deck of benches/, less its title
    void line(const std::string& text);               // any netlist line
    void param(const std::string& name, double value);
    void control(const std::string& text);            // a line of the .control block

    // Run ngspice and return its log. Any ngspice error raises MeasureError.
    std::string run() const;

    std::string path(const std::string& file) const;  // a file in the run folder

private:
    const Setting& setting_;
    std::string name_;
    std::vector<std::string> netlist_;
    std::vector<std::string> control_;
};

std::string read_text(const std::string& path);

// Lower case, as SPICE reads names
std::string lowercase(std::string text);

// Kit transistors of each subcircuit in the netlists, as (instance, model) in netlist order
using KitDevices = std::map<std::string, std::vector<std::pair<std::string, std::string>>>;
KitDevices kit_devices(const std::vector<std::string>& paths);
void write_text(const std::string& path, const std::string& text);

// Values that ngspice's meas or print wrote as "name = number"
std::map<std::string, double> measured(const std::string& log);
double measured(const std::map<std::string, double>& values, const std::string& name);

// One number put into a printf format
std::string text(const char* format, double value);

// A number for a deck line, to 12 digits
std::string number_text(double value);

// CPU minutes of the ngspice runs that have ended so far
double child_cpu_minutes();

// Print a figure for signoff, and a progress line that is no figure
void figure(const std::string& name, double value);
void progress(const std::string& text);

}  // namespace weylock

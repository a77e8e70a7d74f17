// Area estimate from the subcircuits

#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace weylock::area {

struct AreaError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// Footprint of one kit device in um2, before placement and wiring
double device_area(const std::string& model, const std::map<std::string, double>& parameters);

struct Footprint {
    double transistors = 0;  // um2
    double passives = 0;     // um2 of resistors and capacitors
};

struct Subcircuit {
    Footprint devices;                      // its own kit devices
    std::map<std::string, int> instances;   // subcircuit name against count
};

bool is_transistor(const std::string& model);

// Every .subckt of a SPICE text, with the footprints of its own kit devices
std::map<std::string, Subcircuit> read_subcircuits(const std::string& text, const std::string& source);

// Device footprints of one subcircuit with everything below it
Footprint flattened(const std::map<std::string, Subcircuit>& library, const std::string& name);

// How often each subcircuit occurs below the named one (itself once)
std::map<std::string, int> occurrences(const std::map<std::string, Subcircuit>& library, const std::string& top);

}  // namespace weylock::area

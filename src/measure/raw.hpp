// Binary raw files of ngspice
#pragma once

#include <cstddef>
#include <string>
#include <utility>
#include <vector>

namespace weylock {

// Every saved vector of a real transient table that ngspice's write left in binary form
class RawFile {
public:
    explicit RawFile(const std::string& path);

    std::size_t points() const { return points_; }
    double time(std::size_t point) const { return value(point, 0); }
    double value(std::size_t point, std::size_t variable) const;
    const std::vector<std::pair<std::string, std::string>>& variables() const { return variables_; }  // name, type

private:
    std::vector<std::pair<std::string, std::string>> variables_;
    std::size_t points_ = 0;
    std::vector<double> data_;
};

// Node voltages at one time point of a transient table
struct NodeState {
    double time = 0;
    std::vector<std::pair<std::string, double>> nodes;

    double volts(const std::string& node) const;
};

// Every node voltage at the table's last point at or before the given time, less the nodes
// inside devices (named with #) and the nodes left out
NodeState state_at(const RawFile& raw, double before, const std::vector<std::string>& left_out);

}  // namespace weylock

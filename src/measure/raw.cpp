// Binary raw files of ngspice

#include "raw.hpp"

#include "waveform.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <sstream>

namespace weylock {

namespace {

// Count after a header's label
std::size_t count_after(const std::string& line, std::size_t label, const std::string& path) {
    std::istringstream field(line.substr(label));
    std::size_t count = 0;
    if (!(field >> count))
        throw MeasureError("garbled header line in " + path + ": " + line);
    return count;
}

}  // namespace

RawFile::RawFile(const std::string& path) {
    std::ifstream file(path, std::ios::binary);
    if (!file.is_open())
        throw MeasureError("no raw file " + path);
    std::string line;
    std::size_t count = 0;
    bool real = false, binary = false;
    while (std::getline(file, line)) {
        if (line.rfind("Flags:", 0) == 0)
            real = line.find("real") != std::string::npos;
        else if (line.rfind("No. Variables:", 0) == 0)
            count = count_after(line, 14, path);
        else if (line.rfind("No. Points:", 0) == 0)
            points_ = count_after(line, 11, path);
        else if (line.rfind("Variables:", 0) == 0) {
            for (std::size_t i = 0; i < count && std::getline(file, line); ++i) {
                std::istringstream fields(line);
                std::size_t index;
                std::string name, type;
                if (!(fields >> index >> name >> type) || index != i)
                    throw MeasureError("garbled variable line in " + path + ": " + line);
                variables_.push_back({name, type});
            }
        } else if (line.rfind("Binary:", 0) == 0) {
            binary = true;
            break;
        }
    }
    if (!real || !binary || count == 0 || points_ == 0 || variables_.size() != count || variables_.front().first != "time")
        throw MeasureError("the raw file " + path + " is not a real binary transient table");
    data_.resize(count * points_);
    file.read(reinterpret_cast<char*>(data_.data()), std::streamsize(data_.size() * sizeof(double)));
    if (file.gcount() != std::streamsize(data_.size() * sizeof(double)))
        throw MeasureError("the raw file " + path + " ends early");
    for (std::size_t i = 1; i < points_; ++i)
        if (!(time(i) > time(i - 1)))
            throw MeasureError("the raw file " + path + " has times out of order");
}

double RawFile::value(std::size_t point, std::size_t variable) const {
    return data_.at(point * variables_.size() + variable);
}

double NodeState::volts(const std::string& node) const {
    for (const auto& [name, value] : nodes)
        if (name == node)
            return value;
    throw MeasureError("the saved state has no node " + node);
}

NodeState state_at(const RawFile& raw, double before, const std::vector<std::string>& left_out) {
    if (raw.time(0) > before)
        throw MeasureError("the raw file starts after the state time");
    std::size_t point = 0;
    while (point + 1 < raw.points() && raw.time(point + 1) <= before)
        ++point;

    NodeState state;
    state.time = raw.time(point);
    for (std::size_t i = 1; i < raw.variables().size(); ++i) {
        const auto& [name, type] = raw.variables()[i];
        if (type != "voltage" || name.size() < 4 || name.rfind("v(", 0) != 0 || name.back() != ')')
            continue;
        std::string node = name.substr(2, name.size() - 3);
        if (node.find('#') != std::string::npos || std::find(left_out.begin(), left_out.end(), node) != left_out.end())
            continue;
        double volts = raw.value(point, i);
        if (!std::isfinite(volts))
            throw MeasureError("the saved state of " + node + " is not finite");
        state.nodes.push_back({node, volts});
    }
    return state;
}

}  // namespace weylock

// Binary raw files of ngspice

#include "raw.hpp"

#include "waveform.hpp"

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

}  // namespace weylock

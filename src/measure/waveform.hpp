// Waveform files written by ngspice
#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace weylock {

// Raised for any input that a measurement cannot trust
struct MeasureError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// Whole text of a file, or MeasureError naming the kind of file that could not be opened
std::string read_text(const std::string& path, const std::string& kind);

// Whitespace-separated words of one line
std::vector<std::string> words_of(const std::string& line);

// One whole word as a finite number, or MeasureError naming where it was read
double parse_number(const std::string& word, const std::string& where);

struct Trace {
    std::vector<double> time;
    std::vector<double> value;
};

// Refuse fewer than `fewest` times, and times that are not finite or do not strictly rise
void check_times(const std::vector<double>& times, std::size_t fewest, const std::string& what);

// Refuse a trace of fewer than `fewest` samples, axes of unequal length, a time axis that
// does not strictly rise, and values that are not finite
void check_trace(const Trace& trace, std::size_t fewest, const std::string& what);

// Table of vectors that share one time axis
class Waveforms {
public:
    // Read a file written by ngspice's wrdata with wr_singlescale and wr_vecnames set
    static Waveforms read(const std::string& path);
    static Waveforms parse(const std::string& text, const std::string& origin);

    const Trace& operator[](const std::string& name) const;
    bool has(const std::string& name) const;
    std::vector<std::string> names() const;
    std::size_t size() const { return time_.size(); }

private:
    std::vector<double> time_;
    std::map<std::string, Trace> traces_;
};

}  // namespace weylock

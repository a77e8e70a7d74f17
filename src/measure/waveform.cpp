// Waveform files written by ngspice

#include "waveform.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <fstream>
#include <sstream>

namespace weylock {

namespace {

std::string lowered(std::string text) {
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
    return text;
}

}  // namespace

double parse_number(const std::string& word, const std::string& where) {
    std::size_t used = 0;
    double value = 0;
    try {
        value = std::stod(word, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used == 0 || used != word.size() || !std::isfinite(value))
        throw MeasureError(where + ": not a number: '" + word + "'");
    return value;
}

void check_times(const std::vector<double>& times, std::size_t fewest, const std::string& what) {
    if (times.size() < fewest)
        throw MeasureError(what + " needs " + std::to_string(fewest) + " or more edges, found " +
                           std::to_string(times.size()));
    for (std::size_t i = 0; i < times.size(); ++i) {
        if (!std::isfinite(times[i]))
            throw MeasureError(what + ": time " + std::to_string(i) + " is not finite");
        if (i > 0 && times[i] == times[i - 1])
            throw MeasureError(what + ": time " + std::to_string(i) + " repeats the one before");
        if (i > 0 && times[i] < times[i - 1])
            throw MeasureError(what + ": time " + std::to_string(i) + " comes before the one before it");
    }
}

void check_trace(const Trace& trace, std::size_t fewest, const std::string& what) {
    if (trace.time.size() != trace.value.size())
        throw MeasureError(what + ": the trace has " + std::to_string(trace.time.size()) + " times and " +
                           std::to_string(trace.value.size()) + " values");
    if (trace.time.size() < fewest)
        throw MeasureError(what + " needs " + std::to_string(fewest) + " or more samples, found " +
                           std::to_string(trace.time.size()));
    check_times(trace.time, 0, what);
    for (std::size_t i = 0; i < trace.value.size(); ++i)
        if (!std::isfinite(trace.value[i]))
            throw MeasureError(what + ": sample " + std::to_string(i) + " is not finite");
}

std::vector<std::string> words_of(const std::string& line) {
    std::istringstream words(line);
    std::vector<std::string> fields;
    for (std::string word; words >> word;)
        fields.push_back(word);
    return fields;
}

std::string read_text(const std::string& path, const std::string& kind) {
    std::ifstream file(path);
    if (!file)
        throw MeasureError("cannot open " + kind + " " + path);
    std::stringstream text;
    text << file.rdbuf();
    if (file.bad())
        throw MeasureError("cannot read " + kind + " " + path);
    return text.str();
}

Waveforms Waveforms::read(const std::string& path) { return parse(read_text(path, "waveform file"), path); }

Waveforms Waveforms::parse(const std::string& text, const std::string& origin) {
    std::istringstream lines(text);
    std::string line;
    std::vector<std::string> header;
    Waveforms result;
    std::vector<std::vector<double>> columns;
    std::size_t count = 0;

    while (std::getline(lines, line)) {
        ++count;
        auto fields = words_of(line);
        if (fields.empty())
            continue;

        // Take the names from the first line
        if (header.empty()) {
            header = fields;
            for (auto& name : header)
                name = lowered(name);
            if (header.size() < 2)
                throw MeasureError(origin + ": the header names no vector");
            for (std::size_t i = 1; i < header.size(); ++i)
                if (std::find(header.begin(), header.begin() + i, header[i]) != header.begin() + i)
                    throw MeasureError(origin + ": the header names " + header[i] + " twice");
            columns.resize(header.size());
            continue;
        }

        if (fields.size() != header.size())
            throw MeasureError(origin + ":" + std::to_string(count) + ": " + std::to_string(fields.size()) +
                               " columns where the header has " + std::to_string(header.size()));
        for (std::size_t i = 0; i < fields.size(); ++i)
            columns[i].push_back(parse_number(fields[i], origin + ":" + std::to_string(count)));
    }

    if (header.empty() || columns[0].size() < 2)
        throw MeasureError(origin + ": no waveform data");

    // Drop repeated time points, refuse a falling one
    std::vector<std::size_t> kept{0};
    for (std::size_t i = 1; i < columns[0].size(); ++i) {
        double step = columns[0][i] - columns[0][kept.back()];
        if (step < 0)
            throw MeasureError(origin + ": time falls at row " + std::to_string(i + 2));
        if (step > 0)
            kept.push_back(i);
    }
    if (kept.size() < 2)
        throw MeasureError(origin + ": the time axis never moves");
    for (auto& column : columns) {
        std::vector<double> thinned;
        for (auto i : kept)
            thinned.push_back(column[i]);
        column.swap(thinned);
    }

    result.time_ = columns[0];
    for (std::size_t i = 1; i < header.size(); ++i)
        result.traces_[header[i]] = Trace{columns[0], columns[i]};
    return result;
}

const Trace& Waveforms::operator[](const std::string& name) const {
    auto found = traces_.find(lowered(name));
    if (found == traces_.end())
        throw MeasureError("no vector named " + name);
    return found->second;
}

bool Waveforms::has(const std::string& name) const { return traces_.count(lowered(name)) != 0; }

std::vector<std::string> Waveforms::names() const {
    std::vector<std::string> result;
    for (const auto& entry : traces_)
        result.push_back(entry.first);
    return result;
}

}  // namespace weylock

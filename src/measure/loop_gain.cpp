// Loop gain and phase margin

#include "loop_gain.hpp"

#include "waveform.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <sstream>

namespace weylock {

namespace {

std::string lowered(std::string text) {
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
    return text;
}

std::string hertz(double frequency) {
    char text[40];
    std::snprintf(text, sizeof text, "%.4g Hz", frequency);
    return text;
}

void check_axis(const std::vector<double>& frequency, const std::string& what) {
    if (frequency.size() < 3)
        throw MeasureError(what + " needs 3 or more frequencies, found " + std::to_string(frequency.size()));
    for (std::size_t i = 0; i < frequency.size(); ++i) {
        if (!std::isfinite(frequency[i]) || frequency[i] <= 0)
            throw MeasureError(what + ": frequency " + std::to_string(i) + " is not a positive number");
        if (i > 0 && frequency[i] <= frequency[i - 1])
            throw MeasureError(what + ": frequency " + std::to_string(i) + " does not rise");
    }
}

}  // namespace

AcTable AcTable::read(const std::string& path) { return parse(read_text(path, "AC table"), path); }

AcTable AcTable::parse(const std::string& text, const std::string& origin) {
    std::istringstream lines(text);
    std::vector<std::string> names;
    std::vector<std::vector<Phasor>> columns;
    AcTable table;
    std::size_t count = 0;
    bool header = false;

    for (std::string line; std::getline(lines, line);) {
        ++count;
        auto fields = words_of(line);
        if (fields.empty())
            continue;

        // Pair the names of the header
        if (!header) {
            header = true;
            if (fields.size() < 3 || fields.size() % 2 == 0)
                throw MeasureError(origin + ": the header must name the frequency and each vector twice");
            for (std::size_t i = 1; i < fields.size(); i += 2) {
                std::string name = lowered(fields[i]);
                if (lowered(fields[i + 1]) != name)
                    throw MeasureError(origin + ": " + fields[i] + " has no imaginary column beside it");
                if (std::find(names.begin(), names.end(), name) != names.end())
                    throw MeasureError(origin + ": the header names " + name + " twice");
                names.push_back(name);
            }
            columns.resize(names.size());
            continue;
        }

        // Read one frequency and its phasors
        std::string where = origin + ":" + std::to_string(count);
        if (fields.size() != 1 + 2 * names.size())
            throw MeasureError(where + ": " + std::to_string(fields.size()) + " columns where the header has " +
                               std::to_string(1 + 2 * names.size()));
        table.frequency_.push_back(parse_number(fields[0], where));
        for (std::size_t i = 0; i < names.size(); ++i)
            columns[i].emplace_back(parse_number(fields[1 + 2 * i], where), parse_number(fields[2 + 2 * i], where));
    }

    if (!header)
        throw MeasureError(origin + ": no AC data");
    check_axis(table.frequency_, origin);
    for (std::size_t i = 0; i < names.size(); ++i)
        table.vectors_[names[i]] = std::move(columns[i]);
    return table;
}

const std::vector<Phasor>& AcTable::operator[](const std::string& name) const {
    auto found = vectors_.find(lowered(name));
    if (found == vectors_.end())
        throw MeasureError("no AC vector named " + name);
    return found->second;
}

LoopGain tian_loop_gain(const std::vector<double>& frequency, const std::vector<Phasor>& driving_voltage,
                        const std::vector<Phasor>& loaded_voltage, const std::vector<Phasor>& probe_current) {
    check_axis(frequency, "Tian probe");
    if (driving_voltage.size() != frequency.size() || loaded_voltage.size() != frequency.size() ||
        probe_current.size() != frequency.size())
        throw MeasureError("Tian probe: the vectors and the frequency axis differ in length");

    // Combine the voltage and current return ratios (Middlebrook's double injection)
    LoopGain loop;
    loop.frequency = frequency;
    for (std::size_t i = 0; i < frequency.size(); ++i) {
        Phasor voltage_ratio = -driving_voltage[i] / loaded_voltage[i];
        Phasor current_ratio = probe_current[i] / (1.0 - probe_current[i]);
        Phasor gain = (voltage_ratio * current_ratio - 1.0) / (voltage_ratio + current_ratio + 2.0);
        if (!std::isfinite(gain.real()) || !std::isfinite(gain.imag()))
            throw MeasureError("Tian probe: the loop gain at " + hertz(frequency[i]) + " is not finite");
        loop.gain.push_back(gain);
    }
    return loop;
}

PhaseMargin phase_margin(const LoopGain& loop) {
    check_axis(loop.frequency, "loop gain");
    if (loop.gain.size() != loop.frequency.size())
        throw MeasureError("loop gain: " + std::to_string(loop.gain.size()) + " values for " +
                           std::to_string(loop.frequency.size()) + " frequencies");

    // Log magnitude and phase unwrapped from the lowest frequency
    std::vector<double> level, phase;
    for (std::size_t i = 0; i < loop.gain.size(); ++i) {
        double magnitude = std::abs(loop.gain[i]);
        if (!std::isfinite(magnitude) || magnitude <= 0)
            throw MeasureError("loop gain at " + hertz(loop.frequency[i]) + " is zero or not finite");
        level.push_back(std::log(magnitude));
        double angle = std::arg(loop.gain[i]) * 180 / M_PI;
        if (i > 0)
            angle += 360 * std::round((phase.back() - angle) / 360);
        phase.push_back(angle);
    }
    if (loop.gain.front().real() <= 0)
        throw MeasureError("the loop gain at " + hertz(loop.frequency.front()) + " has a phase of " +
                           std::to_string(phase.front()) + " degrees, so the loop is not negative feedback there");

    // Check that the sweep ends below unity
    double largest = *std::max_element(level.begin(), level.end());
    if (largest < 0)
        throw MeasureError("the loop gain never reaches unity (largest " + std::to_string(std::exp(largest)) + ")");
    if (level.back() >= 0)
        throw MeasureError("the loop gain is still " + std::to_string(std::exp(level.back())) + " at " +
                           hertz(loop.frequency.back()) + ", the top of the sweep");

    // Interpolate each unity crossing in log frequency and keep the least margin
    PhaseMargin worst;
    for (std::size_t i = 0; i + 1 < level.size(); ++i) {
        bool falls = level[i] >= 0 && level[i + 1] < 0;
        bool rises = level[i] < 0 && level[i + 1] >= 0;
        if (!falls && !rises)
            continue;
        double share = level[i] / (level[i] - level[i + 1]);
        double crossover = std::exp(std::log(loop.frequency[i]) +
                                    share * (std::log(loop.frequency[i + 1]) - std::log(loop.frequency[i])));
        double margin = 180 + phase[i] + share * (phase[i + 1] - phase[i]);
        if (worst.crossings == 0 || margin < worst.degrees) {
            worst.degrees = margin;
            worst.crossover_hz = crossover;
        }
        ++worst.crossings;
    }
    return worst;
}

}  // namespace weylock

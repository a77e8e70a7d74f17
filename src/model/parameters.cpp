// Model parameters and their curves

#include "curve.hpp"
#include "loop_model.hpp"
#include "waveform.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <utility>

namespace weylock::model {

namespace {

double number(const std::string& word, const std::string& where) {
    try {
        return parse_number(word, where);
    } catch (const MeasureError& failure) {
        throw ModelError(failure.what());
    }
}

void write_list(std::ostream& out, const std::string& key, const std::vector<double>& values) {
    out << key;
    for (double value : values)
        out << ' ' << value;
    out << '\n';
}

template <std::size_t size>
std::vector<double> as_vector(const std::array<double, size>& values) {
    return std::vector<double>(values.begin(), values.end());
}

void require(bool condition, const std::string& reason) {
    if (!condition)
        throw ModelError("parameters: " + reason);
}

bool rising(const std::vector<double>& values) {
    for (std::size_t i = 1; i < values.size(); ++i)
        if (!(values[i] > values[i - 1]))
            return false;
    return true;
}

bool positive(const std::vector<double>& values) {
    return std::all_of(values.begin(), values.end(), [](double value) { return std::isfinite(value) && value > 0; });
}

// Index of the interval of sorted points that holds x, clamped to the ends
std::size_t interval(const std::vector<double>& points, double x) {
    auto upper = std::upper_bound(points.begin(), points.end(), x);
    std::size_t i = upper == points.begin() ? 0 : std::size_t(upper - points.begin()) - 1;
    return std::min(i, points.size() - 2);
}

// Fritsch-Carlson slopes at the points of a table
std::vector<double> monotone_slopes(const std::vector<double>& x, const std::vector<double>& y) {
    std::size_t n = x.size();
    std::vector<double> secant(n - 1), slope(n);
    for (std::size_t i = 0; i + 1 < n; ++i)
        secant[i] = (y[i + 1] - y[i]) / (x[i + 1] - x[i]);
    slope[0] = secant[0];
    slope[n - 1] = secant[n - 2];
    for (std::size_t i = 1; i + 1 < n; ++i) {
        if (secant[i - 1] * secant[i] <= 0) {
            slope[i] = 0;
            continue;
        }
        double w1 = 2 * (x[i + 1] - x[i]) + (x[i] - x[i - 1]);
        double w2 = (x[i + 1] - x[i]) + 2 * (x[i] - x[i - 1]);
        slope[i] = (w1 + w2) / (w1 / secant[i - 1] + w2 / secant[i]);
    }
    return slope;
}

double linear(const std::vector<double>& x, const std::vector<double>& y, double at) {
    if (at <= x.front())
        return y.front();
    if (at >= x.back())
        return y.back();
    std::size_t i = interval(x, at);
    double share = (at - x[i]) / (x[i + 1] - x[i]);
    return y[i] + share * (y[i + 1] - y[i]);
}

}  // namespace

Curve::Curve(std::vector<double> x, std::vector<double> y) : x_(std::move(x)), y_(std::move(y)) {
    if (x_.size() < 2 || x_.size() != y_.size())
        throw ModelError("a curve needs two or more points in equal columns");
    slope_ = monotone_slopes(x_, y_);
}

double Curve::value(double at) const {
    if (at <= x_.front())
        return std::max(0.0, y_.front() + slope_.front() * (at - x_.front()));
    if (at >= x_.back())
        return std::max(0.0, y_.back() + slope_.back() * (at - x_.back()));

    // Hermite cubic inside
    std::size_t i = interval(x_, at);
    double h = x_[i + 1] - x_[i];
    double t = (at - x_[i]) / h;
    double h00 = (1 + 2 * t) * (1 - t) * (1 - t), h10 = t * (1 - t) * (1 - t);
    double h01 = t * t * (3 - 2 * t), h11 = t * t * (t - 1);
    return std::max(0.0, h00 * y_[i] + h10 * h * slope_[i] + h01 * y_[i + 1] + h11 * h * slope_[i + 1]);
}

double Curve::slope(double at) const {
    if (at <= x_.front())
        return slope_.front();
    if (at >= x_.back())
        return slope_.back();
    std::size_t i = interval(x_, at);
    double h = x_[i + 1] - x_[i];
    double t = (at - x_[i]) / h;
    double d00 = 6 * t * t - 6 * t, d10 = 3 * t * t - 4 * t + 1;
    double d01 = -6 * t * t + 6 * t, d11 = 3 * t * t - 2 * t;
    return (d00 * y_[i] + d01 * y_[i + 1]) / h + d10 * slope_[i] + d11 * slope_[i + 1];
}

double band_frequency(const BandTable& band, double vctrl) { return Curve(band.vctrl, band.frequency).value(vctrl); }

double band_slope(const BandTable& band, double vctrl) { return Curve(band.vctrl, band.frequency).slope(vctrl); }

// Past the measured points the current falls linearly to zero at the rail, where its mirror
// runs out of headroom. This keeps vctrl between the rails when no band reaches the target.
double pump_up(const Parameters& parameters, double vctrl) {
    const auto& x = parameters.pump_vctrl;
    if (vctrl >= parameters.vdd)
        return 0;
    if (vctrl > x.back())
        return parameters.pump_up.back() * (parameters.vdd - vctrl) / (parameters.vdd - x.back());
    return linear(x, parameters.pump_up, vctrl);
}

double pump_down(const Parameters& parameters, double vctrl) {
    const auto& x = parameters.pump_vctrl;
    if (vctrl <= 0)
        return 0;
    if (vctrl < x.front())
        return parameters.pump_down.front() * vctrl / x.front();
    return linear(x, parameters.pump_down, vctrl);
}

void Parameters::check() const {
    require(vdd > 0.5 && vdd < 5, "vdd out of range");
    require(reference_hz > 1e6 && reference_hz < 1e9, "reference_hz out of range");
    for (int band = 0; band < 8; ++band) {
        const auto& table = bands[band];
        std::string name = "band " + std::to_string(band);
        require(table.vctrl.size() >= 2, name + " has fewer than two points");
        require(table.vctrl.size() == table.frequency.size(), name + " has unequal vctrl and frequency counts");
        require(rising(table.vctrl), name + " vctrl points must rise");
        require(positive(table.frequency), name + " frequencies must be positive");
    }
    require(pump_vctrl.size() >= 2, "the pump table has fewer than two points");
    require(pump_up.size() == pump_vctrl.size() && pump_down.size() == pump_vctrl.size(), "the pump columns differ in length");
    require(rising(pump_vctrl), "pump vctrl points must rise");
    require(pump_vctrl.front() > 0 && pump_vctrl.back() < vdd, "pump vctrl points must lie between the rails");
    require(positive(pump_up) && positive(pump_down), "pump currents must be positive");
    for (double value : {r1, c1, c2, reset_pulse, divider_delay, hold_current, latch_delay, fixed_delay})
        require(std::isfinite(value) && value > 0, "r1, c1, c2, delays and hold current must be positive");
    require(presets[0] > 0 && presets[0] < presets[1] && presets[1] < presets[2] && presets[2] < vdd,
            "presets must rise inside the supply");
    require(positive(as_vector(chain_delay)), "chain delays must be positive");
    require(positive(as_vector(ring_period)), "ring periods must be positive");
}

Parameters Parameters::read(const std::string& path) {
    std::ifstream file(path);
    if (!file)
        throw ModelError("cannot read " + path);
    std::string line;
    if (!std::getline(file, line) || line.empty())
        throw ModelError(path + " has no title line");

    // Collect every keyed line once
    std::map<std::string, std::vector<double>> values;
    int number_of_line = 1;
    while (std::getline(file, line)) {
        ++number_of_line;
        std::istringstream words(line);
        std::string key;
        if (!(words >> key) || key[0] == '#')
            continue;
        std::string where = path + " line " + std::to_string(number_of_line);
        if (values.count(key))
            throw ModelError("the key " + key + " appears twice, " + where);
        auto& list = values[key];
        for (std::string word; words >> word;)
            list.push_back(number(word, where));
        if (list.empty())
            throw ModelError("the key " + key + " has no value, " + where);
    }

    // Take each key with its expected count
    Parameters parameters;
    std::set<std::string> used;
    auto take = [&](const std::string& key, std::size_t count) -> const std::vector<double>& {
        auto found = values.find(key);
        if (found == values.end())
            throw ModelError(path + " lacks the key " + key);
        if (count && found->second.size() != count)
            throw ModelError(path + ": " + key + " needs " + std::to_string(count) + " values, has " +
                             std::to_string(found->second.size()));
        used.insert(key);
        return found->second;
    };
    auto scalar = [&](const std::string& key) { return take(key, 1).front(); };

    parameters.vdd = scalar("vdd");
    parameters.reference_hz = scalar("reference_hz");
    for (int band = 0; band < 8; ++band) {
        parameters.bands[band].vctrl = take("band" + std::to_string(band) + "_vctrl", 0);
        parameters.bands[band].frequency = take("band" + std::to_string(band) + "_hz", 0);
    }
    parameters.pump_vctrl = take("pump_vctrl", 0);
    parameters.pump_up = take("pump_up", 0);
    parameters.pump_down = take("pump_down", 0);
    parameters.r1 = scalar("r1");
    parameters.c1 = scalar("c1");
    parameters.c2 = scalar("c2");
    parameters.reset_pulse = scalar("reset_pulse");
    parameters.divider_delay = scalar("divider_delay");
    parameters.hold_current = scalar("hold_current");
    const auto& presets = take("presets", 3);
    std::copy(presets.begin(), presets.end(), parameters.presets.begin());
    const auto& chain = take("chain_delay", 128);
    std::copy(chain.begin(), chain.end(), parameters.chain_delay.begin());
    parameters.fixed_delay = scalar("fixed_delay");
    const auto& ring = take("ring_period", 128);
    std::copy(ring.begin(), ring.end(), parameters.ring_period.begin());
    parameters.latch_delay = scalar("latch_delay");

    for (const auto& entry : values)
        if (!used.count(entry.first))
            throw ModelError(path + " has the unknown key " + entry.first);
    try {
        parameters.check();
    } catch (const ModelError& failure) {
        throw ModelError(std::string(failure.what()) + " in " + path);
    }
    return parameters;
}

void Parameters::write(const std::string& path, const std::string& title) const {
    check();
    std::ofstream out(path);
    out.precision(12);
    out << title << '\n';
    out << "vdd " << vdd << '\n' << "reference_hz " << reference_hz << '\n';
    for (int band = 0; band < 8; ++band) {
        write_list(out, "band" + std::to_string(band) + "_vctrl", bands[band].vctrl);
        write_list(out, "band" + std::to_string(band) + "_hz", bands[band].frequency);
    }
    write_list(out, "pump_vctrl", pump_vctrl);
    write_list(out, "pump_up", pump_up);
    write_list(out, "pump_down", pump_down);
    out << "r1 " << r1 << "\nc1 " << c1 << "\nc2 " << c2 << '\n';
    out << "reset_pulse " << reset_pulse << "\ndivider_delay " << divider_delay << '\n';
    out << "hold_current " << hold_current << '\n';
    write_list(out, "presets", as_vector(presets));
    write_list(out, "chain_delay", as_vector(chain_delay));
    out << "fixed_delay " << fixed_delay << '\n';
    write_list(out, "ring_period", as_vector(ring_period));
    out << "latch_delay " << latch_delay << '\n';
    if (!out)
        throw ModelError("cannot write " + path);
}

}  // namespace weylock::model

// Small-signal loop

#include "curve.hpp"
#include "loop_model.hpp"

#include <cmath>

namespace weylock::model {

namespace {

constexpr double pi = 3.14159265358979323846;

void check_loop(const LinearLoop& loop) {
    for (double value : {loop.icp, loop.kvco, loop.r1, loop.c1, loop.c2})
        if (!(std::isfinite(value) && value > 0))
            throw ModelError("the linear loop needs positive Icp, Kvco, R1, C1 and C2");
    if (loop.n < 1)
        throw ModelError("the linear loop needs N of one or more");
}

double magnitude_ratio(const LinearLoop& loop, double hz) { return std::abs(closed_loop_gain(loop, hz)) / loop.n; }

}  // namespace

std::complex<double> open_loop_gain(const LinearLoop& loop, double hz) {
    const std::complex<double> s(0, 2 * pi * hz);
    double total = loop.c1 + loop.c2;
    double series = loop.r1 * loop.c1 * loop.c2 / total;
    std::complex<double> impedance = (1.0 + s * loop.r1 * loop.c1) / (s * total * (1.0 + s * series));
    return loop.icp / (2 * pi) * impedance * (2 * pi * loop.kvco / s) / double(loop.n);
}

std::complex<double> closed_loop_gain(const LinearLoop& loop, double hz) {
    auto gain = open_loop_gain(loop, hz);
    return double(loop.n) * gain / (1.0 + gain);
}

Response closed_loop_response(const LinearLoop& loop) {
    check_loop(loop);

    // Sweep 200 points a decade from 1 kHz to 10 GHz
    Response response{0, 0};
    double peak = 1;
    double previous = 1e3;
    bool found = false;
    for (int i = 0; i <= 1400 && !found; ++i) {
        double hz = 1e3 * std::pow(10.0, i / 200.0);
        double ratio = magnitude_ratio(loop, hz);
        peak = std::max(peak, ratio);
        if (ratio < std::sqrt(0.5)) {
            // Bisect the crossing on a log scale
            double low = previous, high = hz;
            for (int step = 0; step < 60; ++step) {
                double middle = std::sqrt(low * high);
                (magnitude_ratio(loop, middle) < std::sqrt(0.5) ? high : low) = middle;
            }
            response.bandwidth_hz = std::sqrt(low * high);
            found = true;
        }
        previous = hz;
    }
    if (!found)
        throw ModelError("the closed loop keeps its gain up to 10 GHz");
    response.peaking_db = 20 * std::log10(peak);
    return response;
}

bool band_holds(const Parameters& parameters, int band, double hz) {
    const auto& table = parameters.bands.at(band);
    double low = band_frequency(table, parameters.presets[0]);
    double high = band_frequency(table, parameters.presets[2]);
    return std::min(low, high) <= hz && hz <= std::max(low, high);
}

std::vector<int> bands_holding(const Parameters& parameters, double hz) {
    std::vector<int> found;
    for (int band = 0; band < 8; ++band)
        if (band_holds(parameters, band, hz))
            found.push_back(band);
    return found;
}

int central_band(const Parameters& parameters, int n) {
    auto holding = bands_holding(parameters, n * parameters.reference_hz);
    if (holding.empty())
        throw ModelError("no band holds " + std::to_string(n * parameters.reference_hz / 1e6) + " MHz");
    auto distance = [&](int band) { return std::fabs(lock_point(parameters, band, n).vctrl - 0.5 * parameters.vdd); };
    int best = holding.front();
    for (int band : holding)
        if (distance(band) < distance(best))
            best = band;
    return best;
}

LockPoint lock_point(const Parameters& parameters, int band, int n) {
    double target = n * parameters.reference_hz;
    if (!band_holds(parameters, band, target))
        throw ModelError("band " + std::to_string(band) + " does not hold " + std::to_string(target / 1e6) +
                         " MHz inside the control window");
    Curve curve(parameters.bands[band].vctrl, parameters.bands[band].frequency);

    // Bisect the window for the target frequency
    double low = parameters.presets[0], high = parameters.presets[2];
    bool rising = curve.value(high) > curve.value(low);
    for (int step = 0; step < 80; ++step) {
        double middle = 0.5 * (low + high);
        ((curve.value(middle) < target) == rising ? low : high) = middle;
    }
    LockPoint point;
    point.band = band;
    point.vctrl = 0.5 * (low + high);
    point.kvco = curve.slope(point.vctrl);
    point.icp = 0.5 * (pump_up(parameters, point.vctrl) + pump_down(parameters, point.vctrl));
    if (!(point.kvco > 0))
        throw ModelError("band " + std::to_string(band) + " has no rising gain at its lock point");
    return point;
}

LinearLoop linear_loop(const Parameters& parameters, int band, int n) {
    auto point = lock_point(parameters, band, n);
    LinearLoop loop;
    loop.icp = point.icp;
    loop.kvco = point.kvco;
    loop.r1 = parameters.r1;
    loop.c1 = parameters.c1;
    loop.c2 = parameters.c2;
    loop.n = n;
    return loop;
}

}  // namespace weylock::model

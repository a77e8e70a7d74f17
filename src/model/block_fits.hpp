// Fits of the block runs
#pragma once

#include <complex>
#include <vector>

namespace weylock::model {

// R1 in series with C1, C2 across, from the filter's impedance at rising frequencies. The
// total capacitance comes from low_hz and the split from fit_hz.
struct FilterFit {
    double r1, c1, c2;
};
FilterFit fit_filter(const std::vector<double>& hz, const std::vector<std::complex<double>>& impedance, double low_hz,
                     double fit_hz);

// Divider check from rising edges: every fdiv period after the first two must hold exactly
// `expected` input edges, over `fewest` periods or more
struct DividerCheck {
    bool correct = false;
    int periods = 0;
    double ratio = 0;  // mean fdiv period over expected input periods
};
DividerCheck check_divider(const std::vector<double>& input, const std::vector<double>& output, int expected, int fewest);

// Ring frequency from the rising edges between from and to, over whole periods. Where that
// window holds fewer than `fewest` periods, the last `fewest` periods before `to` are taken,
// so a slow band still gets a whole number of periods from a short run.
double ring_frequency(const std::vector<double>& edges, double from, double to, int fewest);

// Mean delay from each output edge back to the last input edge before it
double edge_delay(const std::vector<double>& input, const std::vector<double>& output);

}  // namespace weylock::model

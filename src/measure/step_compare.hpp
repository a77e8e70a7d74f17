// Phase-step comparison with the model
#pragma once

#include <vector>

namespace weylock {

// Half the difference of a late and an early run, cycle by cycle. The drift that both runs
// share cancels, so what is left is the response to the step alone.
std::vector<double> half_difference(const std::vector<double>& late, const std::vector<double>& early);

// True when every error is smaller in magnitude than the one before and keeps the sign of the
// first, so each cycle removes part of the error
bool shrinks(const std::vector<double>& errors);

// Largest magnitude of measured minus model over the cycles, as a percentage of step
double step_difference_pct(const std::vector<double>& measured, const std::vector<double>& model, double step);

}  // namespace weylock

// Phase-step comparison with the model
#pragma once

#include <vector>

namespace weylock {

// Half the difference of a late and an early run, cycle by cycle. The drift that both runs
// share cancels, so what is left is the response to the step alone.
std::vector<double> half_difference(const std::vector<double>& late, const std::vector<double>& early);

// True when every error is smaller in magnitude than the one before and every cycle's change
// has the sign that removes the first error. A type-II loop near the top of the bandwidth window
// crosses zero within ten cycles, so the last error may lie just past zero, but never as far
// as the one before it.
bool shrinks(const std::vector<double>& errors);

// Largest magnitude of measured minus model over the cycles, as a percentage of step
double step_difference_pct(const std::vector<double>& measured, const std::vector<double>& model, double step);

}  // namespace weylock

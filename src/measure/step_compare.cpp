// Phase-step comparison with the model

#include "step_compare.hpp"

#include "waveform.hpp"

#include <algorithm>
#include <cmath>
#include <string>

namespace weylock {

namespace {

void check_sequence(const std::vector<double>& errors, const std::string& what) {
    if (errors.size() < 2)
        throw MeasureError(what + " needs two or more reference cycles, found " + std::to_string(errors.size()));
    for (std::size_t i = 0; i < errors.size(); ++i)
        if (!std::isfinite(errors[i]))
            throw MeasureError(what + " has a value that is not finite at cycle " + std::to_string(i));
}

}  // namespace

std::vector<double> half_difference(const std::vector<double>& late, const std::vector<double>& early) {
    check_sequence(late, "the late run");
    check_sequence(early, "the early run");
    if (late.size() != early.size())
        throw MeasureError("the late and early runs cover " + std::to_string(late.size()) + " and " +
                           std::to_string(early.size()) + " cycles");
    std::vector<double> half;
    for (std::size_t i = 0; i < late.size(); ++i)
        half.push_back(0.5 * (late[i] - early[i]));
    return half;
}

bool shrinks(const std::vector<double>& errors) {
    check_sequence(errors, "the step response");
    if (errors.front() == 0)
        throw MeasureError("the step response starts from no error");
    double removing = errors.front() > 0 ? -1 : 1;
    for (std::size_t i = 1; i < errors.size(); ++i) {
        bool right_sign = (errors[i] - errors[i - 1]) * removing > 0;
        if (!right_sign || std::fabs(errors[i]) >= std::fabs(errors[i - 1]))
            return false;
    }
    return true;
}

double step_difference_pct(const std::vector<double>& measured, const std::vector<double>& model, double step) {
    check_sequence(measured, "the measured step response");
    check_sequence(model, "the model's step response");
    if (measured.size() != model.size())
        throw MeasureError("the measured response covers " + std::to_string(measured.size()) +
                           " cycles and the model's " + std::to_string(model.size()));
    if (!std::isfinite(step) || step == 0)
        throw MeasureError("the phase step must be finite and not zero");

    double worst = 0;
    for (std::size_t i = 0; i < measured.size(); ++i)
        worst = std::max(worst, std::fabs(measured[i] - model[i]));
    return 100 * worst / std::fabs(step);
}

}  // namespace weylock

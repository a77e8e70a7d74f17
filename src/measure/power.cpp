// Loop power from the whole deck and the idle monitor

#include "power.hpp"

#include "waveform.hpp"

#include <cmath>

namespace weylock {

LoopPower loop_power(double late_w, double early_w, double monitor_w, double inputs_w) {
    for (double value : {late_w, early_w, monitor_w, inputs_w})
        if (!std::isfinite(value) || !(value > 0))
            throw MeasureError("every power of the loop's sum must be finite and drawn from the supply");
    if (monitor_w < inputs_w)
        throw MeasureError("the whole monitor draws less than its inputs alone, so the operating points are swapped");

    LoopPower power;
    power.runs_w = 0.5 * (late_w + early_w);
    power.monitor_w = monitor_w - inputs_w;
    power.total_w = power.runs_w + power.monitor_w;
    return power;
}

}  // namespace weylock

// Loop gain and phase margin
#pragma once

#include <complex>
#include <map>
#include <string>
#include <vector>

namespace weylock {

using Phasor = std::complex<double>;

// Complex vectors of one AC run, written by ngspice's wrdata with wr_singlescale and
// wr_vecnames set: a frequency column, then a real and an imaginary column under each name
class AcTable {
public:
    static AcTable read(const std::string& path);
    static AcTable parse(const std::string& text, const std::string& origin);

    const std::vector<double>& frequency() const { return frequency_; }
    const std::vector<Phasor>& operator[](const std::string& name) const;

private:
    std::vector<double> frequency_;
    std::map<std::string, std::vector<Phasor>> vectors_;
};

struct LoopGain {
    std::vector<double> frequency;
    std::vector<Phasor> gain;  // positive at low frequency for negative feedback
};

// Loop gain from the two runs of a Tian probe. The probe is a series source from the loop's
// driving side to its loaded side and a shunt source into the loaded side. The voltage run
// (series source 1, shunt 0) gives both side voltages, the current run (series 0, shunt 1)
// gives the series source's current, which ngspice counts from the loaded side to the driving side.
LoopGain tian_loop_gain(const std::vector<double>& frequency, const std::vector<Phasor>& driving_voltage,
                        const std::vector<Phasor>& loaded_voltage, const std::vector<Phasor>& probe_current);

struct PhaseMargin {
    double degrees = 0;
    double crossover_hz = 0;
    int crossings = 0;
};

// Phase margin at the unity crossing with the least margin. The phase is unwrapped from the
// lowest frequency, where the loop must be negative feedback. A loop that never crosses unity,
// or is still above unity at the top of the sweep, raises MeasureError.
PhaseMargin phase_margin(const LoopGain& loop);

}  // namespace weylock

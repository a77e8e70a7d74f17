// Ripple fit tests

#include "ripple_fit.hpp"
#include "waveform.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <fstream>
#include <limits>

using namespace weylock;

namespace {

constexpr double ripple_hz = 10e6;
constexpr double centre_hz = 800e6;
constexpr double fit_from = 20e-9;
constexpr double run_length = 230e-9;

// Clock whose frequency is centre + drift * t + amplitude * sin(2 pi ripple (t - origin) + phase)
struct Clock {
    double amplitude_hz = 8e6;
    double phase_deg = 0;
    double drift_hz_per_s = 0;
    double origin = 0;

    double hertz(double t) const {
        double angle = 2 * M_PI * ripple_hz * (t - origin) + phase_deg * M_PI / 180;
        return centre_hz + drift_hz_per_s * t + amplitude_hz * std::sin(angle);
    }

    // Cycles since time zero
    double cycles(double t) const {
        double omega = 2 * M_PI * ripple_hz;
        double phase = phase_deg * M_PI / 180;
        return centre_hz * t + 0.5 * drift_hz_per_s * t * t -
               amplitude_hz / omega * (std::cos(omega * (t - origin) + phase) - std::cos(-omega * origin + phase));
    }

    // Rising edges, one every `every` periods, by Newton's method on the cycle count
    std::vector<double> edges(int every = 1) const {
        std::vector<double> found;
        double t = 0;
        for (int k = every; t < run_length; k += every) {
            t += every / hertz(t);
            for (int step = 0; step < 6; ++step)
                t -= (cycles(t) - k) / hertz(t);
            found.push_back(t);
        }
        return found;
    }
};

RippleFit fitted(const Clock& clock, int every = 1) {
    return ripple_fit(ripple_span(clock.edges(every), fit_from, ripple_hz), ripple_hz, clock.origin, every);
}

}  // namespace

TEST(RippleFit, KnownModulationWithinOnePercent) {
    std::printf("8 MHz at 10 MHz on 800 MHz, every period and every second period\n");
    Clock clock;
    for (int every : {1, 2}) {
        auto fit = fitted(clock, every);
        EXPECT_NEAR(fit.amplitude_hz, 8e6, 0.08e6) << every;
        EXPECT_NEAR(fit.signed_amplitude_hz(), 8e6, 0.08e6) << every;
        EXPECT_NEAR(fit.phase_deg, 0, 1) << every;
        EXPECT_NEAR(fit.mean_hz, centre_hz, 0.1e6) << every;
        EXPECT_LT(fit.residual_hz, 0.01e6) << every;
    }
}

TEST(RippleFit, OppositeGainIsNegative) {
    std::printf("the same modulation against the ripple, and 30 degrees behind it\n");
    Clock against;
    against.phase_deg = 180;
    auto fit = fitted(against, 2);
    EXPECT_NEAR(fit.signed_amplitude_hz(), -8e6, 0.08e6);
    EXPECT_NEAR(std::fabs(fit.phase_deg), 180, 1);

    Clock late;
    late.phase_deg = -30;
    late.amplitude_hz = 3e6;
    fit = fitted(late, 2);
    EXPECT_NEAR(fit.signed_amplitude_hz(), 3e6, 0.03e6);
    EXPECT_NEAR(fit.phase_deg, -30, 1);
}

TEST(RippleFit, OriginMovesThePhase) {
    Clock clock;
    clock.origin = 25e-9;
    auto fit = fitted(clock);
    EXPECT_NEAR(fit.phase_deg, 0, 1);
    EXPECT_NEAR(ripple_fit(ripple_span(clock.edges(), fit_from, ripple_hz), ripple_hz, 0).phase_deg, -90, 1);
}

TEST(RippleFit, LinearDriftIsTakenOut) {
    std::printf("a drift of 50 MHz over the two ripple periods under 8 MHz of ripple\n");
    Clock clock;
    clock.drift_hz_per_s = 50e6 / 200e-9;
    auto fit = fitted(clock, 2);
    EXPECT_NEAR(fit.amplitude_hz, 8e6, 0.08e6);
    EXPECT_NEAR(fit.drift_hz_per_s, clock.drift_hz_per_s, 0.01 * clock.drift_hz_per_s);
    EXPECT_NEAR(fit.mean_hz, centre_hz + clock.drift_hz_per_s * (fit_from + 100e-9), 0.5e6);
}

TEST(RippleFit, TooFewPeriodsFail) {
    std::printf("one and a half ripple periods, a span past the last edge, five intervals a ripple period\n");
    Clock clock;
    auto edges = clock.edges();
    auto short_span = ripple_span(edges, fit_from, ripple_hz);
    short_span.resize(short_span.size() * 3 / 4);
    EXPECT_THROW(ripple_fit(short_span, ripple_hz, 0), MeasureError);
    EXPECT_THROW(ripple_span(edges, 100e-9, ripple_hz), MeasureError);
    EXPECT_THROW(ripple_span(edges, -1e-9, ripple_hz), MeasureError);

    auto sparse = ripple_span(edges, fit_from, 160e6);
    EXPECT_THROW(ripple_fit(sparse, 160e6, 0), MeasureError);
}

TEST(RippleFit, GarbledEdgesFail) {
    Clock clock;
    auto good = ripple_span(clock.edges(), fit_from, ripple_hz);
    EXPECT_NO_THROW(ripple_fit(good, ripple_hz, 0));

    auto missing = good;
    missing.erase(missing.begin() + 40);
    EXPECT_THROW(ripple_fit(missing, ripple_hz, 0), MeasureError);

    auto unsorted = good;
    std::swap(unsorted[10], unsorted[11]);
    EXPECT_THROW(ripple_fit(unsorted, ripple_hz, 0), MeasureError);

    auto repeated = good;
    repeated[11] = repeated[10];
    EXPECT_THROW(ripple_fit(repeated, ripple_hz, 0), MeasureError);

    auto broken = good;
    broken[30] = std::numeric_limits<double>::quiet_NaN();
    EXPECT_THROW(ripple_fit(broken, ripple_hz, 0), MeasureError);

    EXPECT_THROW(ripple_fit(good, 0, 0), MeasureError);
    EXPECT_THROW(ripple_fit(good, ripple_hz, 0, 0), MeasureError);
}

TEST(RippleFit, ReadsAWaveformFile) {
    std::printf("a divided clock written as wrdata at 5 ps, then a missing file and vector\n");
    Clock clock;
    clock.amplitude_hz = 5e6;
    std::string path = ::testing::TempDir() + "ripple_fit_fout.txt";
    {
        std::ofstream file(path);
        file << " time v(fout)\n";
        file.precision(15);
        for (double t = 0; t <= run_length; t += 5e-12)
            file << " " << t << " " << 0.9 + 0.9 * std::sin(M_PI * clock.cycles(t)) << "\n";
    }
    auto fit = ripple_fit_file(path, "v(fout)", 0.9, fit_from, ripple_hz, 0, 2);
    EXPECT_NEAR(fit.amplitude_hz, 5e6, 0.05e6);
    EXPECT_NEAR(fit.mean_hz, centre_hz, 0.1e6);

    EXPECT_THROW(ripple_fit_file(path, "v(out)", 0.9, fit_from, ripple_hz, 0, 2), MeasureError);
    EXPECT_THROW(ripple_fit_file(::testing::TempDir() + "ripple_fit_none.txt", "v(fout)", 0.9, fit_from, ripple_hz, 0, 2),
                 MeasureError);
}

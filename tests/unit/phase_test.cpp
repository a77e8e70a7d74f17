// Phase error and settling tests

#include "phase.hpp"

#include "waveform.hpp"

#include <gtest/gtest.h>

#include <cmath>

using namespace weylock;

namespace {

std::vector<double> clock(double period, double first, int count) {
    std::vector<double> edges;
    for (int i = 0; i < count; ++i)
        edges.push_back(first + i * period);
    return edges;
}

}  // namespace

TEST(Phase, LateFeedbackIsPositive) {
    auto reference = clock(20e-9, 10e-9, 20);
    auto feedback = clock(20e-9, 10e-9 + 30e-12, 20);
    auto record = phase_errors(reference, feedback);
    EXPECT_TRUE(record.slips.empty());
    EXPECT_NEAR(mean_error(record, 0, 1), 30e-12, 1e-15);

    auto early = phase_errors(reference, clock(20e-9, 10e-9 - 30e-12, 20));
    EXPECT_NEAR(mean_error(early, 0, 1), -30e-12, 1e-15);
}

TEST(Phase, SettlingOfDecayingError) {
    // Error of 1 ns decaying with 0.5 us time constant
    std::vector<double> reference = clock(20e-9, 20e-9, 400), feedback;
    for (double t : reference)
        feedback.push_back(t + 1e-9 * std::exp(-(t - 20e-9) / 0.5e-6) + 10e-12);
    auto record = phase_errors(reference, feedback);
    auto result = settling(record, 5e-12, 1e-6);
    ASSERT_TRUE(result.settled);
    // 1 ns to 5 ps takes ln(200) time constants
    double expected = 20e-9 + 0.5e-6 * std::log(1e-9 / 5e-12);
    EXPECT_NEAR(result.time, expected, 25e-9);
    EXPECT_NEAR(result.final_error, 10e-12, 1e-12);
}

TEST(Phase, SlipsAreCounted) {
    auto reference = clock(20e-9, 10e-9, 10);
    std::vector<double> feedback = clock(20e-9, 10e-9, 10);
    feedback.erase(feedback.begin() + 4);
    auto record = phase_errors(reference, feedback);
    EXPECT_EQ(record.slips.size(), 1u);
    auto result = settling(record, 5e-12, 40e-9);
    EXPECT_GE(result.time, reference[4]);
}

TEST(Phase, UnsettledRunIsNotLocked) {
    std::vector<double> reference = clock(20e-9, 20e-9, 100), feedback;
    for (std::size_t i = 0; i < reference.size(); ++i)
        feedback.push_back(reference[i] + (i % 2 ? 50e-12 : -50e-12));
    auto result = settling(phase_errors(reference, feedback), 5e-12, 0.5e-6);
    EXPECT_FALSE(result.settled);
}

TEST(Phase, RefusesMissingEdges) {
    EXPECT_THROW(phase_errors(clock(20e-9, 0, 10), {}), MeasureError);
    EXPECT_THROW(phase_errors({1e-9}, {1e-9}), MeasureError);
}

TEST(Phase, LockPointOfALinearPump) {
    // 14 uA of gain with zero net charge at feedback 30 ps early
    const double gain = 14e-6, zero = -30e-12, offset = 20e-12;
    auto charge = [&](double x) { return gain * (x - zero); };
    auto point = lock_point(charge(-offset), charge(offset), offset);
    EXPECT_NEAR(point.offset, zero, 1e-15);
    EXPECT_NEAR(point.gain, gain, 1e-12);

    auto late = lock_point(gain * (-offset - 45e-12), gain * (offset - 45e-12), offset);
    EXPECT_NEAR(late.offset, 45e-12, 1e-15);
}

TEST(Phase, LockPointRefusesSwappedCharges) {
    EXPECT_THROW(lock_point(1e-16, -1e-16, 20e-12), MeasureError);
    EXPECT_THROW(lock_point(NAN, 1e-16, 20e-12), MeasureError);
    EXPECT_THROW(lock_point(-1e-16, 1e-16, 0), MeasureError);
}

TEST(Phase, PhaseErrorsRefuseGarbledEdges) {
    auto reference = clock(20e-9, 10e-9, 20);
    auto feedback = clock(20e-9, 10e-9 + 30e-12, 20);
    auto unsorted = feedback;
    std::swap(unsorted[5], unsorted[6]);
    EXPECT_THROW(phase_errors(reference, unsorted), MeasureError);
    auto repeated = reference;
    repeated[3] = repeated[2];
    EXPECT_THROW(phase_errors(repeated, feedback), MeasureError);
    auto broken = feedback;
    broken[10] = NAN;
    EXPECT_THROW(phase_errors(reference, broken), MeasureError);
}

TEST(Phase, MeanErrorRefusesGarbledRecord) {
    auto record = phase_errors(clock(20e-9, 10e-9, 20), clock(20e-9, 10e-9 + 30e-12, 20));
    EXPECT_THROW(mean_error(record, 1, 0), MeasureError);
    EXPECT_THROW(mean_error(record, 0, NAN), MeasureError);
    record.samples[4].error = NAN;
    EXPECT_THROW(mean_error(record, 0, 1), MeasureError);
    EXPECT_THROW(mean_error(PhaseRecord{}, 0, 1), MeasureError);
}

TEST(Phase, NanInTheLockWindowIsNotSettled) {
    std::vector<double> reference = clock(20e-9, 20e-9, 100), feedback;
    for (double t : reference)
        feedback.push_back(t + 10e-12);
    auto record = phase_errors(reference, feedback);
    ASSERT_TRUE(settling(record, 5e-12, 0.5e-6).settled);

    auto broken = record;
    broken.samples[90].error = NAN;
    EXPECT_THROW(settling(broken, 5e-12, 0.5e-6), MeasureError);
    auto unsorted = record;
    std::swap(unsorted.samples[50], unsorted.samples[51]);
    EXPECT_THROW(settling(unsorted, 5e-12, 0.5e-6), MeasureError);
    EXPECT_THROW(settling(record, 0, 0.5e-6), MeasureError);
    EXPECT_THROW(settling(record, 5e-12, NAN), MeasureError);

    feedback[90] = NAN;
    EXPECT_THROW(phase_errors(reference, feedback), MeasureError);
}

TEST(Phase, LockPointRefusesInfiniteOffset) {
    EXPECT_THROW(lock_point(-1e-16, 1e-16, INFINITY), MeasureError);
    EXPECT_THROW(lock_point(-1e-16, INFINITY, 20e-12), MeasureError);
}

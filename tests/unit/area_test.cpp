// Area estimate tests

#include "area_estimate.hpp"

#include <gtest/gtest.h>

using namespace weylock::area;

TEST(DeviceArea, TransistorFingersShareTheirDiffusion) {
    EXPECT_NEAR(device_area("sky130_fd_pr__nfet_01v8", {{"w", 2}, {"l", 0.15}}), 2.26 * 1.15, 1e-9);
    EXPECT_NEAR(device_area("sky130_fd_pr__pfet_01v8_lvt", {{"w", 4}, {"l", 1}, {"nf", 2}}), 2.26 * 3.5, 1e-9);
}

TEST(DeviceArea, ResistorAndCapacitor) {
    EXPECT_NEAR(device_area("sky130_fd_pr__res_high_po", {{"w", 0.69}, {"l", 10}}), 1.09 * 14, 1e-9);
    EXPECT_NEAR(device_area("sky130_fd_pr__cap_mim_m3_1", {{"w", 10}, {"l", 20}}), 10.84 * 20.84, 1e-9);
}

TEST(DeviceArea, RefusesMissingOrUnknown) {
    EXPECT_THROW(device_area("sky130_fd_pr__nfet_01v8", {{"w", 2}}), AreaError);
    EXPECT_THROW(device_area("sky130_fd_pr__nfet_01v8", {{"w", -2}, {"l", 0.15}}), AreaError);
    EXPECT_THROW(device_area("sky130_fd_pr__diode_pw2nd_05v5", {{"w", 1}, {"l", 1}}), AreaError);
    EXPECT_THROW(device_area("nokit_nfet", {{"w", 1}, {"l", 1}}), AreaError);
}

TEST(Subcircuits, FlattenCountsEveryInstance) {
    const char* text =
        "* cells\n"
        ".subckt leaf a b\n"
        "xr a b b sky130_fd_pr__res_high_po w=0.6 l=6 $ 1 x 10\n"
        "cw a b 1f\n"
        ".ends\n"
        ".subckt pair a b\n"
        "x1 a m leaf\n"
        "x2 m b leaf\n"
        ".ends\n"
        ".subckt top a b\n"
        "xp a m pair\n"
        "xl m\n+ b leaf\n"
        "xc a b sky130_fd_pr__cap_mim_m3_1 w=1.16 l=1.16\n"
        ".ends\n";
    auto library = read_subcircuits(text, "test");
    EXPECT_NEAR(library.at("leaf").devices.passives, 10, 1e-9);
    EXPECT_NEAR(library.at("leaf").devices.transistors, 0, 1e-9);
    EXPECT_NEAR(flattened(library, "top").passives, 3 * 10 + 4, 1e-9);

    auto mixed = read_subcircuits(".subckt m a\nxn a a 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15\n"
                                  "xr a 0 0 sky130_fd_pr__res_high_po w=0.6 l=6\n.ends\n", "test");
    EXPECT_NEAR(mixed.at("m").devices.transistors, 2.26 * 1.15, 1e-9);
    EXPECT_NEAR(mixed.at("m").devices.passives, 10, 1e-9);
    auto counts = occurrences(library, "top");
    EXPECT_EQ(counts.at("leaf"), 3);
    EXPECT_EQ(counts.at("pair"), 1);
}

TEST(Subcircuits, RefusesGarbledText) {
    EXPECT_THROW(read_subcircuits(".subckt a x\nxr x 0 0 sky130_fd_pr__res_high_po w=0.69 l=ten\n.ends\n", "test"), AreaError);
    EXPECT_THROW(read_subcircuits(".subckt a x\nxr x 0 0 sky130_fd_pr__res_high_po w=0.69 l=10\n", "test"), AreaError);
    EXPECT_THROW(read_subcircuits(".subckt a x\nxn x x 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2\n.ends\n", "test"),
                 AreaError);
    auto library = read_subcircuits(".subckt a x\nxb x missing\n.ends\n", "test");
    EXPECT_THROW(flattened(library, "a"), AreaError);
}

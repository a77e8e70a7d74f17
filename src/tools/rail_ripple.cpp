// Ripple of the ring's rail and of its frequency

#include "edges.hpp"
#include "tone.hpp"
#include "waveform.hpp"

#include <cmath>
#include <cstdio>
#include <string>
#include <vector>

using namespace weylock;

int main(int argc, char** argv) {
    if (argc < 5) {
        std::fprintf(stderr, "usage: rail-ripple FILE FROM TO HERTZ...\n"
                             "FILE is ngspice wrdata output holding v(vdd), v(vring) and v(out)\n");
        return 2;
    }
    try {
        std::string file = argv[1];
        double from = parse_number(argv[2], "the window's start");
        double to = parse_number(argv[3], "the window's end");
        std::vector<double> hertz;
        for (int i = 4; i < argc; ++i)
            hertz.push_back(parse_number(argv[i], "a tone frequency"));

        auto table = Waveforms::read(file);
        const auto& supply = table["v(vdd)"];
        const auto& rail = table["v(vring)"];
        const auto& out = table["v(out)"];

        // Fit the supply, the rail and the ring's frequency
        auto supply_tones = fit_tones(supply, hertz, from, to);
        auto rail_tones = fit_tones(rail, hertz, from, to);
        double level = 0.5 * average(supply, from, to);
        auto edges = crossings(out, level, Edge::rising);
        auto ring_tones = frequency_tones(edges, hertz, from, to);
        auto inside = window(edges, from, to);

        // Print one line for each tone
        std::printf("vring mean %.4f V, ring %.2f MHz over %zu periods\n", average(rail, from, to),
                    frequency(inside) / 1e6, inside.size() - 1);
        for (std::size_t k = 0; k < hertz.size(); ++k) {
            double vdd = supply_tones[k].amplitude;
            if (!(vdd > 0))
                throw MeasureError("the supply carries no tone at " + std::to_string(hertz[k]) + " Hz");
            std::printf("tone %.3g MHz: vdd %.2f mV, vring %.3f mV (%.1f dB), ring %.3f MHz, gain %.1f MHz/V\n",
                        hertz[k] / 1e6, vdd * 1e3, rail_tones[k].amplitude * 1e3,
                        20 * std::log10(rail_tones[k].amplitude / vdd), ring_tones[k].amplitude / 1e6,
                        ring_tones[k].amplitude / vdd / 1e6);
        }
    } catch (const std::exception& error) {
        std::fprintf(stderr, "rail-ripple: %s\n", error.what());
        return 1;
    }
    return 0;
}

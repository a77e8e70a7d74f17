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
    // Take the input whose tones drive the rail and the ring, vdd unless named
    std::string input = "v(vdd)";
    int first = 1;
    if (argc > 2 && std::string(argv[1]) == "--input") {
        input = argv[2];
        first = 3;
    }
    if (argc - first < 4) {
        std::fprintf(stderr, "usage: rail-ripple [--input VECTOR] FILE FROM TO HERTZ...\n"
                             "FILE is ngspice wrdata output holding v(vdd), v(vring), v(out) and the input\n");
        return 2;
    }
    try {
        std::string file = argv[first];
        double from = parse_number(argv[first + 1], "the window's start");
        double to = parse_number(argv[first + 2], "the window's end");
        std::vector<double> hertz;
        for (int i = first + 3; i < argc; ++i)
            hertz.push_back(parse_number(argv[i], "a tone frequency"));

        auto table = Waveforms::read(file);
        const auto& supply = table["v(vdd)"];
        const auto& drive = table[input];
        const auto& rail = table["v(vring)"];
        const auto& out = table["v(out)"];

        // Fit the input, the rail and the ring's frequency
        auto input_tones = fit_tones(drive, hertz, from, to);
        auto rail_tones = fit_tones(rail, hertz, from, to);
        double level = 0.5 * average(supply, from, to);
        auto edges = crossings(out, level, Edge::rising);
        auto ring_tones = frequency_tones(edges, hertz, from, to);
        auto inside = window(edges, from, to);

        // Print one line for each tone
        std::printf("vring mean %.4f V, ring %.2f MHz over %zu periods\n", average(rail, from, to),
                    frequency(inside) / 1e6, inside.size() - 1);
        for (std::size_t k = 0; k < hertz.size(); ++k) {
            double drive_amplitude = input_tones[k].amplitude;
            if (!(drive_amplitude > 0))
                throw MeasureError(input + " carries no tone at " + std::to_string(hertz[k]) + " Hz");
            // Give the rail's and the ring's phases against the input's, so two runs can be subtracted
            auto lag = [&](const Tone& tone) {
                double degrees = (tone.phase - input_tones[k].phase) * 180 / 3.14159265358979323846;
                return std::remainder(degrees, 360.0);
            };
            std::printf("tone %.3g MHz: %s %.2f mV, vring %.3f mV (%.1f dB) at %.0f deg, ring %.3f MHz at %.0f deg, "
                        "gain %.1f MHz/V\n",
                        hertz[k] / 1e6, input.c_str(), drive_amplitude * 1e3, rail_tones[k].amplitude * 1e3,
                        20 * std::log10(rail_tones[k].amplitude / drive_amplitude), lag(rail_tones[k]),
                        ring_tones[k].amplitude / 1e6, lag(ring_tones[k]), ring_tones[k].amplitude / drive_amplitude / 1e6);
        }
    } catch (const std::exception& error) {
        std::fprintf(stderr, "rail-ripple: %s\n", error.what());
        return 1;
    }
    return 0;
}

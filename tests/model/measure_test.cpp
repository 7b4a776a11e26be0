// ============================================================================
// measure_test.cpp   Known-answer tests of the model's measurements
// ============================================================================

#include "measure.h"
#include "noise.h"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <iostream>
#include <random>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

int failures = 0;

void check(const std::string& name, const std::function<bool()>& test)
{
    bool passed = false;
    try {
        passed = test();
    } catch (const std::exception& error) {
        std::cerr << name << ": " << error.what() << "\n";
    }
    std::cout << (passed ? "PASS " : "FAIL ") << name << "\n";
    if (!passed)
        ++failures;
}

bool near(double value, double expected, double tolerance, const char* what)
{
    bool good = std::fabs(value - expected) <= tolerance;
    if (!good)
        std::cerr << what << ": " << value << ", expected " << expected << " +- " << tolerance << "\n";
    return good;
}

template <class Function>
bool throws(Function function)
{
    try {
        function();
    } catch (const std::exception&) {
        return true;
    }
    return false;
}

// ----------------------------------------------------------------------------
// Signals with known answers
// ----------------------------------------------------------------------------

// Second-order loop, H = (2 z wn s + wn^2) / (s^2 + 2 z wn s + wn^2)
double second_order(double f, double fn, double zeta)
{
    std::complex<double> s(0.0, f / fn);
    return std::abs((2.0 * zeta * s + 1.0) / (s * s + 2.0 * zeta * s + 1.0));
}

struct Reference {
    double bandwidth;
    double peaking;
};

// Answer from the closed form, found by bisection and a fine sweep
Reference second_order_answer(double fn, double zeta)
{
    double low = fn * 0.1, high = fn * 100.0;
    for (int k = 0; k < 200; ++k) {
        double middle = std::sqrt(low * high);
        (20.0 * std::log10(second_order(middle, fn, zeta)) > -3.0 ? low : high) = middle;
    }
    double peak = 0.0;
    for (double f = fn * 0.01; f < fn * 10.0; f *= 1.0001)
        peak = std::max(peak, 20.0 * std::log10(second_order(f, fn, zeta)));
    return {low, peak};
}

std::vector<double> edges_with_tones(double carrier, double f_ref, int count, const std::vector<double>& amplitude,
                                     double jitter, unsigned seed)
{
    std::mt19937_64 random(seed);
    std::normal_distribution<double> gaussian(0.0, 1.0);
    std::vector<double> edges;
    for (int k = 0; k < count; ++k) {
        double t = 1.234e-9 + k / carrier;
        double x = 0.0;
        for (std::size_t h = 0; h < amplitude.size(); ++h)
            x += amplitude[h] * std::sin(2.0 * M_PI * (h + 1) * f_ref * t + 0.3 * h + 0.7);
        edges.push_back(t + x + jitter * gaussian(random));
    }
    return edges;
}

// Phase modulation index beta gives sidebands of 20 log10(beta / 2)
double dbc(double carrier, double amplitude_s)
{
    return 20.0 * std::log10(M_PI * carrier * amplitude_s);
}

std::string temporary(const std::string& name, const std::string& text)
{
    std::string path = std::string(std::getenv("TMPDIR") ? std::getenv("TMPDIR") : "/tmp") + "/" + name;
    std::ofstream(path) << text;
    return path;
}

}  // namespace

int main()
{
    // ------------------------------------------------------------------------
    // Counter-based K_DCO
    // ------------------------------------------------------------------------
    check("count_whole_cycles", [] {
        return near(counted_frequency(0.25e-9, 250e6, 128, 16, 0.0), 4.0e9, 1.0, "4 GHz counted");
    });
    check("count_resolution", [] {
        // 50 kHz is below one count step of 122 kHz, so it reads as 4 GHz
        return near(counted_frequency(1.0 / 4.00005e9, 250e6, 128, 16, 0.0), 4.0e9, 1.0, "step") &&
               near(counted_frequency(1.0 / 4.0002e9, 250e6, 128, 16, 0.0), 4.0e9 + 250e6 / 2048, 1.0, "one step");
    });
    check("kdco_known", [] {
        double f1 = 3.9e9, f2 = 3.9e9 + 64e6;
        return near(counted_kdco(1 / f1, 1 / f2, 16, 48, 250e6, 128, 16, 0.3), 2.0e6, 8e3, "K_DCO");
    });
    check("kdco_sign", [] {
        double f1 = 3.9e9, f2 = 3.9e9 + 64e6;
        return near(counted_kdco(1 / f2, 1 / f1, 16, 48, 250e6, 128, 16, 0.3), -2.0e6, 8e3, "swapped codes");
    });
    check("spread_both_orders", [] {
        return near(spread_pct({1.9e6, 2.1e6}), 10.0, 1e-9, "low first") &&
               near(spread_pct({2.1e6, 1.9e6}), 10.0, 1e-9, "high first") &&
               near(spread_pct({2.0e6, 1.8e6, 2.2e6}), 20.0, 1e-9, "three");
    });
    check("worst_both_orders", [] {
        return worst_index({3.0, 5.0}) == 1 && worst_index({5.0, 3.0}) == 0 && worst_index({1.0, 4.0, 2.0}) == 1;
    });
    check("lock_time_worst_both_orders", [] {
        // lock times of N = 12 to 16 with the worst first and last, and a loop that did not lock
        return worst_lock_time({9.91, 8.56, 9.02, 8.80, 9.10}) == 9.91 &&
               worst_lock_time({8.56, 9.02, 8.80, 9.10, 9.91}) == 9.91 &&
               std::isinf(worst_lock_time({8.56, INFINITY, 9.91, 8.80, 9.10}));
    });
    check("count_start_edge", [] {
        // The window starts at the first whole sixteenth after the start
        // phase, so at exactly 4 GHz every start phase counts 32768 steps.
        bool good = true;
        for (double start : {0.0, 0.3, 0.5, 0.95, 1.0 / 16.0})
            good = near(counted_frequency(0.25e-9, 250e6, 128, 16, start), 4.0e9, 1.0, "4 GHz from a start phase") &&
                   good;
        // a third of a step more over the window: one step more from a start
        // at 0.7 of a step, none from 0.3
        double period = 1.0 / (4.0e9 + 250e6 / 2048 / 3.0);
        return good && near(counted_frequency(period, 250e6, 128, 16, 0.7 / 16), 4.0e9 + 250e6 / 2048, 1.0, "0.7") &&
               near(counted_frequency(period, 250e6, 128, 16, 0.3 / 16), 4.0e9, 1.0, "0.3");
    });

    // ------------------------------------------------------------------------
    // Bandwidth fit
    // ------------------------------------------------------------------------
    check("bandwidth_second_order", [] {
        double fn = 4.0e6, zeta = 0.7;
        Reference answer = second_order_answer(fn, zeta);
        std::vector<double> f, h;
        for (int k = 0; k < 20; ++k) {
            f.push_back(0.5e6 * std::pow(80.0, k / 19.0));
            h.push_back(second_order(f.back(), fn, zeta));
        }
        Bandwidth fit = bandwidth_fit(f, h);
        return fit.valid && near(fit.bandwidth_hz, answer.bandwidth, 0.01 * answer.bandwidth, "bandwidth") &&
               near(fit.peaking_db, answer.peaking, 0.1, "peaking");
    });
    check("bandwidth_high_peaking", [] {
        double fn = 2.5e6, zeta = 0.35;
        Reference answer = second_order_answer(fn, zeta);
        std::vector<double> f, h;
        for (int k = 0; k < 20; ++k) {
            f.push_back(0.5e6 * std::pow(80.0, k / 19.0));
            h.push_back(second_order(f.back(), fn, zeta));
        }
        Bandwidth fit = bandwidth_fit(f, h);
        return fit.valid && answer.peaking > 2.0 &&
               near(fit.bandwidth_hz, answer.bandwidth, 0.015 * answer.bandwidth, "bandwidth") &&
               near(fit.peaking_db, answer.peaking, 0.25, "peaking");
    });
    check("bandwidth_last_crossing", [] {
        // A notch dips below -3 dB well before the loop's own fall, which
        // must be the crossing read.
        double fn = 4.0e6, zeta = 0.7;
        Reference answer = second_order_answer(fn, zeta);
        std::vector<double> f, h;
        for (int k = 0; k < 20; ++k) {
            f.push_back(0.5e6 * std::pow(80.0, k / 19.0));
            h.push_back(second_order(f.back(), fn, zeta) * (k == 3 ? 0.6 : 1.0));
        }
        Bandwidth fit = bandwidth_fit(f, h);
        return fit.valid && 20.0 * std::log10(h[3]) < -3.0 &&
               near(fit.bandwidth_hz, answer.bandwidth, 0.01 * answer.bandwidth, "bandwidth");
    });
    check("peaking_at_the_peak", [] {
        // A low peak, as the loop has, between two tones and nearer one
        double fn = 2.0e6, zeta = 1.2;
        Reference answer = second_order_answer(fn, zeta);
        double peak_hz = 0.0, top = 0.0;
        for (double x = fn * 0.01; x < fn * 10.0; x *= 1.0001)
            if (second_order(x, fn, zeta) > top) {
                top     = second_order(x, fn, zeta);
                peak_hz = x;
            }
        std::vector<double> f, h;
        for (int k = 0; k < 24; ++k) {
            f.push_back(0.2e6 * std::pow(200.0, (k + 0.3) / 23.0));
            h.push_back(second_order(f.back(), fn, zeta));
        }
        Bandwidth fit = bandwidth_fit(f, h);
        return fit.valid && answer.peaking > 0.5 && answer.peaking < 1.5 &&
               near(fit.peaking_db, answer.peaking, 0.03, "peaking") &&
               near(fit.peak_hz, peak_hz, 0.15 * peak_hz, "peak frequency");
    });
    check("bandwidth_peak_inside", [] {
        double fn = 2.0e6, zeta = 0.8;
        Reference answer = second_order_answer(fn, zeta);
        std::vector<double> f, h;
        for (int k = 0; k < 20; ++k) {
            f.push_back(0.2e6 * std::pow(200.0, k / 19.0));
            h.push_back(second_order(f.back(), fn, zeta));
        }
        Bandwidth fit = bandwidth_fit(f, h);
        return fit.valid && fit.peak_hz > f.front() && fit.peak_hz < f.back() &&
               near(fit.bandwidth_hz, answer.bandwidth, 0.01 * answer.bandwidth, "bandwidth") &&
               near(fit.peaking_db, answer.peaking, 0.1, "peaking");
    });
    check("bandwidth_peak_at_edge", [] {
        // tones from above the peak: the highest is the first, so the peak
        // may lie below them and the fit is invalid
        double fn = 2.0e6, zeta = 0.8;
        std::vector<double> f, h;
        for (int k = 0; k < 20; ++k) {
            f.push_back(2.5e6 * std::pow(16.0, k / 19.0));
            h.push_back(second_order(f.back(), fn, zeta));
        }
        bool first_highest = h[0] > h[1] && 20.0 * std::log10(h[0]) > 0.0;
        // and a peak on the last tone, with a crossing before it
        std::vector<double> g = {1.0, 0.9, 0.6, 0.5, 0.8, 1.1, 1.3};
        std::vector<double> x = {1e6, 2e6, 3e6, 4e6, 5e6, 6e6, 7e6};
        return first_highest && !bandwidth_fit(f, h).valid && !bandwidth_fit(x, g).valid;
    });
    check("bandwidth_no_crossing", [] {
        std::vector<double> f = {1e6, 2e6, 4e6, 8e6}, h = {1.0, 1.0, 0.9, 0.8};
        return !bandwidth_fit(f, h).valid;
    });
    check("bandwidth_garbled", [] {
        std::vector<double> h = {1.0, 1.0, 0.5, 0.1};
        return !bandwidth_fit({1e6, 4e6, 2e6, 8e6}, h).valid && !bandwidth_fit({1e6, 2e6, 4e6, 8e6}, {1, NAN, 0.5, 0.1}).valid &&
               !bandwidth_fit({1e6, 2e6}, {1.0, 0.1}).valid && !bandwidth_fit({1e6, 2e6, 4e6}, {1.0, 0.5}).valid;
    });
    check("tone_amplitude", [] {
        std::vector<double> x(2048);
        for (int k = 0; k < 2048; ++k)
            x[k] = 3.0 * std::cos(2.0 * M_PI * 10.0 * k / 2048 + 0.4) + 0.5;
        std::complex<double> a = tone_amplitude(x, 2048.0, 10.0);
        return near(std::abs(a), 3.0, 1e-6, "amplitude") && near(std::arg(a), 0.4, 1e-6, "phase");
    });

    // ------------------------------------------------------------------------
    // Spur read
    // ------------------------------------------------------------------------
    check("spur_known_tone", [] {
        Spur spur = spur_read(edges_with_tones(4e9, 250e6, 16 * 400, {0.1e-12}, 0.0, 1), 250e6);
        return near(spur.reference_spur_dbc, dbc(4e9, 0.1e-12), 0.05, "reference spur") &&
               spur.harmonic_dbc[1] < spur.reference_spur_dbc - 60.0 && near(spur.carrier_hz, 4e9, 1e3, "carrier");
    });
    check("spur_harmonic", [] {
        Spur spur = spur_read(edges_with_tones(3e9, 250e6, 12 * 400, {0.0, 0.2e-12}, 0.0, 1), 250e6);
        return near(spur.harmonic_dbc[1], dbc(3e9, 0.2e-12), 0.05, "second harmonic") &&
               spur.harmonic_dbc[0] < spur.harmonic_dbc[1] - 60.0;
    });
    check("spur_worst_both_orders", [] {
        Spur first  = spur_read(edges_with_tones(4e9, 250e6, 16 * 400, {0.3e-12, 0.0, 0.1e-12}, 0.0, 1), 250e6);
        Spur second = spur_read(edges_with_tones(4e9, 250e6, 16 * 400, {0.1e-12, 0.0, 0.3e-12}, 0.0, 1), 250e6);
        return near(first.reference_spur_dbc, dbc(4e9, 0.3e-12), 0.05, "h1 worst") &&
               near(second.reference_spur_dbc, dbc(4e9, 0.3e-12), 0.05, "h3 worst") &&
               near(second.harmonic_dbc[0], dbc(4e9, 0.1e-12), 0.05, "h1 smaller");
    });
    check("spur_with_jitter_and_offset", [] {
        // 200 fs of white edge jitter and a carrier that is not a multiple of f_ref
        Spur spur = spur_read(edges_with_tones(4.0013e9, 250e6, 16 * 2000, {0.03e-12}, 0.2e-12, 7), 250e6);
        return near(spur.reference_spur_dbc, dbc(4.0013e9, 0.03e-12), 1.0, "spur in jitter");
    });
    check("spur_missing_file", [] { return throws([] { read_edges("/nonexistent/edges.txt"); }); });
    check("spur_garbled", [] {
        return throws([] { read_edges(temporary("tumvane_edges_word.txt", "1e-9\nabc\n2e-9\n")); }) &&
               throws([] { read_edges(temporary("tumvane_edges_order.txt", "1e-9\n3e-9\n2e-9\n")); }) &&
               throws([] { read_edges(temporary("tumvane_edges_two.txt", "1e-9 2e-9\n")); }) &&
               throws([] { read_edges(temporary("tumvane_edges_tail.txt", "1e-9x\n")); });
    });
    check("spur_short_record", [] {
        std::vector<double> edges;
        for (int k = 0; k < 40; ++k)
            edges.push_back(k * 0.25e-9);
        return throws([&] { spur_read(edges, 250e6); }) && throws([] { spur_read({}, 250e6); });
    });

    // ------------------------------------------------------------------------
    // Jitter integration
    // ------------------------------------------------------------------------
    check("jitter_white", [] {
        std::mt19937_64 random(3);
        std::normal_distribution<double> gaussian(0.0, 1e-12);
        std::vector<double> x(1u << 19);
        for (double& value : x)
            value = gaussian(random);
        Spectrum spectrum = time_error_spectrum(x, 500e6, 1u << 17);
        double expected = 1e-12 * std::sqrt(2.0 * (1e8 - 1e4) / 500e6);
        return near(integrated_rms(spectrum, 1e4, 1e8), expected, 0.02 * expected, "white rms");
    });
    check("jitter_tones", [] {
        std::vector<double> in_band(1u << 19), out_of_band(1u << 19);
        for (std::size_t k = 0; k < in_band.size(); ++k) {
            in_band[k]     = 2e-12 * std::sin(2.0 * M_PI * 1.0e6 * k / 500e6);
            out_of_band[k] = 2e-12 * std::sin(2.0 * M_PI * 150e6 * k / 500e6);
        }
        double inside  = integrated_rms(time_error_spectrum(in_band, 500e6, 1u << 17), 1e4, 1e8);
        double outside = integrated_rms(time_error_spectrum(out_of_band, 500e6, 1u << 17), 1e4, 1e8);
        return near(inside, 2e-12 / std::sqrt(2.0), 0.02e-12, "tone in band") && outside < 0.02e-12;
    });
    check("jitter_short_record", [] {
        std::vector<double> x(1u << 12, 0.0);
        return throws([&] { time_error_spectrum(x, 500e6, 1u << 17); }) &&
               throws([&] { integrated_rms(time_error_spectrum(x, 500e6, 1u << 12), 1e4, 1e8); });
    });

    // ------------------------------------------------------------------------
    // Seeded noise sources
    // ------------------------------------------------------------------------
    check("noise_white_variance", [] {
        // 600 Hz^2/Hz averaged over 2 ns steps has a variance of 600 / 4e-9
        FrequencyNoise noise(600.0, 0.0, 2e-9, 5);
        double sum = 0.0;
        const int count = 400000;
        for (int k = 0; k < count; ++k) {
            double value = noise.next();
            sum += value * value;
        }
        return near(sum / count, 600.0 / 4e-9, 0.01 * 600.0 / 4e-9, "white variance");
    });
    check("noise_flicker_density", [] {
        FrequencyNoise noise(0.0, 6e8, 2e-9, 5);
        std::vector<double> x(1u << 20);
        for (double& value : x)
            value = noise.next();
        Spectrum spectrum = time_error_spectrum(x, 500e6, 1u << 16);
        bool good = true;
        for (double low = 3e4; low < 3e7; low *= 4.0) {
            double sum = 0.0, expected = 0.0;
            for (std::size_t k = 1; k < spectrum.density.size(); ++k) {
                double f = k * spectrum.resolution_hz;
                if (f >= low && f < 2.0 * low) {
                    sum += spectrum.density[k];
                    expected += 6e8 / f;
                }
            }
            good = near(10.0 * std::log10(sum / expected), 0.0, 1.0, "flicker density (dB from A/f)") && good;
        }
        return good;
    });
    check("noise_seeded", [] {
        FrequencyNoise first(600.0, 6e8, 2e-9, 11), second(600.0, 6e8, 2e-9, 11), other(600.0, 6e8, 2e-9, 12);
        bool same = true, different = false;
        for (int k = 0; k < 1000; ++k) {
            double a = first.next(), b = second.next(), c = other.next();
            same = same && a == b;
            different = different || a != c;
        }
        return same && different;
    });

    return failures == 0 ? 0 : 1;
}

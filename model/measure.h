// ============================================================================
// measure.h   Measurements of the loop model and the loop bench
// ============================================================================

#pragma once

#include <array>
#include <complex>
#include <string>
#include <vector>

// ----------------------------------------------------------------------------
// Counter-based K_DCO
// ----------------------------------------------------------------------------

// Frequency as the logic counts it: the phase word, in 1/steps_per_ui of a UI,
// advanced over window reference cycles from start_phase (UI).
double counted_frequency(double period_s, double f_ref_hz, int window, int steps_per_ui, double start_phase);

// (f2 - f1) / (dtw2 - dtw1) from two counted frequencies
double counted_kdco(double period1_s, double period2_s, int dtw1, int dtw2, double f_ref_hz, int window,
                    int steps_per_ui, double start_phase);

// (largest - smallest) / mean, in %
double spread_pct(const std::vector<double>& values);

// Index of the largest value, the first one on a tie
std::size_t worst_index(const std::vector<double>& values);

// Lock time row: the longest of the lock times at every N, infinite where a
// cold start did not lock
double worst_lock_time(const std::vector<double>& lock_times_us);

// ----------------------------------------------------------------------------
// Bandwidth fit
// ----------------------------------------------------------------------------

struct Bandwidth {
    bool   valid        = false;
    double bandwidth_hz = 0.0;
    double peaking_db   = 0.0;
    double peak_hz      = 0.0;
};

// -3 dB frequency and peaking of a closed-loop transfer sampled at rising
// tone frequencies. Both come from a quadratic in log f through the points
// that bracket them. The fit is invalid when the highest point is the first
// or the last tone, because the peak may then lie outside the tones.
Bandwidth bandwidth_fit(const std::vector<double>& frequency_hz, const std::vector<double>& magnitude);

// Complex amplitude of a tone at frequency_hz in x sampled at sample_hz,
// Hann-windowed, so a sine of amplitude A reads |A|
std::complex<double> tone_amplitude(const std::vector<double>& x, double sample_hz, double frequency_hz);

// ----------------------------------------------------------------------------
// Spur read from edge times
// ----------------------------------------------------------------------------

struct Spur {
    std::array<double, 4> harmonic_dbc {};
    double                reference_spur_dbc = 0.0;
    double                carrier_hz         = 0.0;
    int                   edges              = 0;
    int                   reference_cycles   = 0;
};

// Phase deviation at f_ref and its harmonics up to 4 f_ref, read from rising
// edge times. Throws std::runtime_error on a bad or short edge list.
Spur spur_read(const std::vector<double>& edges_s, double f_ref_hz);
std::vector<double> read_edges(const std::string& path);

// ----------------------------------------------------------------------------
// Jitter
// ----------------------------------------------------------------------------

struct Spectrum {
    double              resolution_hz = 0.0;
    int                 segments      = 0;
    std::vector<double> density;   // one-sided, s^2/Hz, bin k at k x resolution
};

// Welch estimate with Hann windows of segment samples, half overlapped
Spectrum time_error_spectrum(const std::vector<double>& x, double sample_hz, std::size_t segment);

// rms of the time error between two frequencies, from the spectrum
double integrated_rms(const Spectrum& spectrum, double low_hz, double high_hz);

// Largest line between two frequencies over the median of the bins within
// half_width of it, from a Welch spectrum of 16 segments or more
struct IdleTone {
    double level_db     = 0.0;
    double frequency_hz = 0.0;
};

constexpr int kIdleToneSegments = 16;

IdleTone idle_tone(const Spectrum& spectrum, double low_hz, double high_hz, std::size_t half_width);

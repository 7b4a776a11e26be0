// ============================================================================
// noise.h   Seeded noise sources of the loop model
// ============================================================================

#pragma once

#include <cstdint>
#include <vector>

// xoshiro256** with Box-Muller, so a seed gives the same run on any host
class Random {
public:
    explicit Random(uint64_t seed);
    double uniform();
    double gaussian();

private:
    uint64_t next();
    uint64_t state_[4];
    bool     spare_ready_ = false;
    double   spare_       = 0.0;
};

// Frequency noise averaged over steps of length step_s, one-sided densities:
// S(f) = white + flicker / f, in (unit)^2/Hz. Flicker is a bank of first-order
// processes, three a decade from 1 kHz up to the step's Nyquist frequency.
class FrequencyNoise {
public:
    FrequencyNoise(double white, double flicker, double step_s, uint64_t seed);
    double next();

private:
    Random              random_;
    double              white_sigma_ = 0.0;
    std::vector<double> pole_;
    std::vector<double> drive_;
    std::vector<double> state_;
};

// ============================================================================
// noise.cpp   Seeded noise sources of the loop model
// ============================================================================

#include "noise.h"

#include <cmath>

// ----------------------------------------------------------------------------
// Generator
// ----------------------------------------------------------------------------

namespace {

uint64_t rotate(uint64_t value, int shift)
{
    return (value << shift) | (value >> (64 - shift));
}

uint64_t split_mix(uint64_t& value)
{
    uint64_t z = (value += 0x9e3779b97f4a7c15ull);
    z = (z ^ (z >> 30)) * 0xbf58476d1ce4e5b9ull;
    z = (z ^ (z >> 27)) * 0x94d049bb133111ebull;
    return z ^ (z >> 31);
}

}  // namespace

Random::Random(uint64_t seed)
{
    for (uint64_t& word : state_)
        word = split_mix(seed);
}

uint64_t Random::next()
{
    uint64_t result = rotate(state_[1] * 5, 7) * 9;
    uint64_t shifted = state_[1] << 17;
    state_[2] ^= state_[0];
    state_[3] ^= state_[1];
    state_[1] ^= state_[2];
    state_[0] ^= state_[3];
    state_[2] ^= shifted;
    state_[3] = rotate(state_[3], 45);
    return result;
}

double Random::uniform()
{
    return (static_cast<double>(next() >> 11) + 0.5) * 0x1.0p-53;
}

double Random::gaussian()
{
    if (spare_ready_) {
        spare_ready_ = false;
        return spare_;
    }
    double radius = std::sqrt(-2.0 * std::log(uniform()));
    double angle  = 2.0 * M_PI * uniform();
    spare_        = radius * std::sin(angle);
    spare_ready_  = true;
    return radius * std::cos(angle);
}

// ----------------------------------------------------------------------------
// Frequency noise
// ----------------------------------------------------------------------------

FrequencyNoise::FrequencyNoise(double white, double flicker, double step_s, uint64_t seed)
    : random_(seed)
{
    // A white density S averaged over a step has variance S / (2 step).
    white_sigma_ = std::sqrt(white / (2.0 * step_s));

    // Poles spaced by the ratio r, each of variance A ln r, sum to A / f
    // between the lowest pole and the highest.
    if (flicker > 0.0) {
        const double ratio   = std::pow(10.0, 1.0 / 3.0);
        const double nyquist = 0.5 / step_s;
        for (double corner = 1e3; corner < nyquist; corner *= ratio) {
            double pole  = std::exp(-2.0 * M_PI * corner * step_s);
            double sigma = std::sqrt(flicker * std::log(ratio));
            pole_.push_back(pole);
            drive_.push_back(sigma * std::sqrt(1.0 - pole * pole));
            state_.push_back(sigma * random_.gaussian());
        }
    }
}

double FrequencyNoise::next()
{
    double value = white_sigma_ * random_.gaussian();
    for (std::size_t k = 0; k < pole_.size(); ++k) {
        state_[k] = pole_[k] * state_[k] + drive_[k] * random_.gaussian();
        value += state_[k];
    }
    return value;
}

// ============================================================================
// dco_law.h   Ring period law fitted to the DCO points
// ============================================================================

#pragma once

#include "fit_file.h"

#include <array>
#include <cstdint>
#include <iosfwd>
#include <vector>

// Cell drive as the logic sends it to the oscillator
struct CellDrive {
    uint32_t fctl = 0;
    uint16_t dctl = 0;
};

// Drive of the fine and dithered cells through the logic's own gain decode
CellDrive gain_decode(int fine, int dither_ones, int gain);

// Fine and dithered unit loads switched on by a drive
int unit_loads(const CellDrive& drive);

// Switched loads of one code set, each in its own bank's unit
struct Loads {
    double mid    = 0.0;
    double narrow = 0.0;
    double units  = 0.0;
};

// Period T = a - b_mid mid - b_narrow narrow - b_unit units for each wide code.
// A wide code with enough points gets its own four terms. The others share
// the load ratios of the whole fit, so T = tau (1 - r . x), and a wide code
// with no points takes tau from ln tau fitted linear in the wide code.
class DcoLaw {
public:
    void   fit(const FitFile& file);
    double period(int wide, const Loads& loads) const;
    double frequency(int wide, int mid, int narrow, const CellDrive& drive) const;
    double frequency(int wide, int mid, int narrow, int fine, int dither_ones, int gain) const;
    bool   covered(int wide) const { return covered_[wide]; }
    bool   inside(int wide, int mid, int narrow, int fine, int gain) const;   // within the points' spans
    void   report(std::ostream& out) const;

private:
    struct Terms {
        double a = 0.0;
        double b_mid = 0.0;
        double b_narrow = 0.0;
        double b_unit = 0.0;
    };
    std::array<Terms, 8>  terms_ {};
    std::array<bool, 8>   covered_ {};
    std::array<bool, 8>   own_ {};
    std::array<double, 3> ratio_ {};
    std::vector<DcoPoint> points_;
    std::array<int, 2>    mid_span_ {}, narrow_span_ {}, fine_span_ {}, gain_span_ {};
};

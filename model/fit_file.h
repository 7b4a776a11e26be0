// ============================================================================
// fit_file.h   Corner fit file of the loop model
// ============================================================================

#pragma once

#include <array>
#include <string>
#include <vector>

constexpr int kTdcPhases = 16;

struct DcoPoint {
    int    wide;
    int    mid;
    int    narrow;
    int    fine;
    int    gain;
    int    dither_ones;
    double f_hz;
    int    line;
};

struct FitFile {
    std::string                       path;
    std::string                       corner;
    double                            f_ref_hz         = 0.0;
    std::vector<DcoPoint>             dco;
    std::array<double, kTdcPhases>    tdc_phase_ui     {};
    double                            ref_jitter_s     = 0.0;
    double                            ring_fm_white    = 0.0;
    double                            ring_fm_flicker  = 0.0;
    double                            bias_rel_white   = 0.0;
    double                            bias_rel_flicker = 0.0;
    double                            bias_sensitivity = 0.0;
};

// Throws std::runtime_error naming the file and line on any fault.
FitFile read_fit_file(const std::string& path);

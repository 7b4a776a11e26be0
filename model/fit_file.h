// ============================================================================
// fit_file.h   Corner fit file of the loop model
// ============================================================================

#pragma once

#include <array>
#include <string>
#include <vector>

constexpr int kTdcPhases = 16;
constexpr int kDtcCodes  = 16;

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

// Delay from the ckref rise to the cks rise at each dither code, at one span code
struct DtcLine {
    int                              span;
    std::array<double, kDtcCodes>    delay_s;
    int                              line;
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
    std::vector<DtcLine>              dtc;                 // rising span codes
    double                            dtc_jitter_s     = -1.0;   // negative when not given

    bool   has_dtc() const { return dtc.size() >= 2 && dtc_jitter_s >= 0.0; }
    void   require_dtc() const;   // throws naming what is missing

    // Delay at a dither code, linear in span between the measured span codes
    // and extrapolated from the nearest two outside them.
    double dtc_delay(int code, double span) const;
    double dtc_span(double span) const;   // (delay(15) - delay(0)) x 16/15
    bool   dtc_measured(int span) const { return !dtc.empty() && span >= dtc.front().span && span <= dtc.back().span; }
};

// Throws std::runtime_error naming the file and line on any fault.
FitFile read_fit_file(const std::string& path);

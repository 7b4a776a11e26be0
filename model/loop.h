// ============================================================================
// loop.h   Event-driven loop around the Verilated controller
// ============================================================================

#pragma once

#include "dco_law.h"
#include "fit_file.h"
#include "noise.h"

#include <cstdint>
#include <functional>
#include <memory>
#include <vector>

class Vtumvane_ctrl;
class VerilatedContext;

// ----------------------------------------------------------------------------
// Registers of tumvane_ctrl
// ----------------------------------------------------------------------------

namespace reg {
constexpr int control     = 0x00;
constexpr int divide      = 0x01;
constexpr int band        = 0x02;
constexpr int fine        = 0x03;
constexpr int gain        = 0x04;
constexpr int alpha       = 0x05;
constexpr int rho         = 0x06;
constexpr int restart     = 0x07;
constexpr int kdco_target = 0x08;
constexpr int status      = 0x10;
constexpr int error       = 0x11;
constexpr int code        = 0x12;
constexpr int phase       = 0x13;
constexpr int codes       = 0x15;   // [2:0] wide, [6:3] mid, [10:7] narrow, [15:11] G in force
constexpr int window      = 0x09;   // [3:0] log2 of the count window
constexpr int dtc         = 0x0a;   // [0] dither_off, [1] span_hold, [7:4] span_preset

// DTC bits
constexpr int dither_off_bit    = 0;
constexpr int span_hold_bit     = 1;
constexpr int span_preset_shift = 4;

// status bits
constexpr int locked_bit  = 0;
constexpr int ring_dead_bit          = 1;
constexpr int out_of_range_bit       = 2;
constexpr int calibration_failed_bit = 3;
constexpr int closed_bit  = 5;
constexpr int state_shift = 8;
constexpr int calibrate_state = 7;
}  // namespace reg

// ----------------------------------------------------------------------------
// Settings
// ----------------------------------------------------------------------------

struct NoiseSwitches {
    bool ring      = false;
    bool bias      = false;
    bool reference = false;
    bool dtc       = false;   // white timing noise of the dtc
    bool dither    = true;    // dithered cells as sent, else their mean
};

struct LoopSettings {
    const FitFile* fit          = nullptr;
    const DcoLaw*  law          = nullptr;
    uint64_t       seed         = 1;
    NoiseSwitches  noise;
    int            n            = 16;      // sets the noise scale and the ideal reference
    double         driver_delay = 15e-12;  // ckref rise to the codes at the cells
    double         count_delay  = 20e-12;  // p0 rise to cnt, p4 rise to cnth
    double         sampler_noise_s = 0.0;  // white timing noise at the linear loop's sampler
};

// Codes in force at the oscillator
struct DriveCodes {
    int       wide   = 0;
    int       mid    = 0;
    int       narrow = 0;
    CellDrive cells;
    bool      enable = false;
    int       md     = 0;
    bool      div_rst = true;
    double    mean_units = -1.0;   // used instead of the cells when >= 0
};

// ----------------------------------------------------------------------------
// Ring, divider and TDC
// ----------------------------------------------------------------------------

class Ring {
public:
    explicit Ring(const LoopSettings& settings);

    void     advance(double time);
    void     apply(const DriveCodes& codes);
    void     set_noise(double delta_hz) { noise_hz_ = delta_hz; }
    void     shift_phase(double ui) { theta_ += ui; }
    void     scale_gain(double scale, double centre_units);   // K_DCO x scale about centre_units
    uint16_t thermometer() const;   // bit k high while phase k is high
    int      count() const;
    int      copy() const;
    double   phase() const { return theta_; }
    double   frequency() const { return f_codes_; }
    double   code_frequency(const DriveCodes& codes) const;

    std::vector<double>* edges = nullptr;

private:
    void step_divider();

    const LoopSettings& settings_;
    double   time_      = -1.0;     // before the first reference edge
    double   theta_     = 0.0;
    double   f_codes_   = 0.0;
    double   noise_hz_  = 0.0;
    double   gain_scale_   = 1.0;
    double   centre_units_ = 0.0;
    bool     running_   = false;
    int      md_        = 0;
    bool     div_rst_   = true;
    int      modulus_   = 32;
    int      counter_   = 0;
    long     edge_      = 0;       // index of the last p0 rise passed
    int      history_[64] {};      // counter after p0 rise k, k modulo 64
};

// ----------------------------------------------------------------------------
// Loop
// ----------------------------------------------------------------------------

// Reference edges, noise and sampling shared by the logic and by the linear
// reference loop. Time error samples are taken at every half reference cycle
// on the ideal grid, as the phase lead of the ring over N x f_ref in UI.
class Loop {
public:
    explicit Loop(const LoopSettings& settings);
    virtual ~Loop();

    void cycle();
    void skip(long cycles);   // draws the noise of cycles that are not simulated
    long cycles() const { return cycle_; }
    double time() const { return cycle_ * period_; }

    Ring ring;
    std::function<double(long)> reference_offset;   // seconds added to edge n
    std::vector<double>* record = nullptr;           // time error, UI
    std::vector<double>* rise_times = nullptr;
    std::vector<double>* rise_phases = nullptr;

protected:
    virtual DriveCodes rise() = 0;                  // returns the codes that the edge sets
    virtual double     sample_delay() { return -1.0; }   // ckref rise to the TDC's sample, none if negative
    virtual void       sample() {}
    virtual void       fall() = 0;

    const LoopSettings& settings_;
    double period_;
    long   cycle_ = 0;
    double sampler_draw_ = 0.0;   // unit gaussian of this cycle's sampler noise

private:
    void grid(double time);

    Random         reference_random_;
    Random         dtc_random_;
    FrequencyNoise ring_noise_;
    FrequencyNoise bias_noise_;
};

// The Verilated controller in the loop
class LogicLoop : public Loop {
public:
    explicit LogicLoop(const LoopSettings& settings);
    ~LogicLoop() override;

    void     hold_reset(int cycles);
    void     write(int address, int data);   // takes effect at the next rise
    uint16_t read(int address);
    bool     locked() const;
    bool     bias_bypass() const;
    const DriveCodes& codes() const { return codes_; }

    // dtc code and span trim in force at the next sample; -1 when the logic
    // has no such output
    int      dtc_code() const { return dtc_code_; }
    int      span_code() const { return span_code_; }
    bool     ideal_dtc() const { return ideal_dtc_; }
    std::vector<long>* dtc_counts = nullptr;   // samples taken at each dither code

private:
    DriveCodes rise() override;
    double     sample_delay() override;
    void       sample() override;
    void       fall() override;
    void       latch_dtc();

    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vtumvane_ctrl>    top_;
    std::vector<std::pair<int, int>>  writes_;
    DriveCodes                        codes_;
    int                               dtc_code_  = -1;
    int                               span_code_ = -1;
    bool                              ideal_dtc_ = false;
};

// The loop's equations with an unquantized TDC, for the noise lines
class LinearLoop : public Loop {
public:
    LinearLoop(const LoopSettings& settings, const DriveCodes& band, int gain, double fine_code, double alpha,
               double rho);

private:
    DriveCodes rise() override;
    void       fall() override {}

    DriveCodes band_;
    int        gain_;
    double     alpha_;
    double     rho_;
    double     integral_;
    double     reference_  = 0.0;
    double     error_      = 0.0;
    bool       started_    = false;
    int        first_q_    = 0;
    int        second_q_   = 0;
    int        carry_q_    = 0;
};

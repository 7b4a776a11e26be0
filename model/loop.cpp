// ============================================================================
// loop.cpp   Event-driven loop around the Verilated controller
// ============================================================================

#include "loop.h"

#include "Vtumvane_ctrl.h"
#include "verilated.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <utility>

// ----------------------------------------------------------------------------
// Ring, divider and TDC
// ----------------------------------------------------------------------------

namespace {

int decode_md(int md)
{
    return md == 0 ? 32 : md;
}

}  // namespace

Ring::Ring(const LoopSettings& settings)
    : settings_(settings)
{
}

double Ring::code_frequency(const DriveCodes& codes) const
{
    if (!codes.enable)
        return 0.0;
    double units = codes.mean_units >= 0.0 ? codes.mean_units : unit_loads(codes.cells);
    units = centre_units_ + gain_scale_ * (units - centre_units_);
    double period = settings_.law->period(codes.wide, {static_cast<double>(codes.mid),
                                                       static_cast<double>(codes.narrow), units});
    return 1.0 / period;
}

void Ring::scale_gain(double scale, double centre_units)
{
    gain_scale_   = scale;
    centre_units_ = centre_units;
}

void Ring::apply(const DriveCodes& codes)
{
    f_codes_ = code_frequency(codes);
    running_ = codes.enable;
    md_      = codes.md;
    div_rst_ = codes.div_rst;
}

void Ring::advance(double time)
{
    if (time < time_)
        throw std::logic_error("ring advanced backwards in time");
    if (!running_) {
        time_ = time;
        return;
    }
    double frequency = f_codes_ + noise_hz_;
    double next      = theta_ + frequency * (time - time_);
    for (double edge = std::floor(theta_) + 1.0; edge <= next; edge += 1.0) {
        if (edges)
            edges->push_back(time_ + (edge - theta_) / frequency);
        step_divider();
    }
    theta_ = next;
    time_  = time;
}

void Ring::step_divider()
{
    ++edge_;
    if (div_rst_) {
        counter_ = 0;
        modulus_ = decode_md(md_);
    } else if (counter_ + 1 >= modulus_) {
        counter_ = 0;
        modulus_ = decode_md(md_);
    } else {
        ++counter_;
    }
    history_[edge_ & 63] = counter_;
}

// A count changes count_delay after its own edge, so the sample reads the
// counter after the last p0 (or p4) rise that lies that far before it.
int Ring::count() const
{
    long index = static_cast<long>(std::floor(theta_ - settings_.count_delay * f_codes_));
    return index < 1 ? history_[0] : history_[index & 63];
}

int Ring::copy() const
{
    long index = static_cast<long>(std::floor(theta_ - 0.5 - settings_.count_delay * f_codes_));
    return index < 1 ? history_[0] : history_[index & 63];
}

uint16_t Ring::thermometer() const
{
    uint16_t bits = 0;
    for (int k = 0; k < kTdcPhases; ++k) {
        double position = theta_ - settings_.fit->tdc_phase_ui[k];
        if (position - std::floor(position) < 0.5)
            bits |= static_cast<uint16_t>(1u << k);
    }
    return bits;
}

// ----------------------------------------------------------------------------
// Loop
// ----------------------------------------------------------------------------

namespace {

double scale_squared(double value)
{
    return value * value;
}

}  // namespace

Loop::Loop(const LoopSettings& settings)
    : ring(settings),
      settings_(settings),
      period_(1.0 / settings.fit->f_ref_hz),
      reference_random_(settings.seed * 4 + 1),
      dtc_random_(settings.seed * 4 + 1 + (1ull << 40)),
      ring_noise_(settings.fit->ring_fm_white * scale_squared(settings.n * settings.fit->f_ref_hz / 4e9),
                  settings.fit->ring_fm_flicker * scale_squared(settings.n * settings.fit->f_ref_hz / 4e9),
                  0.5 / settings.fit->f_ref_hz, settings.seed * 4 + 2),
      bias_noise_(scale_squared(settings.fit->bias_sensitivity * settings.n * settings.fit->f_ref_hz *
                                settings.fit->bias_rel_white),
                  scale_squared(settings.fit->bias_sensitivity * settings.n * settings.fit->f_ref_hz *
                                settings.fit->bias_rel_flicker) * 1e6,
                  0.5 / settings.fit->f_ref_hz, settings.seed * 4 + 3)
{
}

Loop::~Loop() = default;

void Loop::grid(double time)
{
    ring.advance(time);
    if (record)
        record->push_back(ring.phase() - settings_.n * settings_.fit->f_ref_hz * time);
    double ring_hz = ring_noise_.next();
    double bias_hz = bias_noise_.next();
    ring.set_noise((settings_.noise.ring ? ring_hz : 0.0) + (settings_.noise.bias ? bias_hz : 0.0));
}

void Loop::cycle()
{
    enum Kind { GRID, RISE, APPLY, SAMPLE, FALL, NONE };
    double ideal  = cycle_ * period_;
    double jitter = reference_random_.gaussian() * settings_.fit->ref_jitter_s;
    double offset = (settings_.noise.reference ? jitter : 0.0) + (reference_offset ? reference_offset(cycle_) : 0.0);
    if (std::fabs(offset) > 0.25 * period_ - settings_.driver_delay)
        throw std::runtime_error("a reference edge moved by more than a quarter cycle");
    double rise_time = ideal + offset;

    // The TDC samples the ring at the dtc's delay after the reference edge,
    // and the logic retimes the sample on the falling edge.
    sampler_draw_ = dtc_random_.gaussian();
    double delay  = sample_delay();
    if (delay >= 0.45 * period_)
        throw std::runtime_error("the TDC's sample falls within 5 % of a period of the falling edge");

    std::pair<double, Kind> events[6] = {{ideal, GRID},
                                         {ideal + 0.5 * period_, GRID},
                                         {rise_time, RISE},
                                         {rise_time + settings_.driver_delay, APPLY},
                                         {delay >= 0.0 ? rise_time + delay : 0.0, delay >= 0.0 ? SAMPLE : NONE},
                                         {rise_time + 0.5 * period_, FALL}};
    std::stable_sort(std::begin(events), std::end(events),
                     [](const auto& a, const auto& b) { return a.first < b.first; });

    DriveCodes pending;
    for (auto& [time, kind] : events) {
        if (kind == NONE)
            continue;
        if (kind == GRID) {
            grid(time);
            continue;
        }
        ring.advance(time);
        if (kind == RISE) {
            if (rise_times)
                rise_times->push_back(time);
            if (rise_phases)
                rise_phases->push_back(ring.phase());
            pending = rise();
        } else if (kind == APPLY) {
            ring.apply(pending);
        } else if (kind == SAMPLE) {
            sample();
        } else {
            fall();
        }
    }
    ++cycle_;
}

void Loop::skip(long cycles)
{
    for (long k = 0; k < cycles; ++k) {
        reference_random_.gaussian();
        dtc_random_.gaussian();
        for (int half = 0; half < 2; ++half) {
            ring_noise_.next();
            bias_noise_.next();
        }
    }
    cycle_ += cycles;
}

// ----------------------------------------------------------------------------
// Verilated controller
// ----------------------------------------------------------------------------

LogicLoop::LogicLoop(const LoopSettings& settings)
    : Loop(settings),
      context_(std::make_unique<VerilatedContext>()),
      top_(std::make_unique<Vtumvane_ctrl>(context_.get(), "tumvane_ctrl"))
{
    top_->ckref          = 0;
    top_->reset_n        = 0;
    top_->th             = 0;
    top_->cs             = 0;
    top_->chs            = 0;
    top_->reg_write      = 0;
    top_->reg_address    = 0;
    top_->reg_write_data = 0;
    top_->eval();
    latch_dtc();
}

LogicLoop::~LogicLoop()
{
    top_->final();
}

bool LogicLoop::locked() const
{
    return top_->locked;
}

bool LogicLoop::bias_bypass() const
{
    return top_->bias_bypass;
}

void LogicLoop::hold_reset(int cycles)
{
    top_->reset_n = 0;
    top_->eval();
    for (int k = 0; k < cycles; ++k)
        cycle();
    top_->reset_n = 1;
    top_->eval();

    // Writes in the two cycles of the reset synchroniser would be lost.
    for (int k = 0; k < 2; ++k)
        cycle();
}

void LogicLoop::write(int address, int data)
{
    writes_.emplace_back(address, data);
}

uint16_t LogicLoop::read(int address)
{
    top_->reg_address = address;
    top_->eval();
    return top_->reg_read_data;
}

DriveCodes LogicLoop::rise()
{
    if (!writes_.empty()) {
        top_->reg_write      = 1;
        top_->reg_address    = writes_.front().first;
        top_->reg_write_data = writes_.front().second;
        writes_.erase(writes_.begin());
    }
    top_->ckref = 1;
    top_->eval();
    top_->reg_write = 0;
    top_->eval();

    codes_.wide    = top_->wide;
    codes_.mid     = top_->mid;
    codes_.narrow  = top_->narrow;
    codes_.cells   = {static_cast<uint32_t>(top_->fctl), static_cast<uint16_t>(top_->dctl)};
    codes_.enable  = top_->dco_en;
    codes_.md      = top_->md;
    codes_.div_rst = top_->div_rst;
    return codes_;
}

// Without measured dtc lines the dtc is taken as ideal: d sixteenths of the
// TDC step at N x f_ref, from the reference edge.
double LogicLoop::sample_delay()
{
    if (dtc_code_ < 0)
        return 0.0;
    const FitFile& fit = *settings_.fit;
    double jitter = settings_.noise.dtc && fit.dtc_jitter_s > 0.0 ? sampler_draw_ * fit.dtc_jitter_s : 0.0;
    if (!fit.has_dtc()) {
        ideal_dtc_ = true;
        return dtc_code_ / (kDtcCodes * kTdcPhases * settings_.n * fit.f_ref_hz);
    }
    if (span_code_ < 0)
        throw std::runtime_error("the logic gives a dtc code but no span trim");
    return std::max(0.0, fit.dtc_delay(dtc_code_, span_code_) + jitter);
}

void LogicLoop::sample()
{
    top_->th  = ring.thermometer();
    top_->cs  = ring.count();
    top_->chs = ring.copy();
    if (dtc_counts && dtc_code_ >= 0)
        ++(*dtc_counts)[dtc_code_];
}

void LogicLoop::fall()
{
    top_->ckref = 0;
    top_->eval();
    latch_dtc();
}

// ----------------------------------------------------------------------------
// dtc outputs of the logic
// ----------------------------------------------------------------------------

// The logic gains its dtc and span outputs in this round of work, so the
// model reads them only where the Verilated class has them.
namespace {

template <class Top>
auto dtc_output(const Top& top, int) -> decltype(static_cast<int>(top.dtc))
{
    return static_cast<int>(top.dtc);
}

template <class Top>
int dtc_output(const Top&, long)
{
    return -1;
}

template <class Top>
auto span_output(const Top& top, int) -> decltype(static_cast<int>(top.span))
{
    return static_cast<int>(top.span);
}

template <class Top>
int span_output(const Top&, long)
{
    return -1;
}

}  // namespace

void LogicLoop::latch_dtc()
{
    dtc_code_  = dtc_output(*top_, 0);
    span_code_ = span_output(*top_, 0);
}

// ----------------------------------------------------------------------------
// Linear reference loop
// ----------------------------------------------------------------------------

LinearLoop::LinearLoop(const LoopSettings& settings, const DriveCodes& band, int gain, double fine_code,
                       double alpha, double rho)
    : Loop(settings), band_(band), gain_(gain), alpha_(alpha), rho_(rho), integral_(fine_code)
{
    band_.enable  = true;
    band_.div_rst = false;
}

DriveCodes LinearLoop::rise()
{
    const double top_code = 64.0 - 1.0 / 32.0;
    double theta = ring.phase() + settings_.sampler_noise_s * sampler_draw_ * ring.frequency();
    double error = 0.0;
    if (!started_) {
        reference_ = theta;
        started_   = true;
    } else {
        reference_ += settings_.n;
        error = reference_ - theta;
    }

    // one cycle of latency: this edge acts on the previous sample
    integral_   = std::clamp(integral_ + rho_ * error_, 0.0, top_code);
    double code = std::clamp(integral_ + alpha_ * error_, 0.0, top_code);
    error_      = error;

    DriveCodes codes = band_;
    int fine = static_cast<int>(std::floor(code));
    if (settings_.noise.dither) {
        int fraction    = static_cast<int>(std::floor((code - fine) * 32.0));
        int first_sum   = first_q_ + fraction;
        int second_sum  = second_q_ + (first_sum & 31);
        int ones        = 1 + (first_sum >> 5) + (second_sum >> 5) - carry_q_;
        first_q_        = first_sum & 31;
        second_q_       = second_sum & 31;
        carry_q_        = second_sum >> 5;
        codes.cells      = gain_decode(fine, ones, gain_);
        codes.mean_units = -1.0;
    } else {
        double low  = unit_loads(gain_decode(fine, 1, gain_));
        double high = unit_loads(gain_decode(fine, 2, gain_));
        codes.mean_units = low + (code - fine) * (high - low);
    }
    return codes;
}

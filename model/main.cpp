// ============================================================================
// main.cpp   Tumvane loop model: calibrate, rows, tone, step and spur
// ============================================================================

#include "dco_law.h"
#include "fit_file.h"
#include "loop.h"
#include "measure.h"

#include <algorithm>
#include <cmath>
#include <complex>
#include <cstdio>
#include <cstdlib>
#include <ctime>
#include <fstream>
#include <iomanip>
#include <iostream>
#include <map>
#include <memory>
#include <optional>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

// ----------------------------------------------------------------------------
// Options
// ----------------------------------------------------------------------------

class Options {
public:
    Options(int argc, char** argv, int first, const std::vector<std::string>& known)
    {
        for (int k = first; k < argc; ++k) {
            std::string key = argv[k];
            if (key.rfind("--", 0) != 0 || std::find(known.begin(), known.end(), key.substr(2)) == known.end())
                throw std::runtime_error("unknown option '" + key + "'");
            if (k + 1 >= argc)
                throw std::runtime_error("option '" + key + "' needs a value");
            values_[key.substr(2)] = argv[++k];
        }
    }

    bool has(const std::string& key) const { return values_.count(key) != 0; }

    std::string text(const std::string& key) const
    {
        if (!has(key))
            throw std::runtime_error("missing option --" + key);
        return values_.at(key);
    }

    double number(const std::string& key, std::optional<double> fallback = std::nullopt) const
    {
        if (!has(key)) {
            if (fallback)
                return *fallback;
            throw std::runtime_error("missing option --" + key);
        }
        const std::string& word = values_.at(key);
        char* end = nullptr;
        double value = std::strtod(word.c_str(), &end);
        if (end == word.c_str() || *end != '\0' || !std::isfinite(value))
            throw std::runtime_error("option --" + key + " is not a number: '" + word + "'");
        return value;
    }

    long integer(const std::string& key, std::optional<long> fallback = std::nullopt) const
    {
        double value = number(key, fallback ? std::optional<double>(static_cast<double>(*fallback)) : std::nullopt);
        if (value != std::floor(value))
            throw std::runtime_error("option --" + key + " must be an integer");
        return static_cast<long>(value);
    }

private:
    std::map<std::string, std::string> values_;
};

void figure(const std::string& name, double value, int precision = 4)
{
    std::ostringstream text;
    if (std::isfinite(value))
        text << std::fixed << std::setprecision(precision) << value;
    else
        text << "nan";
    std::cout << name << " = " << text.str() << "\n";
}

double cpu_seconds()
{
    return static_cast<double>(std::clock()) / CLOCKS_PER_SEC;
}

// ----------------------------------------------------------------------------
// Corner model
// ----------------------------------------------------------------------------

struct Corner {
    FitFile fit;
    DcoLaw  law;
};

double tdc_step_s(int n, double f_ref)
{
    return 1.0 / (kTdcPhases * n * f_ref);
}

void report_dtc(const FitFile& fit)
{
    if (fit.dtc.empty()) {
        std::cout << "# no dtc lines: calibrate and step take the dtc as ideal, d/16 of the TDC step at N x f_ref\n";
        return;
    }
    std::cout << "# dtc, measured span codes (span = (delay(15) - delay(0)) x 16/15)\n";
    std::cout << "# line  span  delay(0) (ps)  span (ps)  worst step from span/16 (%)\n";
    for (const DtcLine& line : fit.dtc) {
        double span  = (line.delay_s[kDtcCodes - 1] - line.delay_s[0]) * kDtcCodes / (kDtcCodes - 1);
        double worst = 0.0;
        for (int d = 1; d < kDtcCodes; ++d)
            worst = std::max(worst, std::fabs((line.delay_s[d] - line.delay_s[d - 1]) / (span / kDtcCodes) - 1.0));
        std::cout << "# " << std::setw(4) << line.line << std::setw(6) << line.span << std::fixed << std::setprecision(3)
                  << std::setw(15) << line.delay_s[0] * 1e12 << std::setw(11) << span * 1e12 << std::setw(13)
                  << std::setprecision(1) << 100.0 * worst << "\n";
        std::cout.unsetf(std::ios::fixed);
    }
    if (fit.dtc_jitter_s >= 0.0)
        std::cout << "# dtc white timing noise " << fit.dtc_jitter_s * 1e15 << " fs rms a sample\n";
}

Corner load_corner(const Options& options)
{
    Corner corner;
    corner.fit = read_fit_file(options.text("fit"));
    corner.law.fit(corner.fit);
    std::cout << "# fit file " << corner.fit.path << ", corner " << corner.fit.corner << ", "
              << corner.fit.dco.size() << " dco points\n";
    corner.law.report(std::cout);
    report_dtc(corner.fit);
    return corner;
}

LoopSettings settings_for(const Corner& corner, int n, uint64_t seed, bool noise)
{
    LoopSettings settings;
    settings.fit             = &corner.fit;
    settings.law             = &corner.law;
    settings.seed            = seed;
    settings.n               = n;
    settings.noise.ring      = noise;
    settings.noise.bias      = noise;
    settings.noise.reference = noise;
    settings.noise.dtc       = noise;
    settings.noise.dither    = true;
    return settings;
}

// ----------------------------------------------------------------------------
// One loop with its settings
// ----------------------------------------------------------------------------

struct LogicRun {
    LoopSettings               settings;
    std::unique_ptr<LogicLoop> loop;

    LogicRun(const Corner& corner, int n, uint64_t seed, bool noise)
        : settings(settings_for(corner, n, seed, noise)), loop(std::make_unique<LogicLoop>(settings))
    {
    }
};

std::string codes_text(const DriveCodes& codes, int state, bool bypass)
{
    std::ostringstream text;
    text << "state " << std::setw(2) << state << "  en " << codes.enable << "  wide " << codes.wide << "  mid "
         << std::setw(2) << codes.mid << "  narrow " << std::setw(2) << codes.narrow << "  md " << std::setw(2)
         << codes.md << "  div_rst " << codes.div_rst << "  bypass " << bypass;
    return text.str();
}

// ----------------------------------------------------------------------------
// Cold start through the logic
// ----------------------------------------------------------------------------

struct ColdStart {
    int    n             = 0;
    bool   locked        = false;
    bool   right         = false;
    long   reset_cycle   = 0;
    long   lock_cycle    = -1;
    double lock_time_us  = NAN;
    double frequency_hz  = NAN;
    double error_ppm     = NAN;
    int    wide = 0, mid = 0, narrow = 0, fine = 0, fraction = 0, gain = 0;
    int    gain_reset    = 0;
    double kdco_target   = 0.0;
    double alpha         = 0.0;
    double rho           = 0.0;
    int    dtw1          = -1;      // lowest and highest fine code seen in calibration
    int    dtw2          = -1;
    int    window        = 0;
    int    log_fine      = -1;
    int    status        = 0;
    std::vector<std::string> log;
};

// Fine code in force, from the drive of a column that G enables
int fine_in_force(const CellDrive& cells, int gain)
{
    for (int column = 0; column < 5; ++column)
        if (gain >> column & 1) {
            int fine = 0;
            for (int bit = 0; bit < 6; ++bit)
                fine |= static_cast<int>(cells.fctl >> (5 * bit + column) & 1u) << bit;
            return fine;
        }
    return -1;
}

// Reset, then let the sequencer run from its reset state to lock, logging
// every change of the codes in force.
ColdStart cold_start(LogicLoop& loop, int n, double f_ref, long limit_cycles, int dtc_register = -1)
{
    ColdStart result;
    result.n = n;
    loop.hold_reset(4);
    result.reset_cycle = loop.cycles();
    loop.write(reg::divide, n);
    if (dtc_register >= 0)
        loop.write(reg::dtc, dtc_register);
    result.gain_reset  = loop.read(reg::gain) & 31;
    result.kdco_target = loop.read(reg::kdco_target) * 1e3;
    result.alpha       = loop.read(reg::alpha) / 256.0;
    result.rho         = loop.read(reg::rho) / 256.0;
    result.window      = 1 << (loop.read(reg::window) & 15);

    std::string last;
    while (loop.cycles() - result.reset_cycle < limit_cycles) {
        loop.cycle();
        int state = loop.read(reg::status) >> reg::state_shift & 15;
        int gain  = loop.read(reg::codes) >> 11 & 31;
        int fine  = fine_in_force(loop.codes().cells, gain);
        if (state == reg::calibrate_state && fine >= 0) {
            result.dtw1 = result.dtw1 < 0 ? fine : std::min(result.dtw1, fine);
            result.dtw2 = std::max(result.dtw2, fine);
        }
        std::string now = codes_text(loop.codes(), state, loop.bias_bypass());
        if (now != last || (state == reg::calibrate_state && fine != result.log_fine)) {
            std::ostringstream line;
            line << std::fixed << std::setprecision(3) << std::setw(7) << loop.time() * 1e6 << " us  " << now
                 << "  G " << std::setw(2) << gain << "  fine " << std::setw(2) << fine;
            result.log.push_back(line.str());
            result.log_fine = fine;
            last = now;
        }
        if (loop.locked()) {
            result.locked     = true;
            result.lock_cycle = loop.cycles();
            break;
        }
    }
    result.status = loop.read(reg::status);
    if (!result.locked)
        return result;
    result.lock_time_us = (result.lock_cycle - result.reset_cycle) / f_ref * 1e6;

    // locked frequency from the ring's own phase over 512 cycles
    double start_phase = loop.ring.phase();
    double start_time  = loop.time();
    for (int k = 0; k < 512; ++k)
        loop.cycle();
    result.frequency_hz = (loop.ring.phase() - start_phase) / (loop.time() - start_time);
    result.error_ppm    = (result.frequency_hz / (n * f_ref) - 1.0) * 1e6;
    result.right        = loop.locked() && std::fabs(result.error_ppm) < 100.0;

    const DriveCodes& codes = loop.codes();
    uint16_t code   = loop.read(reg::code);
    result.wide     = codes.wide;
    result.mid      = codes.mid;
    result.narrow   = codes.narrow;
    result.fine     = code >> 5 & 63;
    result.fraction = code & 31;
    result.gain     = loop.read(reg::codes) >> 11 & 31;
    return result;
}

void print_cold_start(const Corner& corner, const ColdStart& start, bool log)
{
    if (log) {
        std::cout << "# cold start at N = " << start.n << ", codes in force as they change\n";
        for (const std::string& line : start.log)
            std::cout << "#   " << line << "\n";
    }
    std::cout << "# N = " << start.n << ": " << (start.locked ? "locked" : "no lock") << ", wide " << start.wide
              << " mid " << start.mid << " narrow " << start.narrow << " fine " << start.fine << " fraction "
              << start.fraction << " G " << start.gain << ", " << std::setprecision(6) << start.frequency_hz * 1e-9
              << " GHz, " << (start.right ? "right frequency" : "wrong frequency or lock lost") << ", lock after "
              << std::setprecision(3) << start.lock_time_us << " us, codes "
              << (corner.law.inside(start.wide, start.mid, start.narrow, start.fine, start.gain)
                      ? "inside the dco points' spans" : "extrapolated through the law")
              << "\n";
}

// ----------------------------------------------------------------------------
// Counter-based K_DCO at the calibrated codes
// ----------------------------------------------------------------------------

// Fine codes and window of the gain calibration, as the logic used them
struct Calibration {
    int dtw1          = 0;
    int dtw2          = 0;
    int window        = 0;
    int steps_per_ui  = kTdcPhases;

    explicit Calibration(const ColdStart& start) : dtw1(start.dtw1), dtw2(start.dtw2), window(start.window) {}
    bool valid() const { return dtw1 >= 0 && dtw2 > dtw1 && window > 0; }
};

struct KdcoCount {
    double kdco_hz_per_lsb = NAN;
    bool   from_points     = false;
};

double dco_period(const Corner& corner, int wide, int mid, int narrow, int fine, int gain, bool& from_point)
{
    for (const DcoPoint& point : corner.fit.dco)
        if (point.wide == wide && point.mid == mid && point.narrow == narrow && point.fine == fine &&
            point.gain == gain && point.dither_ones == 1) {
            from_point = true;
            return 1.0 / point.f_hz;
        }
    from_point = false;
    return 1.0 / corner.law.frequency(wide, mid, narrow, fine, 1, gain);
}

KdcoCount count_kdco(const Corner& corner, const Calibration& calibration, int wide, int mid, int narrow, int gain)
{
    bool first = false, second = false;
    double period1 = dco_period(corner, wide, mid, narrow, calibration.dtw1, gain, first);
    double period2 = dco_period(corner, wide, mid, narrow, calibration.dtw2, gain, second);
    KdcoCount result;
    result.kdco_hz_per_lsb = counted_kdco(period1, period2, calibration.dtw1, calibration.dtw2, corner.fit.f_ref_hz,
                                          calibration.window, calibration.steps_per_ui, 0.0);
    result.from_points = first && second;
    return result;
}

// ----------------------------------------------------------------------------
// Closed-loop phase transfer
// ----------------------------------------------------------------------------

struct Transfer {
    std::vector<double> frequency_hz;
    std::vector<double> magnitude;
    std::vector<double> phase_deg;
    Bandwidth           fit;
};

// The reference edges carry a sine of a quarter TDC step, one tone at a time,
// and the ring's time error is read at each tone on whole tone periods. Larger
// tones would average the detector's gain over several steps and hide a dtc
// span that is not one step. The dithered quantization is about a third of a
// step at the sampler, so each tone is read over a long record.
constexpr int    kToneLength    = 32768;
constexpr int    kToneSettle    = 512;
constexpr double kToneSteps     = 0.25;     // amplitude in TDC steps
constexpr double kToneLowest    = 0.2e6;    // well below the peak near 1.5 MHz
constexpr double kToneHighest   = 40e6;
constexpr int    kTones         = 20;

Transfer phase_transfer(Loop& loop, int n, double f_ref)
{
    const int    length    = kToneLength;
    const int    settle    = kToneSettle;
    const double amplitude = kToneSteps * tdc_step_s(n, f_ref);
    std::vector<int> tones;
    double lowest  = kToneLowest * length / f_ref;
    double highest = kToneHighest * length / f_ref;
    for (int k = 0; k < kTones; ++k) {
        int tone = static_cast<int>(std::lround(lowest * std::pow(highest / lowest, k / (kTones - 1.0))));
        if (tones.empty() || tone > tones.back())
            tones.push_back(tone);
    }

    Transfer transfer;
    std::vector<double> record;
    for (int tone : tones) {
        double frequency = f_ref * tone / length;
        long   origin    = loop.cycles();
        loop.reference_offset = [=](long cycle) {
            return amplitude * std::sin(2.0 * M_PI * frequency * (cycle - origin) / f_ref);
        };
        for (int k = 0; k < settle; ++k)
            loop.cycle();
        record.clear();
        loop.record = &record;
        long first = loop.cycles();
        for (int k = 0; k < length; ++k)
            loop.cycle();
        loop.record = nullptr;

        std::vector<double> ring(length), reference(length);
        for (int k = 0; k < length; ++k) {
            ring[k]      = -record[2 * k] / (n * f_ref);
            reference[k] = amplitude * std::sin(2.0 * M_PI * frequency * (first + k - origin) / f_ref);
        }
        std::complex<double> ratio = tone_amplitude(ring, f_ref, frequency) /
                                     tone_amplitude(reference, f_ref, frequency);
        transfer.frequency_hz.push_back(frequency);
        transfer.magnitude.push_back(std::abs(ratio));
        transfer.phase_deg.push_back(std::arg(ratio) * 180.0 / M_PI);
    }
    loop.reference_offset = nullptr;
    transfer.fit = bandwidth_fit(transfer.frequency_hz, transfer.magnitude);
    return transfer;
}

void print_transfer(const std::string& label, const Transfer& transfer)
{
    std::cout << "# closed-loop phase transfer, " << label << "\n#   f (MHz)    |H| (dB)   phase (deg)\n";
    for (std::size_t k = 0; k < transfer.frequency_hz.size(); ++k)
        std::cout << "#" << std::fixed << std::setprecision(3) << std::setw(10) << transfer.frequency_hz[k] * 1e-6
                  << std::setw(12) << 20.0 * std::log10(transfer.magnitude[k]) << std::setw(12)
                  << std::setprecision(1) << transfer.phase_deg[k] << "\n";
}

// ----------------------------------------------------------------------------
// Jitter
// ----------------------------------------------------------------------------

constexpr std::size_t kSegment       = 1u << 17;   // samples at 2 f_ref, 3.8 kHz bins
constexpr long        kJitterCycles  = 4 * (kSegment / 2);
constexpr long        kJitterSettle  = 2048;

// Idle tone record: 16 half-overlapped segments of 3.8 kHz bins
constexpr std::size_t kIdleSegment   = 1u << 17;
constexpr long        kIdleCycles    = (kIdleToneSegments + 1) * (kIdleSegment / 4);
constexpr std::size_t kIdleHalfWidth = 32;
constexpr double      kSamplerNoise  = 1e-12;

std::vector<double> time_error(const std::vector<double>& record, int n, double f_ref)
{
    std::vector<double> x(record.size());
    for (std::size_t k = 0; k < record.size(); ++k)
        x[k] = -record[k] / (n * f_ref);
    return x;
}

NoiseSwitches quiet_noise()
{
    NoiseSwitches noise;
    noise.ring      = false;
    noise.bias      = false;
    noise.reference = false;
    noise.dtc       = false;
    noise.dither    = true;
    return noise;
}

// White quantization of the dithered TDC, seconds rms. A sample falls in a
// bin with the bin's width as its chance, so each bin weighs its width cubed.
double tdc_quantization_s(const FitFile& fit, int n, double f_ref)
{
    double sum = 0.0;
    for (int k = 0; k < kTdcPhases; ++k) {
        double width = (k + 1 < kTdcPhases ? fit.tdc_phase_ui[k + 1] : 1.0) - fit.tdc_phase_ui[k];
        sum += width * width * width;
    }
    return std::sqrt(sum / 12.0) / (n * f_ref);
}

// What the subtraction of d/16 of a step leaves of the dtc's delay, seconds
// rms over uniform codes
double dtc_residual_s(const FitFile& fit, int span_code, int n, double f_ref)
{
    double step = tdc_step_s(n, f_ref);
    double sum = 0.0, squares = 0.0;
    for (int d = 0; d < kDtcCodes; ++d) {
        double residual = fit.dtc_delay(d, span_code) - fit.dtc_delay(0, span_code) - d * step / kDtcCodes;
        sum     += residual;
        squares += residual * residual;
    }
    double mean = sum / kDtcCodes;
    return std::sqrt(std::max(0.0, squares / kDtcCodes - mean * mean));
}

// Mean density over [low, high), or the nearest bin when none lies inside
double band_density(const Spectrum& spectrum, double low, double high)
{
    std::size_t first = static_cast<std::size_t>(std::ceil(low / spectrum.resolution_hz));
    std::size_t last  = static_cast<std::size_t>(std::ceil(high / spectrum.resolution_hz)) - 1;
    std::size_t top   = spectrum.density.size() - 2;
    if (last < first || first > top) {
        std::size_t nearest = std::clamp<std::size_t>(
            static_cast<std::size_t>(std::lround(std::sqrt(low * high) / spectrum.resolution_hz)), 1, top);
        return spectrum.density[nearest];
    }
    last = std::min(last, top);
    double sum = 0.0;
    for (std::size_t k = first; k <= last; ++k)
        sum += spectrum.density[k];
    return sum / (last - first + 1);
}

struct IdleRun {
    Spectrum spectrum;
    IdleTone tone;
};

// The loop as it stands, run on with the noise switches it has
IdleRun idle_run(Loop& loop, int n, double f_ref)
{
    for (long k = 0; k < kJitterSettle; ++k)
        loop.cycle();
    std::vector<double> record;
    loop.record = &record;
    for (long k = 0; k < kIdleCycles; ++k)
        loop.cycle();
    loop.record = nullptr;
    IdleRun result;
    result.spectrum = time_error_spectrum(time_error(record, n, f_ref), 2 * f_ref, kIdleSegment);
    result.tone     = idle_tone(result.spectrum, 1e4, 1e8, kIdleHalfWidth);
    return result;
}

void print_dtc_counts(const std::vector<long>& counts)
{
    long total = 0, low = counts[0], high = counts[0];
    for (long count : counts) {
        total += count;
        low  = std::min(low, count);
        high = std::max(high, count);
    }
    std::cout << "# dtc codes over the idle run:";
    for (long count : counts)
        std::cout << " " << count;
    std::cout << " (each code " << std::setprecision(3) << 100.0 * low / total << " to " << 100.0 * high / total
              << " % of the samples)\n";
}

// ----------------------------------------------------------------------------
// calibrate
// ----------------------------------------------------------------------------

constexpr long kColdStartLimit = 20000;   // 80 us of reference cycles

int run_calibrate(const Options& options)
{
    Corner corner = load_corner(options);
    int n = static_cast<int>(options.integer("n"));
    if (n < 12 || n > 16)
        throw std::runtime_error("--n must be 12 to 16");
    uint64_t seed = static_cast<uint64_t>(options.integer("seed", 1));

    LogicRun run(corner, n, seed, true);
    ColdStart start = cold_start(*run.loop, n, corner.fit.f_ref_hz, kColdStartLimit);
    print_cold_start(corner, start, true);
    Calibration calibration(start);

    figure("wide", start.wide, 0);
    figure("mid", start.mid, 0);
    figure("narrow", start.narrow, 0);
    figure("fine", start.fine, 0);
    figure("fraction", start.fraction, 0);
    figure("gain", start.gain, 0);
    figure("dtw1", calibration.dtw1, 0);
    figure("dtw2", calibration.dtw2, 0);
    figure("window", calibration.window, 0);
    figure("ring_dead", start.status >> reg::ring_dead_bit & 1, 0);
    figure("out_of_range", start.status >> reg::out_of_range_bit & 1, 0);
    figure("calibration_failed", start.status >> reg::calibration_failed_bit & 1, 0);
    figure("lock_time_us", start.lock_time_us, 3);
    figure("locked_frequency_error_ppm", start.error_ppm, 3);
    if (start.right && calibration.valid()) {
        KdcoCount kdco = count_kdco(corner, calibration, start.wide, start.mid, start.narrow, start.gain);
        figure("kdco_mhz_per_lsb", kdco.kdco_hz_per_lsb * 1e-6, 4);
        std::cout << "# K_DCO counted as the logic counts it, from "
                  << (kdco.from_points ? "the dco points' periods" : "the fitted law") << "\n";
    }
    return start.right && calibration.valid() ? 0 : 1;
}

// ----------------------------------------------------------------------------
// Preset close
// ----------------------------------------------------------------------------

// Presets the registers, with the loop close last so that the ring runs at the
// preset codes through the restart wait.
void preset(LogicLoop& loop, int n, const std::vector<int>& codes, int step)
{
    loop.hold_reset(4);
    loop.write(reg::divide, n);
    loop.write(reg::band, codes[0] | codes[1] << 3 | codes[2] << 7);
    loop.write(reg::fine, codes[3] << 5 | codes[4]);
    loop.write(reg::gain, codes[5]);
    loop.write(reg::restart, step & 0xff);
    loop.write(reg::control, 0x01 | 0x04 | 0x08 | 0x20);
}

// Codes nearest N x f_ref on the law at the reset G, with the fine code
// taking the remainder
std::vector<int> codes_from_law(const Corner& corner, int n, int gain)
{
    double target = n * corner.fit.f_ref_hz;
    std::vector<int> best = {0, 0, 0, 32, 0, gain};
    double best_error = INFINITY;
    for (int wide = 0; wide < 8; ++wide)
        for (int mid = 0; mid < 16; ++mid)
            for (int narrow = 0; narrow < 16; ++narrow) {
                double error = std::fabs(corner.law.frequency(wide, mid, narrow, 32, 1, gain) - target);
                if (error < best_error) {
                    best_error = error;
                    best = {wide, mid, narrow, 32, 0, gain};
                }
            }
    double f32 = corner.law.frequency(best[0], best[1], best[2], 32, 1, gain);
    double f33 = corner.law.frequency(best[0], best[1], best[2], 33, 1, gain);
    double code = std::clamp(32.0 + (target - f32) / (f33 - f32), 1.0, 62.0);
    best[3] = static_cast<int>(std::floor(code));
    best[4] = static_cast<int>(std::floor((code - best[3]) * 32.0));
    return best;
}

// Stand-in for a cold start that did not lock, so that the loop figures can
// still be read: the logic is preset at codes from the law and closed.
ColdStart lock_from_law(LogicLoop& loop, const Corner& corner, int n)
{
    ColdStart result;
    result.n = n;
    std::vector<int> codes = codes_from_law(corner, n, 16);
    preset(loop, n, codes, 0);
    for (int k = 0; k < 2048; ++k)
        loop.cycle();
    double start_phase = loop.ring.phase();
    double start_time  = loop.time();
    for (int k = 0; k < 512; ++k)
        loop.cycle();
    result.frequency_hz = (loop.ring.phase() - start_phase) / (loop.time() - start_time);
    result.error_ppm    = (result.frequency_hz / (n * corner.fit.f_ref_hz) - 1.0) * 1e6;
    result.locked       = loop.locked();
    result.right        = std::fabs(result.error_ppm) < 100.0;
    uint16_t code   = loop.read(reg::code);
    result.wide     = loop.codes().wide;
    result.mid      = loop.codes().mid;
    result.narrow   = loop.codes().narrow;
    result.fine     = code >> 5 & 63;
    result.fraction = code & 31;
    result.gain     = loop.read(reg::gain) & 31;
    result.alpha    = loop.read(reg::alpha) / 256.0;
    result.rho      = loop.read(reg::rho) / 256.0;
    return result;
}

// ----------------------------------------------------------------------------
// rows
// ----------------------------------------------------------------------------

int run_rows(const Options& options)
{
    double cpu_start = cpu_seconds();
    Corner corner = load_corner(options);
    corner.fit.require_dtc();
    uint64_t seed = static_cast<uint64_t>(options.integer("seed", 1));
    // phase noise table beside the fit file unless named
    std::string csv_path = options.has("csv") ? options.text("csv") : "";
    if (csv_path.empty()) {
        std::size_t slash = corner.fit.path.rfind('/');
        csv_path = (slash == std::string::npos ? std::string() : corner.fit.path.substr(0, slash + 1)) +
                   "phase_noise.csv";
    }
    double f_ref = corner.fit.f_ref_hz;
    bool complete = true;

    // cold start at every N
    std::vector<double> lock_times;
    std::map<int, ColdStart> starts;
    std::map<int, std::unique_ptr<LogicRun>> runs;
    for (int n = 12; n <= 16; ++n) {
        runs[n] = std::make_unique<LogicRun>(corner, n, seed, true);
        starts[n] = cold_start(*runs[n]->loop, n, f_ref, kColdStartLimit);
        print_cold_start(corner, starts[n], false);
        lock_times.push_back(starts[n].right ? starts[n].lock_time_us : INFINITY);
        if (n != 12 && n != 16)
            runs[n].reset();
    }

    // K_DCO as the logic counts it
    std::vector<double> untrimmed;
    std::map<int, double> kdco_error;
    for (int n : {12, 16}) {
        const ColdStart& start = starts[n];
        Calibration calibration(start);
        if (!start.right || !calibration.valid()) {
            kdco_error[n] = NAN;
            complete = false;
            continue;
        }
        KdcoCount calibrated = count_kdco(corner, calibration, start.wide, start.mid, start.narrow, start.gain);
        KdcoCount reset      = count_kdco(corner, calibration, start.wide, start.mid, start.narrow, start.gain_reset);
        kdco_error[n] = 100.0 * std::fabs(calibrated.kdco_hz_per_lsb / start.kdco_target - 1.0);
        untrimmed.push_back(reset.kdco_hz_per_lsb);
        std::cout << "# K_DCO at N = " << n << ": " << std::setprecision(4) << calibrated.kdco_hz_per_lsb * 1e-6
                  << " MHz/LSB at G " << start.gain << ", " << reset.kdco_hz_per_lsb * 1e-6 << " MHz/LSB at G "
                  << start.gain_reset << " (reset), fine " << calibration.dtw1 << " and " << calibration.dtw2
                  << " counted over " << calibration.window << " cycles from "
                  << (calibrated.from_points ? "the dco points' periods" : "the fitted law") << "\n";
    }

    // A cold start that failed leaves no locked loop, so the loop figures are
    // then read from a preset close at codes chosen on the law.
    std::map<int, ColdStart> loops = starts;
    for (int n : {12, 16}) {
        if (starts[n].right)
            continue;
        complete = false;
        runs[n] = std::make_unique<LogicRun>(corner, n, seed, true);
        loops[n] = lock_from_law(*runs[n]->loop, corner, n);
        std::cout << "# N = " << n << ": no cold start lock, the loop figures below come from a preset close at "
                  << "wide " << loops[n].wide << " mid " << loops[n].mid << " narrow " << loops[n].narrow
                  << " (codes from the law, lock flag " << loops[n].locked << ")\n";
    }

    // dtc span after the logic's trim, against the TDC step at each end
    std::map<int, double> span_error;
    for (int n : {12, 16}) {
        span_error[n] = NAN;
        const LogicLoop& loop = *runs[n]->loop;
        if (!loops[n].right)
            continue;
        if (loop.span_code() < 0) {
            std::cout << "# N = " << n << ": the logic has no span output, so the dtc span is not known\n";
            continue;
        }
        double span = corner.fit.dtc_span(loop.span_code());
        double step = tdc_step_s(n, f_ref);
        span_error[n] = 100.0 * std::fabs(span / step - 1.0);
        std::cout << "# N = " << n << ": span code " << loop.span_code() << " in force, span " << std::setprecision(4)
                  << span * 1e12 << " ps against a TDC step of " << step * 1e12 << " ps"
                  << (corner.fit.dtc_measured(loop.span_code()) ? "" : ", extrapolated beyond the measured span codes")
                  << "\n";
    }

    // closed-loop transfer at both ends, every device noise off and the dither on
    std::map<int, Transfer> transfers;
    for (int n : {12, 16}) {
        if (!loops[n].right) {
            complete = false;
            continue;
        }
        runs[n]->settings.noise = quiet_noise();
        transfers[n] = phase_transfer(*runs[n]->loop, n, f_ref);
        print_transfer("N = " + std::to_string(n), transfers[n]);
        if (!transfers[n].fit.valid)
            complete = false;
    }

    // K_DCO at 0.85 and 1.15 of its calibrated value at N = 16
    std::map<int, Transfer> scaled;
    if (transfers.count(16)) {
        LogicLoop& loop = *runs[16]->loop;
        double centre = unit_loads(gain_decode(32, 1, loops[16].gain));
        for (int percent : {85, 115}) {
            loop.ring.scale_gain(percent / 100.0, centre);
            scaled[percent] = phase_transfer(loop, 16, f_ref);
            print_transfer("N = 16, K_DCO x " + std::to_string(percent / 100.0).substr(0, 4), scaled[percent]);
        }
        loop.ring.scale_gain(1.0, centre);
    }

    // jitter at 4 GHz
    // The quantized loop with every source gives jitter_total_ps, its
    // deterministic part included. jitter_ps is the root sum of the lines by
    // source. The oscillator, MASH and reference lines come from the loop
    // without quantization and with that source alone. The lines that are
    // white at the sampler (TDC quantization, dtc devices, dtc residual) come
    // from one such run with white sampler noise, scaled.
    std::map<std::string, double> jitter;
    std::map<std::string, Spectrum> spectra;
    std::map<std::string, double> sampler_s;
    IdleTone idle;
    bool idle_valid = false;
    std::vector<long> dtc_counts(kDtcCodes, 0);
    const double low = 1e4, high = 1e8;
    bool random = corner.fit.ref_jitter_s > 0 || corner.fit.ring_fm_white > 0 || corner.fit.ring_fm_flicker > 0 ||
                  corner.fit.bias_rel_white > 0 || corner.fit.bias_rel_flicker > 0;
    if (loops[16].right) {
        LogicRun& run   = *runs[16];
        LogicLoop& loop = *run.loop;
        run.settings.noise = settings_for(corner, 16, seed, true).noise;
        for (long k = 0; k < kJitterSettle; ++k)
            loop.cycle();
        long first = loop.cycles();
        std::vector<double> record;
        loop.record = &record;
        for (long k = 0; k < kJitterCycles; ++k)
            loop.cycle();
        loop.record = nullptr;
        spectra["total"] = time_error_spectrum(time_error(record, 16, f_ref), 2 * f_ref, kSegment);
        jitter["total"]  = integrated_rms(spectra["total"], low, high);

        DriveCodes band = loop.codes();
        double fine_code = loops[16].fine + loops[16].fraction / 32.0;
        struct Line { std::string name; NoiseSwitches noise; double sampler_s; };
        std::vector<Line> lines = {{"ring", {true, false, false, false, false}, 0.0},
                                   {"bias", {false, true, false, false, false}, 0.0},
                                   {"dither", {false, false, false, false, true}, 0.0},
                                   {"ref", {false, false, true, false, false}, 0.0},
                                   {"sampler", {false, false, false, false, false}, kSamplerNoise}};
        for (const Line& line : lines) {
            LoopSettings settings = settings_for(corner, 16, seed, false);
            settings.noise = line.noise;
            settings.sampler_noise_s = line.sampler_s;
            LinearLoop linear(settings, band, loops[16].gain, fine_code, loops[16].alpha, loops[16].rho);
            linear.skip(first - kJitterSettle);
            for (long k = 0; k < kJitterSettle; ++k)
                linear.cycle();
            std::vector<double> linear_record;
            linear.record = &linear_record;
            for (long k = 0; k < kJitterCycles; ++k)
                linear.cycle();
            spectra[line.name] = time_error_spectrum(time_error(linear_record, 16, f_ref), 2 * f_ref, kSegment);
            jitter[line.name]  = integrated_rms(spectra[line.name], low, high);
        }

        // white timing noise at the sampler, seconds rms
        sampler_s["tdc"] = tdc_quantization_s(corner.fit, 16, f_ref);
        sampler_s["dtc"] = corner.fit.dtc_jitter_s;
        sampler_s["span"] = loop.span_code() >= 0 ? dtc_residual_s(corner.fit, loop.span_code(), 16, f_ref) : NAN;
        for (const auto& [name, sigma] : sampler_s) {
            double scale = sigma / kSamplerNoise;
            jitter[name] = jitter["sampler"] * scale;
            spectra[name] = spectra["sampler"];
            for (double& value : spectra[name].density)
                value *= scale * scale;
        }
        std::cout << "# white at the sampler: TDC quantization " << std::setprecision(4) << sampler_s["tdc"] * 1e12
                  << " ps, dtc devices " << sampler_s["dtc"] * 1e12 << " ps, dtc residual " << sampler_s["span"] * 1e12
                  << " ps rms; the loop passes " << jitter["sampler"] / kSamplerNoise << " of it\n";

        // idle tone: the quantized loop with every device noise off
        if (loop.dtc_code() < 0) {
            std::cout << "# the logic has no dtc output, so the TDC's sampling instant is not dithered\n";
        } else {
            run.settings.noise = quiet_noise();
            loop.dtc_counts = &dtc_counts;
            IdleRun result = idle_run(loop, 16, f_ref);
            loop.dtc_counts = nullptr;
            spectra["idle"] = result.spectrum;
            idle       = result.tone;
            idle_valid = true;
            print_dtc_counts(dtc_counts);
        }
    } else {
        complete = false;
    }

    // phase noise by source
    const std::vector<std::string> columns = {"total", "tdc", "dtc", "span", "ring", "bias", "dither", "ref", "idle"};
    if (spectra.count("total")) {
        std::ofstream csv(csv_path);
        if (!csv)
            throw std::runtime_error("cannot write " + csv_path);
        std::cout << "# phase noise by source in " << csv_path << "\n";
        const double carrier = 16 * f_ref;
        csv << "# phase noise L(f) in dBc/Hz at " << carrier * 1e-9 << " GHz, model, seed " << seed
            << "; idle is the quantized loop with every device noise off and the dither on\n";
        csv << "f_hz";
        for (const std::string& name : columns)
            if (spectra.count(name))
                csv << "," << name;
        csv << "\n";
        const Spectrum& total = spectra["total"];
        for (double edge = low; edge < 2.0 * high; edge *= std::pow(10.0, 0.05)) {
            double next = edge * std::pow(10.0, 0.05);
            std::size_t first = static_cast<std::size_t>(std::ceil(edge / total.resolution_hz));
            std::size_t last  = static_cast<std::size_t>(std::floor(next / total.resolution_hz));
            if (last < first || last >= total.density.size())
                continue;
            csv << std::scientific << std::setprecision(4) << std::sqrt(edge * next);
            for (const std::string& name : columns) {
                if (!spectra.count(name))
                    continue;
                double density = band_density(spectra[name], edge, next);
                double phase   = density * std::pow(2.0 * M_PI * carrier, 2);
                csv << "," << std::fixed << std::setprecision(2) << 10.0 * std::log10(std::max(phase / 2.0, 1e-30));
            }
            csv << "\n";
        }
    }

    // figures
    std::cout << "# model figures at corner " << corner.fit.corner << ", seed " << seed << "\n";
    figure("kdco_error_low_pct", kdco_error[12], 3);
    figure("kdco_error_high_pct", kdco_error[16], 3);
    figure("kdco_spread_untrimmed_pct", untrimmed.size() == 2 ? spread_pct(untrimmed) : NAN, 3);
    for (int n : {12, 16}) {
        std::string end = n == 12 ? "low" : "high";
        bool valid = transfers.count(n) && transfers[n].fit.valid;
        if (transfers.count(n) && !valid)
            std::cout << "# N = " << n << ": no bandwidth fit, no -3 dB crossing or the peak at the edge of the tones\n";
        figure("bandwidth_" + end + "_mhz", valid ? transfers[n].fit.bandwidth_hz * 1e-6 : NAN, 3);
        figure("peaking_" + end + "_db", valid ? transfers[n].fit.peaking_db : NAN, 3);
        if (valid)
            std::cout << "# N = " << n << ": peak at " << std::setprecision(4) << transfers[n].fit.peak_hz * 1e-6
                      << " MHz, tones " << transfers[n].frequency_hz.front() * 1e-6 << " to "
                      << transfers[n].frequency_hz.back() * 1e-6 << " MHz of " << kToneSteps << " TDC step\n";
    }
    for (int percent : {85, 115}) {
        bool valid = scaled.count(percent) && scaled[percent].fit.valid;
        std::string name = "k" + std::to_string(percent);
        figure("bandwidth_high_" + name + "_mhz", valid ? scaled[percent].fit.bandwidth_hz * 1e-6 : NAN, 3);
        figure("peaking_high_" + name + "_db", valid ? scaled[percent].fit.peaking_db : NAN, 3);
    }
    double worst_lock = worst_lock_time(lock_times);
    figure("lock_time_us", std::isfinite(worst_lock) ? worst_lock : NAN, 3);
    std::cout << "# worst lock time at N = " << 12 + worst_index(lock_times) << "\n";
    figure("dtc_span_error_pct", std::max(span_error[12], span_error[16]), 3);
    figure("idle_tone_db", idle_valid ? idle.level_db : NAN, 2);
    if (idle_valid)
        std::cout << "# idle tone at " << std::setprecision(4) << idle.frequency_hz * 1e-6 << " MHz\n";
    figure("jitter_total_ps", jitter.count("total") ? jitter["total"] * 1e12 : NAN, 3);
    bool jitter_valid = random && jitter.count("total");
    if (!random)
        std::cout << "# the fit file has no random source, so no random jitter is given\n";
    double sum = 0.0;
    for (const char* name : {"tdc", "dtc", "span", "ring", "bias", "dither", "ref"})
        sum += jitter_valid ? jitter[name] * jitter[name] : NAN;
    figure("jitter_ps", std::sqrt(sum) * 1e12, 3);
    for (const char* name : {"tdc", "dtc", "span", "ring", "bias", "dither", "ref"})
        figure(std::string("jitter_") + name + "_ps", jitter_valid ? jitter[name] * 1e12 : NAN, 3);
    figure("model_cpu_s", cpu_seconds() - cpu_start, 1);
    for (double value : lock_times)
        if (!std::isfinite(value))
            complete = false;
    complete = complete && idle_valid && std::isfinite(span_error[12]) && std::isfinite(span_error[16]);
    return complete && jitter_valid && std::isfinite(sum) ? 0 : 1;
}

// ----------------------------------------------------------------------------
// tone
// ----------------------------------------------------------------------------

// Idle tone of the loop after a cold start, every device noise off, with the
// dither as asked through the register DTC
int run_tone(const Options& options)
{
    Corner corner = load_corner(options);
    int n = static_cast<int>(options.integer("n", 16));
    if (n < 12 || n > 16)
        throw std::runtime_error("--n must be 12 to 16");
    std::string dither = options.text("dither");
    if (dither != "on" && dither != "off")
        throw std::runtime_error("--dither takes on or off");
    bool dither_off = dither == "off";
    uint64_t seed = static_cast<uint64_t>(options.integer("seed", 1));

    LogicRun run(corner, n, seed, false);
    LogicLoop& loop = *run.loop;
    ColdStart start = cold_start(loop, n, corner.fit.f_ref_hz, kColdStartLimit, dither_off << reg::dither_off_bit |
                                 8 << reg::span_preset_shift);
    print_cold_start(corner, start, false);
    if (!start.right)
        throw std::runtime_error("the loop did not lock, so no idle tone is read");
    if (loop.dtc_code() < 0)
        throw std::runtime_error("the logic has no dtc output");
    if (loop.ideal_dtc())
        std::cout << "# the dtc is taken as ideal\n";
    uint16_t dtc = loop.read(reg::dtc);
    std::cout << "# register DTC reads 0x" << std::hex << dtc << std::dec << ", span code " << loop.span_code() << "\n";
    if ((dtc >> reg::dither_off_bit & 1) != dither_off)
        throw std::runtime_error("the register DTC did not take dither_off");

    std::vector<long> counts(kDtcCodes, 0);
    loop.dtc_counts = &counts;
    IdleRun idle = idle_run(loop, n, corner.fit.f_ref_hz);
    print_dtc_counts(counts);
    if (options.has("spectrum")) {
        std::ofstream out(options.text("spectrum"));
        if (!out)
            throw std::runtime_error("cannot write " + options.text("spectrum"));
        const double carrier = n * corner.fit.f_ref_hz;
        out << "# idle phase noise L(f) in dBc/Hz at " << carrier * 1e-9 << " GHz, model, dither " << dither
            << ", every device noise off\nf_hz,idle\n";
        for (std::size_t k = 1; k + 1 < idle.spectrum.density.size(); ++k) {
            double phase = idle.spectrum.density[k] * std::pow(2.0 * M_PI * carrier, 2) / 2.0;
            out << std::scientific << std::setprecision(6) << k * idle.spectrum.resolution_hz << "," << std::fixed
                << std::setprecision(2) << 10.0 * std::log10(std::max(phase, 1e-30)) << "\n";
        }
    }
    figure("idle_tone_db", idle.tone.level_db, 2);
    figure("idle_tone_mhz", idle.tone.frequency_hz * 1e-6, 4);
    figure("idle_jitter_ps", integrated_rms(idle.spectrum, 1e4, 1e8) * 1e12, 3);
    return 0;
}

// ----------------------------------------------------------------------------
// step
// ----------------------------------------------------------------------------

std::vector<int> parse_codes(const std::string& text)
{
    std::vector<int> codes;
    std::istringstream fields(text);
    for (std::string word; std::getline(fields, word, ',');) {
        char* end = nullptr;
        long value = std::strtol(word.c_str(), &end, 10);
        if (end == word.c_str() || *end != '\0')
            throw std::runtime_error("--codes takes wide,mid,narrow,fine,fraction,gain as integers");
        codes.push_back(static_cast<int>(value));
    }
    if (codes.size() != 6)
        throw std::runtime_error("--codes takes six values: wide,mid,narrow,fine,fraction,gain");
    const int highest[6] = {7, 15, 15, 63, 31, 31};
    for (int k = 0; k < 6; ++k)
        if (codes[k] < 0 || codes[k] > highest[k])
            throw std::runtime_error("--codes value out of range");
    return codes;
}

int run_step(const Options& options)
{
    Corner corner = load_corner(options);
    std::vector<int> codes = parse_codes(options.text("codes"));
    int    step   = static_cast<int>(options.integer("step"));
    double start  = options.number("start-phase");
    long   cycles = options.integer("cycles");
    double f_ref  = corner.fit.f_ref_hz;
    if (step < -128 || step > 127)
        throw std::runtime_error("--step must fit the signed 8-bit restart offset");
    if (!(start >= 0.0 && start < 1.0))
        throw std::runtime_error("--start-phase must lie in [0, 1) UI");
    if (cycles < 1 || cycles > 100000)
        throw std::runtime_error("--cycles must be 1 to 100000");

    double f_preset = corner.law.frequency(codes[0], codes[1], codes[2], codes[3], 1, codes[5]);
    int n = static_cast<int>(std::lround(f_preset / f_ref));
    if (n < 12 || n > 16)
        throw std::runtime_error("the preset codes give " + std::to_string(f_preset * 1e-9) +
                                 " GHz, outside N = 12 to 16");

    // A first run finds the reference edge whose sample the restart takes, and
    // the second starts the ring so that its phase there is start-phase.
    long   restart_cycle = -1;
    double restart_phase = 0.0;
    {
        LogicRun dry(corner, n, 1, false);
        std::vector<double> phases;
        dry.loop->rise_phases = &phases;
        preset(*dry.loop, n, codes, step);
        for (int k = 0; k < 64 && restart_cycle < 0; ++k) {
            dry.loop->cycle();
            if (dry.loop->read(reg::status) >> reg::closed_bit & 1)
                restart_cycle = dry.loop->cycles() - 1;
        }
        if (restart_cycle < 0)
            throw std::runtime_error("the logic did not close the loop within 64 cycles of the preset");
        restart_phase = phases[restart_cycle];
    }

    LogicRun run(corner, n, 1, false);
    double shift = start - (restart_phase - std::floor(restart_phase));
    run.loop->ring.shift_phase(shift - std::floor(shift));
    std::vector<double> rise_times, edges;
    run.loop->rise_times = &rise_times;
    run.loop->ring.edges = &edges;
    preset(*run.loop, n, codes, step);
    std::vector<int> words;
    while (run.loop->cycles() < restart_cycle + cycles + 2) {
        run.loop->cycle();
        words.resize(run.loop->cycles());
        words.back() = static_cast<int16_t>(run.loop->read(reg::error));
    }

    // continuous phase from the edge times, at each reference edge
    auto phase_at = [&](double time) {
        auto after = std::upper_bound(edges.begin(), edges.end(), time);
        if (after == edges.begin() || after == edges.end())
            throw std::runtime_error("no ring edge around a reference edge");
        double previous = *(after - 1);
        return static_cast<double>(after - edges.begin()) - 1.0 + (time - previous) / (*after - previous);
    };
    double theta_restart = phase_at(rise_times[restart_cycle]);
    std::cout << "# step run: N = " << n << ", preset " << std::setprecision(6) << f_preset * 1e-9
              << " GHz, restart on the sample of edge " << restart_cycle << " at phase "
              << theta_restart - std::floor(theta_restart) << " UI, offset " << step << " sixteenths\n";
    std::cout << "# cycle  time (ns)   error (UI)   logic error (sixteenths)\n";
    std::vector<double> errors;
    for (long k = 0; k < cycles; ++k) {
        long index = restart_cycle + k;
        double error = theta_restart + step / 16.0 + n * k - phase_at(rise_times[index]);
        errors.push_back(error);
        std::cout << std::setw(7) << k << std::fixed << std::setprecision(3) << std::setw(11)
                  << rise_times[index] * 1e9 << std::setprecision(5) << std::setw(13) << error << std::setw(10)
                  << words[index] << "\n";
    }
    if (options.has("edges-out")) {
        std::ofstream out(options.text("edges-out"));
        out << std::scientific << std::setprecision(15);
        for (double edge : edges)
            out << edge << "\n";
    }
    figure("step_start_error_ui", errors.front(), 5);
    figure("step_end_error_ui", errors.back(), 5);
    figure("step_n", n, 0);
    return 0;
}

// ----------------------------------------------------------------------------
// fit
// ----------------------------------------------------------------------------

int run_fit(const Options& options)
{
    load_corner(options);
    return 0;
}

// ----------------------------------------------------------------------------
// spur
// ----------------------------------------------------------------------------

int run_spur(const Options& options)
{
    std::vector<double> edges = read_edges(options.text("edges"));
    Spur spur = spur_read(edges, options.number("f-ref"));
    std::cout << "# " << spur.edges << " edges over " << spur.reference_cycles << " reference cycles, carrier "
              << std::setprecision(7) << spur.carrier_hz * 1e-9 << " GHz\n";
    for (int h = 0; h < 4; ++h)
        figure("spur_h" + std::to_string(h + 1) + "_dbc", spur.harmonic_dbc[h], 2);
    figure("reference_spur_dbc", spur.reference_spur_dbc, 2);
    return 0;
}

}  // namespace

// ----------------------------------------------------------------------------
// Entry
// ----------------------------------------------------------------------------

int main(int argc, char** argv)
{
    if (argc < 2) {
        std::cerr << "usage: tumvane_model calibrate|rows|tone|step|fit|spur [--option value ...]\n";
        return 2;
    }
    std::string command = argv[1];
    try {
        if (command == "calibrate")
            return run_calibrate(Options(argc, argv, 2, {"fit", "n", "seed"}));
        if (command == "rows")
            return run_rows(Options(argc, argv, 2, {"fit", "seed", "csv"}));
        if (command == "tone")
            return run_tone(Options(argc, argv, 2, {"fit", "n", "dither", "seed", "spectrum"}));
        if (command == "step")
            return run_step(Options(argc, argv, 2, {"fit", "codes", "step", "start-phase", "cycles", "edges-out"}));
        if (command == "fit")
            return run_fit(Options(argc, argv, 2, {"fit"}));
        if (command == "spur")
            return run_spur(Options(argc, argv, 2, {"edges", "f-ref"}));
        std::cerr << "tumvane_model: unknown command '" << command << "'\n";
        return 2;
    } catch (const std::exception& error) {
        std::cerr << "tumvane_model " << command << ": " << error.what() << "\n";
        return 2;
    }
}

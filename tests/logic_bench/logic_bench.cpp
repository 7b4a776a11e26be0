// ============================================================================
// logic_bench.cpp   Verilated logic closed around the loop model
// ============================================================================

#include "loop.h"
#include "tables.h"

#include <algorithm>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <ctime>
#include <functional>
#include <iomanip>
#include <iostream>
#include <memory>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

// ----------------------------------------------------------------------------
// Limits
// ----------------------------------------------------------------------------

constexpr double kLockTimeUs     = 20.0;     // cold start to lock
constexpr long   kRunLimit       = 20000;    // 80 us of reference cycles
constexpr long   kCountWindow    = 1024;
constexpr int    kAliasCount     = 32;       // search modulus

// A loop in lock may sit anywhere inside the +-1 UI loss limit at either end
// of the window, so the count may differ from N x W by two ring cycles.
constexpr long   kCountTolerance = 2;

// The write, the restart of the sequence and the opening of the loop take
// one reference edge each before the lock detector clears.
constexpr long   kFlagGrace      = 3;

// A wrong count is seen at the end of a 64-cycle window, and a fault can
// arrive just after one has begun.
constexpr long   kLossLimit      = 2 * 64 + 4;

// temperature ramp
constexpr long   kRampCycles     = 32768;    // each way
constexpr double kDriftQuantum   = 2e-4;
constexpr long   kStepWatch      = 256;

// calibration that cannot succeed: K_DCO at the end G against its target
constexpr double kWeakGain       = 0.7;
constexpr double kStrongGain     = 1.4;

// sequencer states in the status register
enum State {
    kBias        = 1,
    kAlive       = 2,
    kWide        = 3,
    kMid         = 4,
    kNarrow      = 5,
    kCalibrate   = 7,
    kNarrowAgain = 8,
    kCheckAgain  = 9,
    kAcquire     = 11,
    kRelock      = 13,
    kLocked      = 12,
};

constexpr int kRefusedBit        = 4;      // status bit of a refused N
constexpr int kAcquireFailedBit  = 12;     // status bit after repeated acquire time-outs
constexpr int kDtcRegister       = 0x0a;   // [15:12] code, [11:8] span in force
constexpr int kOpenLoopOneDither = 0x31;   // ring on, divider running, one dithered cell on

double cpu_seconds()
{
    return static_cast<double>(std::clock()) / CLOCKS_PER_SEC;
}

std::string fixed(double value, int precision)
{
    std::ostringstream text;
    text << std::fixed << std::setprecision(precision) << value;
    return text.str();
}

std::string ghz(double hz)
{
    return fixed(hz * 1e-9, 4) + " GHz";
}

// ----------------------------------------------------------------------------
// Verdict of one case
// ----------------------------------------------------------------------------

struct Verdict {
    int                      failed = 0;
    std::vector<std::string> reasons;

    void check(bool good, const std::string& reason)
    {
        if (good)
            return;
        ++failed;
        reasons.push_back(reason);
    }
};

// ----------------------------------------------------------------------------
// Logic in the loop
// ----------------------------------------------------------------------------

class Harness {
public:
    struct Count {
        long counted  = 0;
        long expected = 0;
        bool held     = true;

        bool   right() const { return std::labs(counted - expected) <= kCountTolerance; }
        double hz(double f_ref) const { return counted * f_ref / kCountWindow; }
    };

    Harness(const Table& table, int n, bool noise)
        : dtc_(table.dtc)
    {
        settings_.fit             = &table.fit;
        settings_.law             = &table.law;
        settings_.seed            = 1;
        settings_.n               = n;
        settings_.noise.ring      = noise;
        settings_.noise.bias      = noise;
        settings_.noise.reference = noise;
        loop_  = std::make_unique<LogicLoop>(settings_);
        f_ref_ = table.fit.f_ref_hz;
        n_     = n;
    }

    Harness(const Harness&) = delete;
    Harness& operator=(const Harness&) = delete;

    LogicLoop& loop() { return *loop_; }
    double     f_ref() const { return f_ref_; }
    int        n() const { return n_; }
    long       release() const { return release_; }
    double     probe_peak_hz() const { return probe_peak_hz_; }
    void       forget_probes() { probe_peak_hz_ = 0.0; }

    // The ring reads the law through the settings at every code change.
    void use_law(const DcoLaw& law) { settings_.law = &law; }

    // reset for four cycles, then N
    void start(int n)
    {
        loop_->hold_reset(4);
        release_ = loop_->cycles() - 2;
        status_  = loop_->read(reg::status);
        write_n(n);
    }

    void write_n(int n)
    {
        loop_->write(reg::divide, n);
        n_ = n;
    }

    void cycle()
    {
        loop_->cycle();
        status_ = loop_->read(reg::status);
        int now = state();
        if (now >= kAlive && now <= kCheckAgain && loop_->codes().enable)
            probe_peak_hz_ = std::max(probe_peak_hz_, loop_->ring.frequency());
    }

    bool run_until(const std::function<bool()>& done, long limit)
    {
        for (long k = 0; k < limit; ++k) {
            cycle();
            if (done())
                return true;
        }
        return false;
    }

    Count count(long cycles)
    {
        Count  result;
        double first = loop_->ring.phase();
        for (long k = 0; k < cycles; ++k) {
            cycle();
            result.held = result.held && locked();
        }
        result.counted  = static_cast<long>(std::floor(loop_->ring.phase()) - std::floor(first));
        result.expected = n_ * cycles;
        return result;
    }

    uint16_t status() const { return status_; }
    bool     locked() const { return status_ >> reg::locked_bit & 1; }
    bool     ring_dead() const { return status_ >> reg::ring_dead_bit & 1; }
    bool     out_of_range() const { return status_ >> reg::out_of_range_bit & 1; }
    bool     calibration_failed() const { return status_ >> reg::calibration_failed_bit & 1; }
    int      state() const { return status_ >> reg::state_shift & 15; }
    int      gain() { return loop_->read(reg::codes) >> 11 & 31; }
    int      span() { return loop_->read(kDtcRegister) >> 8 & 15; }
    bool     acquire_failed() const { return status_ >> kAcquireFailedBit & 1; }
    const Dtc& dtc() const { return dtc_; }
    double   us_since(long cycle) const { return (loop_->cycles() - cycle) / f_ref_ * 1e6; }

private:
    Dtc                        dtc_;
    LoopSettings               settings_;
    std::unique_ptr<LogicLoop> loop_;
    double                     f_ref_         = 0.0;
    int                        n_             = 0;
    long                       release_       = 0;
    uint16_t                   status_        = 0;
    double                     probe_peak_hz_ = 0.0;
};

// ----------------------------------------------------------------------------
// Lock from reset
// ----------------------------------------------------------------------------

struct Lock {
    bool            locked     = false;
    double          time_us    = NAN;
    uint16_t        status     = 0;
    int             span       = -1;
    double          span_steps = NAN;
    Harness::Count  window;
};

// lock flag, then a count window
Lock wait_lock(Harness& harness, long from, long limit)
{
    Lock lock;
    if (!harness.run_until([&] { return harness.locked(); }, limit))
        return lock;
    lock.locked     = true;
    lock.time_us    = harness.us_since(from);
    lock.status     = harness.status();
    lock.span       = harness.span();
    lock.span_steps = harness.dtc().span_steps(lock.span, harness.n() * harness.f_ref());
    lock.window  = harness.count(kCountWindow);
    return lock;
}

Lock cold_start(Harness& harness, int n)
{
    harness.start(n);
    return wait_lock(harness, harness.release(), kRunLimit);
}

// A time limit of zero is not checked.
void check_lock(Verdict& verdict, const Lock& lock, const Harness& harness, double limit_us,
                const std::string& label)
{
    verdict.check(lock.locked, label + "no lock in " + fixed(kRunLimit / harness.f_ref() * 1e6, 0) + " us");
    if (!lock.locked)
        return;
    if (limit_us > 0.0)
        verdict.check(lock.time_us < limit_us, label + "lock after " + fixed(lock.time_us, 2) + " us");
    verdict.check(lock.window.right(), label + "counted " + std::to_string(lock.window.counted) + " ring cycles in " +
                                           std::to_string(kCountWindow) + " against " +
                                           std::to_string(lock.window.expected));
    verdict.check(lock.window.held, label + "lock flag dropped in the count window");
    verdict.check(std::fabs(lock.span_steps - 1.0) <= 0.05,
                  label + "dtc span " + fixed(lock.span_steps, 3) + " steps at span code " + std::to_string(lock.span));
}

std::string lock_text(const Lock& lock, double f_ref)
{
    if (!lock.locked)
        return "no lock";
    return "locked after " + fixed(lock.time_us, 2) + " us, " + ghz(lock.window.hz(f_ref)) + " counted (" +
           std::to_string(lock.window.counted) + " ring cycles in " + std::to_string(kCountWindow) + "), span " +
           std::to_string(lock.span) + " (" + fixed(lock.span_steps, 3) + " steps)";
}

// ----------------------------------------------------------------------------
// Tables of one fit file
// ----------------------------------------------------------------------------

struct Tables {
    std::unique_ptr<Table> base;
    std::unique_ptr<Table> fast;          // highest codes past 8 GHz
    std::unique_ptr<Table> below12;       // every code under 3.0 GHz
    std::unique_ptr<Table> below16;       // every code under 4.0 GHz
    std::unique_ptr<Table> above12;       // every code over 3.0 GHz
    std::unique_ptr<Table> stopped;
    std::unique_ptr<Table> doubled;
    std::unique_ptr<DriftLaws> drift;

    const Table& fast_table() const { return fast ? *fast : *base; }
};

Tables derive(std::unique_ptr<Table> base)
{
    Tables tables;
    tables.base = std::move(base);
    const Table& read = *tables.base;
    double   f_ref = read.fit.f_ref_hz;
    CodeSpan span  = code_span(read.law);

    // The highest codes reach 8.29 to 8.67 GHz at fast and hot (schematic, the
    // design review's runs at FF, 0.665 V, 125 C and x0.8 passives).
    if (span.highest_hz < kAliasCount * f_ref)
        tables.fast = scaled_table(read, 8.6e9 / span.highest_hz, read.name + "_fast");

    tables.below12 = scaled_table(read, 0.9 * 12 * f_ref / span.highest_hz, read.name + "_below_3g0");
    tables.below16 = scaled_table(read, 0.9 * 16 * f_ref / span.highest_hz, read.name + "_below_4g0");
    tables.above12 = scaled_table(read, 1.1 * 12 * f_ref / span.lowest_hz, read.name + "_above_3g0");
    tables.stopped = scaled_table(read, 1e-9, read.name + "_stopped");
    tables.doubled = scaled_table(read, 2.0, read.name + "_doubled");
    tables.drift   = std::make_unique<DriftLaws>(read, kDriftQuantum);
    return tables;
}

// ----------------------------------------------------------------------------
// Cases
// ----------------------------------------------------------------------------

using Notes = std::vector<std::string>;

// The ring runs open loop at preset codes, and the bench's count must give
// the law's frequency at those codes, and must tell it from the next mid code.
Verdict count_case(const Tables& tables, Notes& notes)
{
    Verdict      verdict;
    const Table& table = *tables.base;
    double       f_ref = table.fit.f_ref_hz;
    Band         band  = nearest_band(table.law, 14 * f_ref);
    Band         next  = {band.wide, band.mid == 15 ? 14 : band.mid + 1, band.narrow};

    Harness harness(table, 14, false);
    harness.start(14);
    harness.loop().write(reg::band, band.wide | band.mid << 3 | band.narrow << 7);
    harness.loop().write(reg::fine, 32 << 5);
    harness.loop().write(reg::gain, 16);
    harness.loop().write(reg::control, kOpenLoopOneDither);
    for (int k = 0; k < 16; ++k)
        harness.cycle();

    double expected = table.law.frequency(band.wide, band.mid, band.narrow, 32, 1, 16) * kCountWindow / f_ref;
    double other    = table.law.frequency(next.wide, next.mid, next.narrow, 32, 1, 16) * kCountWindow / f_ref;
    Harness::Count count = harness.count(kCountWindow);
    verdict.check(std::fabs(count.counted - expected) <= 1.0,
                  "counted " + std::to_string(count.counted) + " ring cycles, the law gives " + fixed(expected, 1));

    Harness::Count wrong = count;
    wrong.expected = std::lround(other);
    verdict.check(!wrong.right(), "a count one mid code away passes as right");
    notes.push_back("preset wide " + std::to_string(band.wide) + " mid " + std::to_string(band.mid) + " narrow " +
                    std::to_string(band.narrow) + ": counted " + std::to_string(count.counted) + " ring cycles in " +
                    std::to_string(kCountWindow) + ", law " + fixed(expected, 1) + ", next mid code " +
                    fixed(other, 1));
    return verdict;
}

Verdict cold_start_case(const Tables& tables, int n, Notes& notes)
{
    Verdict verdict;
    Harness harness(*tables.base, n, true);
    Lock    lock = cold_start(harness, n);
    check_lock(verdict, lock, harness, kLockTimeUs, "");

    // a good part raises no fault flag
    verdict.check(!(lock.status >> reg::calibration_failed_bit & 1), "calibration-failed flag on a good part");
    verdict.check(!(lock.status >> reg::out_of_range_bit & 1), "out-of-range flag on a good part");
    verdict.check(!(lock.status >> reg::ring_dead_bit & 1), "ring-dead flag on a good part");

    const DriveCodes& codes = harness.loop().codes();
    notes.push_back(lock_text(lock, harness.f_ref()) + ", wide " + std::to_string(codes.wide) + " mid " +
                    std::to_string(codes.mid) + " narrow " + std::to_string(codes.narrow) + " G " +
                    std::to_string(harness.gain()));
    return verdict;
}

// The target lies above every band at N = 12 and 16, and below every band at
// N = 12. A table lying wholly above 3.0 GHz carries its highest codes past
// 8 GHz, so that run is judged only while the search probes below 8 GHz.
Verdict out_of_range_case(const Tables& tables, Notes& notes)
{
    Verdict verdict;
    const std::pair<int, const Table*> runs[] = {
        {12, tables.below12.get()}, {16, tables.below16.get()}, {12, tables.above12.get()}};
    for (auto [n, table_pointer] : runs) {
        const Table& table = *table_pointer;
        bool         above = table_pointer == tables.above12.get();
        std::string  label = "N = " + std::to_string(n) + (above ? ", every band above: " : ", every band below: ");
        Harness harness(table, n, true);
        harness.start(n);

        bool ever_locked = false;
        bool flagged = harness.run_until([&] {
            ever_locked = ever_locked || harness.locked();
            return harness.out_of_range();
        }, kRunLimit);
        double flagged_us = harness.us_since(harness.release());

        // flag held, and no lock after it
        for (long k = 0; k < kCountWindow; ++k) {
            harness.cycle();
            ever_locked = ever_locked || harness.locked();
        }
        bool judged = harness.probe_peak_hz() < kAliasCount * harness.f_ref();
        if (judged) {
            verdict.check(flagged && harness.out_of_range(), label + "no out-of-range flag");
            verdict.check(!ever_locked, label + "lock flag with no band at the target");
            verdict.check(!harness.ring_dead(), label + "ring-dead flag on a running ring");
        }
        CodeSpan span = code_span(table.law);
        notes.push_back(label + "codes " + ghz(span.lowest_hz) + " to " + ghz(span.highest_hz) + ", " +
                        (flagged ? "out of range after " + fixed(flagged_us, 2) + " us" : "never flagged") +
                        (ever_locked ? ", lock flag seen" : ", no lock") + ", highest probe " +
                        ghz(harness.probe_peak_hz()) + (judged ? "" : ", not judged"));
    }
    return verdict;
}

// The ring's fine gain is scaled about mid fine code so that K_DCO at the end
// G misses its target by a wide margin, and every G is then out of reach.
// The scale is set as calibration begins, from the band that the search
// chose. Before that every count is taken at mid fine code, where the scale
// has no effect.
Verdict calibration_fails_case(const Tables& tables, bool weak, Notes& notes)
{
    Verdict verdict;
    const Table& table = *tables.base;
    const int    end_g = weak ? 31 : 8;
    const double share = weak ? kWeakGain : kStrongGain;
    for (int n : {12, 16}) {
        std::string label = "N = " + std::to_string(n) + ": ";
        Harness harness(table, n, true);
        harness.start(n);
        double target = harness.loop().read(reg::kdco_target) * 1e3;

        bool searched = harness.run_until([&] { return harness.state() == kCalibrate; }, kRunLimit);
        verdict.check(searched, label + "calibration never began");
        if (!searched)
            continue;
        const DriveCodes& codes = harness.loop().codes();
        Band   band  = {codes.wide, codes.mid, codes.narrow};
        double scale = share * target / gain_per_lsb(table.law, band, end_g);
        harness.loop().ring.scale_gain(scale, unit_loads(gain_decode(32, 1, 16)));

        // nearest G on the scaled law
        int    nearest = 8;
        double nearest_error = INFINITY;
        for (int gain = 8; gain <= 31; ++gain) {
            double error = std::fabs(scale * gain_per_lsb(table.law, band, gain) - target);
            if (error < nearest_error) {
                nearest       = gain;
                nearest_error = error;
            }
        }

        bool left = harness.run_until([&] { return harness.state() != kCalibrate; }, kRunLimit);
        int  kept = harness.gain();
        verdict.check(left, label + "calibration never ended");
        verdict.check(harness.calibration_failed(), label + "no calibration-failed flag");
        verdict.check(kept == nearest, label + "G " + std::to_string(kept) + " kept, nearest is " +
                                           std::to_string(nearest));

        long used = harness.loop().cycles() - harness.release();
        Lock lock = wait_lock(harness, harness.release(), kRunLimit - used);
        check_lock(verdict, lock, harness, 0.0, label);
        verdict.check(harness.calibration_failed(), label + "calibration-failed flag cleared in lock");
        verdict.check(!harness.out_of_range() && !harness.ring_dead(), label + "another fault flag raised");

        notes.push_back(label + "fine gain x" + fixed(scale, 3) + " at wide " + std::to_string(band.wide) + " mid " +
                        std::to_string(band.mid) + " narrow " + std::to_string(band.narrow) + ", K_DCO at G " +
                        std::to_string(end_g) + " " + fixed(share, 2) + " of target, flag " +
                        (harness.calibration_failed() ? "set" : "clear") + ", G " + std::to_string(kept) +
                        " kept, then " + lock_text(lock, harness.f_ref()));
    }
    return verdict;
}

// A stopped ring carries no phase noise, and the model scales its noise to
// the carrier, so these runs are noiseless.
Verdict ring_dead_case(const Tables& tables, Notes& notes)
{
    Verdict verdict;
    const int n = 14;

    // stopped from power-up
    {
        Harness harness(*tables.stopped, n, false);
        harness.start(n);
        bool ever_locked = false;
        bool flagged = harness.run_until([&] {
            ever_locked = ever_locked || harness.locked();
            return harness.ring_dead();
        }, kRunLimit);
        double flagged_us = harness.us_since(harness.release());
        for (long k = 0; k < kCountWindow; ++k) {
            harness.cycle();
            ever_locked = ever_locked || harness.locked();
        }
        verdict.check(flagged && harness.ring_dead(), "power-up: no ring-dead flag");
        verdict.check(!ever_locked, "power-up: lock flag with a stopped ring");
        notes.push_back("power-up: " + (flagged ? "ring dead after " + fixed(flagged_us, 2) + " us"
                                                : std::string("never flagged")) +
                        (ever_locked ? ", lock flag seen" : ", no lock"));
    }

    // stopped in lock
    {
        Harness harness(*tables.base, n, false);
        Lock lock = cold_start(harness, n);
        check_lock(verdict, lock, harness, 0.0, "in lock: before the stop, ");
        if (!lock.locked)
            return verdict;
        harness.use_law(tables.stopped->law);
        long stop = harness.loop().cycles();
        bool lost = harness.run_until([&] { return !harness.locked(); }, kLossLimit);
        long loss_cycles = harness.loop().cycles() - stop;

        bool relocked = false;
        bool flagged = harness.run_until([&] {
            relocked = relocked || harness.locked();
            return harness.ring_dead();
        }, kRunLimit);
        verdict.check(lost, "in lock: lock held " + std::to_string(kLossLimit) + " cycles after the stop");
        verdict.check(flagged, "in lock: no ring-dead flag");
        verdict.check(!relocked, "in lock: lock flag again with a stopped ring");
        notes.push_back("in lock: lock lost " + std::to_string(loss_cycles) + " cycles after the stop, " +
                        (flagged ? "ring dead " + fixed(harness.us_since(stop), 2) + " us after it"
                                 : std::string("never flagged")));
    }
    return verdict;
}

// The ring jumps to twice its frequency in lock, where a count modulo 2N
// reads as if it were right.
Verdict ring_2n_case(const Tables& tables, Notes& notes)
{
    Verdict verdict;
    for (int n : {12, 16}) {
        std::string label = "N = " + std::to_string(n) + ": ";
        Harness harness(*tables.base, n, true);
        Lock lock = cold_start(harness, n);
        check_lock(verdict, lock, harness, 0.0, label + "before the jump, ");
        if (!lock.locked)
            continue;
        harness.use_law(tables.doubled->law);
        long jump = harness.loop().cycles();
        bool lost = harness.run_until([&] { return !harness.locked(); }, kLossLimit);
        long loss_cycles = harness.loop().cycles() - jump;
        verdict.check(lost, label + "lock held " + std::to_string(kLossLimit) + " cycles at 2N x fref");

        // Afterwards the loop may flag a fault or lock again, but only at N x fref.
        // A search that probed past 8 GHz on the doubled table has left the
        // count's range, so its outcome is printed and not judged.
        std::string outcome = "still searching at the end of the run";
        harness.forget_probes();
        harness.run_until([&] { return harness.locked() || harness.out_of_range() || harness.ring_dead(); },
                          kRunLimit);
        bool judged = harness.probe_peak_hz() < kAliasCount * harness.f_ref();
        if (harness.locked()) {
            Lock again;
            again.locked     = true;
            again.time_us    = harness.us_since(jump);
            again.span       = harness.span();
            again.span_steps = harness.dtc().span_steps(again.span, harness.n() * harness.f_ref());
            again.window     = harness.count(kCountWindow);
            if (judged)
                check_lock(verdict, again, harness, 0.0, label + "after the jump, ");
            outcome = "relocked: " + lock_text(again, harness.f_ref());
        } else if (harness.out_of_range()) {
            outcome = "out of range after " + fixed(harness.us_since(jump), 2) + " us";
        } else if (harness.ring_dead()) {
            outcome = "ring dead after " + fixed(harness.us_since(jump), 2) + " us";
        }
        outcome += ", highest probe " + ghz(harness.probe_peak_hz()) + (judged ? "" : ", not judged");
        notes.push_back(label + "lock lost " + std::to_string(loss_cycles) + " cycles after the jump, " + outcome);
    }
    return verdict;
}

Verdict n_write_case(const Tables& tables, Notes& notes)
{
    Verdict verdict;
    Harness harness(*tables.base, 12, true);
    Lock lock = cold_start(harness, 12);
    check_lock(verdict, lock, harness, 0.0, "N = 12 before the writes: ");
    if (!lock.locked)
        return verdict;

    for (int n : {16, 13}) {
        std::string label = "N " + std::to_string(harness.n()) + " to " + std::to_string(n) + ": ";
        harness.write_n(n);
        long write = harness.loop().cycles();
        bool cleared = harness.run_until([&] { return !harness.locked(); }, kFlagGrace);
        long cleared_after = harness.loop().cycles() - write;
        verdict.check(cleared, label + "lock flag still up " + std::to_string(kFlagGrace) + " edges after the write");

        Lock again = wait_lock(harness, write, kRunLimit);
        check_lock(verdict, again, harness, kLockTimeUs, label);
        notes.push_back(label + "flag cleared on edge " + std::to_string(cleared_after) + ", then " +
                        lock_text(again, harness.f_ref()));
        if (!again.locked)
            return verdict;
    }

    // an N outside 12 to 16 is refused, and the loop stays as it is
    harness.loop().write(reg::divide, 20);
    harness.cycle();
    bool refused = harness.status() >> kRefusedBit & 1;
    Harness::Count window = harness.count(kCountWindow);
    verdict.check(refused, "N 20: write not flagged as refused");
    verdict.check(window.held, "N 20: lock flag dropped after a refused write");
    verdict.check(window.right(), "N 20: counted " + std::to_string(window.counted) + " ring cycles against " +
                                      std::to_string(window.expected));
    notes.push_back(std::string("N 20: ") + (refused ? "refused" : "taken") + ", lock " +
                    (window.held ? "held" : "dropped") + ", " + ghz(window.hz(harness.f_ref())) + " counted");
    return verdict;
}

Verdict reset_case(const Tables& tables, Notes& notes)
{
    Verdict verdict;
    const int n = 16;
    const std::pair<int, const char*> points[] = {
        {kWide, "wide"}, {kMid, "mid"}, {kNarrow, "narrow"}, {kCalibrate, "calibration"}};
    for (auto [target, name] : points) {
        std::string label = std::string("reset in the ") + name + " search: ";
        if (target == kCalibrate)
            label = "reset in calibration: ";
        Harness harness(*tables.base, n, true);
        harness.start(n);
        bool reached = harness.run_until([&] { return harness.state() == target; }, kRunLimit);
        verdict.check(reached, label + "state never reached");
        if (!reached)
            continue;
        for (int k = 0; k < 5; ++k)
            harness.cycle();

        // clean restart
        harness.start(n);
        verdict.check(harness.state() == kBias, label + "state " + std::to_string(harness.state()) +
                                                    " after release, not the bias settle");
        verdict.check((harness.status() & 0xf) == 0, label + "flags left set after reset");
        Lock lock = wait_lock(harness, harness.release(), kRunLimit);
        check_lock(verdict, lock, harness, kLockTimeUs, label);
        notes.push_back(label + lock_text(lock, harness.f_ref()) + " from the release");
    }
    return verdict;
}

// N is written while the sequence is in each search state and in
// calibration. The restart must clear every earlier result, and the loop
// must lock at the new N x fref.
Verdict n_write_in_search_case(const Tables& tables, Notes& notes)
{
    Verdict verdict;
    const std::pair<int, const char*> points[] = {{kWide, "wide search"},        {kMid, "mid search"},
                                                  {kNarrow, "narrow search"},    {kCalibrate, "calibration"},
                                                  {kNarrowAgain, "narrow search again"}};
    for (auto [target, name] : points) {
        for (auto [first, second] : {std::pair<int, int>{14, 12}, std::pair<int, int>{12, 16}}) {
            std::string label = std::string("N ") + std::to_string(first) + " to " + std::to_string(second) +
                                " in the " + name + ": ";
            Harness harness(*tables.base, first, true);
            harness.start(first);
            bool reached = harness.run_until([&] { return harness.state() == target; }, kRunLimit);
            verdict.check(reached, label + "state never reached");
            if (!reached)
                continue;
            for (int k = 0; k < 20; ++k)
                harness.cycle();
            harness.write_n(second);
            long write = harness.loop().cycles();
            Lock lock = wait_lock(harness, write, kRunLimit);
            check_lock(verdict, lock, harness, kLockTimeUs, label);
            verdict.check(!harness.out_of_range() && !harness.calibration_failed() && !harness.ring_dead(),
                          label + "fault flag raised");
            notes.push_back(label + lock_text(lock, harness.f_ref()) + " from the write");
        }
    }
    return verdict;
}

// The ring's fine gain is inverted, so that the loop can never acquire. After
// repeated acquire time-outs the sequence must stop with its flag.
Verdict acquire_timeout_case(const Tables& tables, Notes& notes)
{
    Verdict verdict;
    const int n = 14;
    Harness harness(*tables.base, n, true);
    harness.loop().ring.scale_gain(-1.0, unit_loads(gain_decode(32, 1, 16)));
    harness.start(n);
    bool ever_locked = false;
    long relocks     = 0;
    int  last        = harness.state();
    bool flagged = harness.run_until([&] {
        ever_locked = ever_locked || harness.locked();
        if (harness.state() == kRelock && last != kRelock)
            ++relocks;
        last = harness.state();
        return harness.acquire_failed();
    }, 4 * kRunLimit);
    double flagged_us = harness.us_since(harness.release());
    verdict.check(flagged, "no acquire-failed flag in " + fixed(4 * kRunLimit / harness.f_ref() * 1e6, 0) + " us");
    verdict.check(!ever_locked, "lock flag with an inverted fine gain");
    verdict.check(relocks == 3, std::to_string(relocks) + " relocks before the flag, 3 expected");
    for (long k = 0; k < kCountWindow; ++k)
        harness.cycle();
    verdict.check(harness.acquire_failed() && !harness.locked(), "flag not held or lock given after it");
    notes.push_back(std::string(flagged ? "acquire-failed flag after " + fixed(flagged_us, 2) + " us"
                                        : std::string("never flagged")) +
                    ", " + std::to_string(relocks) + " relocks, state " + std::to_string(harness.state()));
    return verdict;
}

// After a relock the ring is counted at the lowest codes, never at the codes
// held from the lost lock. The ring jumps to twice its frequency in lock and
// comes back as the relock begins.
Verdict relock_alive_case(const Tables& tables, Notes& notes)
{
    Verdict verdict;
    for (int n : {12, 16}) {
        std::string label = "N = " + std::to_string(n) + ": ";
        Harness harness(*tables.base, n, true);
        Lock lock = cold_start(harness, n);
        check_lock(verdict, lock, harness, 0.0, label + "before the jump, ");
        if (!lock.locked)
            continue;
        harness.use_law(tables.doubled->law);
        bool alive = harness.run_until([&] { return harness.state() == kAlive; }, kLossLimit + 8);
        verdict.check(alive, label + "no relock after the jump");
        if (!alive)
            continue;
        harness.use_law(tables.base->law);
        const DriveCodes& codes = harness.loop().codes();
        bool lowest = true;
        std::string seen;
        harness.run_until([&] {
            if (harness.state() == kAlive && (codes.wide != 0 || codes.mid != 0 || codes.narrow != 0)) {
                if (lowest)
                    seen = ", codes " + std::to_string(codes.wide) + " " + std::to_string(codes.mid) + " " +
                           std::to_string(codes.narrow) + " in the alive check";
                lowest = false;
            }
            return harness.state() != kAlive;
        }, kRunLimit);
        verdict.check(lowest, label + "alive check not at the lowest codes" + seen);
        verdict.check(!harness.ring_dead(), label + "ring-dead flag on a running ring");
        long from = harness.loop().cycles();
        Lock again = wait_lock(harness, from, kRunLimit);
        check_lock(verdict, again, harness, 0.0, label + "after the relock, ");
        notes.push_back(label + "alive check " + (lowest ? "at wide 0 mid 0 narrow 0" : "at held codes") +
                        ", then " + lock_text(again, harness.f_ref()));
    }
    return verdict;
}

// The drift factor scales the law's frequency linearly in temperature, by
// drift_pct from -40 to 125 C, centred on the fitted law.
Verdict ramp_case(const Tables& tables, double drift_pct, Notes& notes)
{
    Verdict verdict;
    auto factor = [&](double celsius) { return 1.0 + drift_pct / 100.0 * ((celsius + 40.0) / 165.0 - 0.5); };

    for (int n : {12, 16}) {
        std::string label = "N = " + std::to_string(n) + ": ";
        Harness harness(*tables.base, n, true);
        double in_force = tables.drift->rounded(factor(-40.0));
        harness.use_law(tables.drift->at(in_force));
        Lock lock = cold_start(harness, n);
        check_lock(verdict, lock, harness, 0.0, label + "at -40 C, ");
        notes.push_back(label + "drift " + fixed(drift_pct, 1) + " % of frequency from -40 to 125 C (x" +
                        fixed(factor(-40.0), 4) + " to x" + fixed(factor(125.0), 4) + " of the law), ramp " +
                        fixed(kRampCycles / harness.f_ref() * 1e6, 0) + " us each way, start " +
                        lock_text(lock, harness.f_ref()));
        if (!lock.locked)
            continue;

        // ramp up, then down
        long   first_drop = -1, bad_windows = 0, narrow_steps = 0, mid_steps = 0;
        int    worst_state = kLocked;
        double peak_ui = 0.0;
        double window_phase = harness.loop().ring.phase();
        DriveCodes last = harness.loop().codes();

        // Each step is watched for its own cycles, so a narrow step that
        // follows a mid step at once does not cut the mid step's watch short.
        struct Watch {
            std::string text;
            double      peak = 0.0;
            long        left = kStepWatch;
        };
        std::vector<Watch> watches;

        for (long k = 1; k <= 2 * kRampCycles; ++k) {
            double celsius = k <= kRampCycles ? -40.0 + 165.0 * k / kRampCycles
                                              : 125.0 - 165.0 * (k - kRampCycles) / kRampCycles;
            double next = tables.drift->rounded(factor(celsius));
            if (next != in_force) {
                in_force = next;
                harness.use_law(tables.drift->at(in_force));
            }
            harness.cycle();

            if (!harness.locked() && first_drop < 0)
                first_drop = k;
            if (harness.state() != kLocked)
                worst_state = harness.state();
            double error = std::fabs(static_cast<int16_t>(harness.loop().read(reg::error)) / 16.0);
            peak_ui = std::max(peak_ui, error);

            if (k % kCountWindow == 0) {
                double phase = harness.loop().ring.phase();
                long counted = static_cast<long>(std::floor(phase) - std::floor(window_phase));
                if (std::labs(counted - n * kCountWindow) > kCountTolerance)
                    ++bad_windows;
                window_phase = phase;
            }

            // peak error after each narrow or mid step
            const DriveCodes& codes = harness.loop().codes();
            if (codes.mid != last.mid || codes.narrow != last.narrow) {
                bool mid_step = codes.mid != last.mid;
                (mid_step ? mid_steps : narrow_steps)++;
                watches.push_back({std::string(mid_step ? "mid" : "narrow") + " step at " + fixed(celsius, 1) +
                                   " C, mid " + std::to_string(last.mid) + " to " + std::to_string(codes.mid) +
                                   ", narrow " + std::to_string(last.narrow) + " to " +
                                   std::to_string(codes.narrow)});
                last = codes;
            }
            for (Watch& watch : watches) {
                watch.peak = std::max(watch.peak, error);
                if (--watch.left == 0 || k == 2 * kRampCycles)
                    notes.push_back(label + watch.text + ", peak error " + fixed(watch.peak, 3) + " UI over " +
                                    std::to_string(kStepWatch - watch.left) + " cycles");
            }
            watches.erase(std::remove_if(watches.begin(), watches.end(),
                                         [&](const Watch& watch) { return watch.left == 0 || k == 2 * kRampCycles; }),
                          watches.end());
        }

        verdict.check(first_drop < 0, label + "lock lost at cycle " + std::to_string(first_drop) + " of the ramp");
        verdict.check(worst_state == kLocked, label + "sequencer left lock (state " + std::to_string(worst_state) + ")");
        verdict.check(bad_windows == 0, label + std::to_string(bad_windows) + " count windows off N x fref");
        notes.push_back(label + std::to_string(narrow_steps) + " narrow and " + std::to_string(mid_steps) +
                        " mid steps, peak error " + fixed(peak_ui, 3) + " UI over the ramp, " +
                        (first_drop < 0 ? "lock held" : "lock lost"));
    }
    return verdict;
}

// The trim starts from either end of its range, on made-up dtcs whose span
// is one TDC step near the middle and near either end of the range, and on
// one whose span follows the law of the schematic dtc.
Verdict span_trim_case(const Tables& tables, Notes& notes)
{
    Verdict verdict;
    const Table& base  = *tables.base;
    double       f_ref = base.fit.f_ref_hz;
    struct Made {
        const char* name;
        Dtc         dtc;
    };
    Dtc middle;
    Dtc low  = middle;
    Dtc high = middle;
    low.unit_s  = 1.0 / (256.0 * 16 * f_ref) / std::pow(1.04, 1);
    high.unit_s = 1.0 / (256.0 * 12 * f_ref) / std::pow(1.04, 14);
    Dtc slow_ratio = middle;
    Dtc fast_ratio = middle;
    slow_ratio.ratio = 1.03;
    fast_ratio.ratio = 1.05;

    // the law of the schematic dtc, one step at 4.0 GHz at span 8
    Dtc pole = middle;
    pole.pole   = 27.0;
    pole.unit_s = 1.0 / (256.0 * 16 * f_ref) * (27.0 - 8.0) / 27.0;
    const Made made[] = {{"middle", middle}, {"low", low}, {"high", high},
                         {"ratio_1.03", slow_ratio}, {"ratio_1.05", fast_ratio}, {"pole_27", pole}};

    int exact = 0, runs = 0;
    double worst = 0.0, slowest = 0.0;
    for (const Made& one : made) {
        auto table = dtc_table(base, one.dtc, base.name + "_dtc_" + one.name);
        for (int n : {12, 16}) {
            for (int preset : {0, 15}) {
                std::string label = std::string(one.name) + ", N = " + std::to_string(n) + ", from span " +
                                    std::to_string(preset) + ": ";
                Harness harness(*table, n, true);
                harness.start(n);
                harness.loop().write(kDtcRegister, preset << 4);
                Lock lock = wait_lock(harness, harness.release(), kRunLimit);
                check_lock(verdict, lock, harness, kLockTimeUs, label);
                if (!lock.locked)
                    continue;
                int best = one.dtc.best_span(n * f_ref);
                ++runs;
                exact += lock.span == best;
                worst   = std::max(worst, std::fabs(lock.span_steps - 1.0));
                slowest = std::max(slowest, lock.time_us);
                notes.push_back(label + "span " + std::to_string(lock.span) + " (" + fixed(lock.span_steps, 3) +
                                " steps), nearest " + std::to_string(best) + " (" +
                                fixed(one.dtc.span_steps(best, n * f_ref), 3) + "), lock after " +
                                fixed(lock.time_us, 2) + " us");
            }
        }
    }
    notes.push_back(std::to_string(exact) + " of " + std::to_string(runs) + " runs at the nearest code, worst " +
                    fixed(100.0 * worst, 1) + " % off one step, slowest lock " + fixed(slowest, 2) + " us");
    return verdict;
}

Verdict search_case(const Tables& tables, Notes& notes)
{
    Verdict      verdict;
    const Table& table = tables.fast_table();
    double       alias = kAliasCount * table.fit.f_ref_hz;
    notes.push_back("table " + table.name + ", highest code " + ghz(code_span(table.law).highest_hz));
    for (int n = 12; n <= 16; ++n) {
        std::string label = "N = " + std::to_string(n) + ": ";
        Harness harness(table, n, true);
        Lock lock = cold_start(harness, n);
        verdict.check(harness.probe_peak_hz() < alias, label + "probe at " + ghz(harness.probe_peak_hz()));
        check_lock(verdict, lock, harness, kLockTimeUs, label);
        notes.push_back(label + "highest probe " + ghz(harness.probe_peak_hz()) + ", " +
                        lock_text(lock, harness.f_ref()));
    }
    return verdict;
}

// ----------------------------------------------------------------------------
// Report
// ----------------------------------------------------------------------------

int report(const std::string& name, const std::function<Verdict(Notes&)>& run)
{
    Notes   notes;
    Verdict verdict;
    try {
        verdict = run(notes);
    } catch (const std::exception& error) {
        verdict.check(false, std::string("could not run: ") + error.what());
    }
    for (const std::string& note : notes)
        std::cout << "# " << name << ": " << note << "\n";
    if (verdict.failed == 0) {
        std::cout << "PASS " << name << "\n";
    } else {
        std::cout << "FAIL " << name << " " << verdict.reasons.front();
        if (verdict.reasons.size() > 1)
            std::cout << " (and " << verdict.reasons.size() - 1 << " more)";
        std::cout << "\n";
        for (std::size_t k = 1; k < verdict.reasons.size(); ++k)
            std::cout << "#   " << verdict.reasons[k] << "\n";
    }
    std::cout.flush();
    return verdict.failed;
}

int run_table(Tables& tables, bool measured_fast)
{
    const Table& base = *tables.base;
    CodeSpan span = code_span(base.law);
    std::cout << "# fit file " << base.fit.path << ", corner " << base.fit.corner << ", " << base.fit.dco.size()
              << " dco points, codes " << ghz(span.lowest_hz) << " to " << ghz(span.highest_hz) << " on the law\n";
    std::cout << "# derived tables, test cases made here and not measured:\n";
    Table* fast = measured_fast ? nullptr : tables.fast.get();
    for (const Table* table : {fast, tables.below12.get(), tables.below16.get(), tables.above12.get(),
                               tables.stopped.get(), tables.doubled.get()})
        if (table)
            std::cout << "#   " << table->name << ": " << table->origin << "\n";

    const std::string at = "/" + base.name;
    int failures = report("count_known_answer" + at, [&](Notes& notes) { return count_case(tables, notes); });
    for (int n = 12; n <= 16; ++n)
        failures += report("cold_start_n" + std::to_string(n) + at,
                           [&](Notes& notes) { return cold_start_case(tables, n, notes); });
    failures += report("out_of_range" + at, [&](Notes& notes) { return out_of_range_case(tables, notes); });
    failures += report("calibration_fails_low_gain" + at,
                       [&](Notes& notes) { return calibration_fails_case(tables, true, notes); });
    failures += report("calibration_fails_high_gain" + at,
                       [&](Notes& notes) { return calibration_fails_case(tables, false, notes); });
    failures += report("ring_dead" + at, [&](Notes& notes) { return ring_dead_case(tables, notes); });
    failures += report("ring_2n" + at, [&](Notes& notes) { return ring_2n_case(tables, notes); });
    failures += report("n_write_in_lock" + at, [&](Notes& notes) { return n_write_case(tables, notes); });
    failures += report("reset_in_search" + at, [&](Notes& notes) { return reset_case(tables, notes); });
    failures += report("span_trim" + at, [&](Notes& notes) { return span_trim_case(tables, notes); });
    failures += report("n_write_in_search" + at, [&](Notes& notes) { return n_write_in_search_case(tables, notes); });
    failures += report("acquire_timeout" + at, [&](Notes& notes) { return acquire_timeout_case(tables, notes); });
    failures += report("relock_alive" + at, [&](Notes& notes) { return relock_alive_case(tables, notes); });
    // The bias holds the frequency at fixed codes within about +-2 % over
    // temperature, and twice that is the slow corner's case of mid steps in lock.
    for (double drift : {4.0, 8.0})
        failures += report("temperature_ramp_" + fixed(drift, 0) + "pct" + at,
                           [&](Notes& notes) { return ramp_case(tables, drift, notes); });
    // A fit whose highest codes pass 8 GHz is searched as measured. Only when no fit does
    // is each one scaled up to pass it.
    if (!tables.fast || !measured_fast)
        failures += report("search_below_8ghz" + at, [&](Notes& notes) { return search_case(tables, notes); });
    return failures;
}

}  // namespace

// ----------------------------------------------------------------------------
// Entry
// ----------------------------------------------------------------------------

int main(int argc, char** argv)
{
    if (argc < 2) {
        std::cerr << "usage: logic_bench FIT_FILE...\n";
        return 2;
    }

    int                 failures = 0;
    std::vector<Tables> all;
    for (int k = 1; k < argc; ++k) {
        try {
            all.push_back(derive(read_table(argv[k])));
        } catch (const std::exception& error) {
            std::cout << "FAIL fit_file/" << table_name(argv[k]) << " " << error.what() << "\n";
            ++failures;
        }
    }
    bool measured_fast = false;
    for (const Tables& tables : all)
        measured_fast = measured_fast || !tables.fast;
    for (Tables& tables : all)
        failures += run_table(tables, measured_fast);

    std::cout << "failures = " << failures << "\n";
    std::cout << "logic_cpu_s = " << std::fixed << std::setprecision(1) << cpu_seconds() << "\n";
    return failures == 0 ? 0 : 1;
}

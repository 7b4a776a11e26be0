// ============================================================================
// tables.cpp   DCO tables read and derived for the logic bench
// ============================================================================

#include "tables.h"

#include <cmath>
#include <sstream>

// ----------------------------------------------------------------------------
// Read and scaled tables
// ----------------------------------------------------------------------------

// tests/cases/dco_fit_tt.txt is named tt
std::string table_name(const std::string& path)
{
    std::size_t slash = path.rfind('/');
    std::string stem  = path.substr(slash == std::string::npos ? 0 : slash + 1);
    if (stem.size() > 4 && stem.compare(stem.size() - 4, 4, ".txt") == 0)
        stem.erase(stem.size() - 4);
    if (stem.rfind("dco_fit_", 0) == 0)
        stem.erase(0, 8);
    return stem;
}

std::unique_ptr<Table> read_table(const std::string& path)
{
    auto table = std::make_unique<Table>();
    table->fit = read_fit_file(path);
    table->law.fit(table->fit);

    table->name   = table_name(path);
    table->origin = "read from " + path;
    set_dtc(*table, Dtc());
    return table;
}

// Every point's frequency times factor. The period law is linear in the
// loads, so the fitted law is the read one with its frequency scaled.
std::unique_ptr<Table> scaled_table(const Table& base, double factor, const std::string& name)
{
    auto table = std::make_unique<Table>();
    table->fit = base.fit;
    table->dtc = base.dtc;
    for (DcoPoint& point : table->fit.dco)
        point.f_hz *= factor;
    table->law.fit(table->fit);

    std::ostringstream origin;
    origin << "derived test case: " << base.name << " with every frequency x" << factor;
    table->name   = name;
    table->origin = origin.str();
    return table;
}

// ----------------------------------------------------------------------------
// dtc
// ----------------------------------------------------------------------------

// Every span code is written as a measured line, so the model's
// interpolation between span codes is exact, and the dtc adds no jitter.
void set_dtc(Table& table, const Dtc& dtc)
{
    table.dtc = dtc;
    table.fit.dtc.clear();
    for (int span = 0; span < 16; ++span) {
        DtcLine line;
        line.span = span;
        line.line = 0;
        for (int code = 0; code < kDtcCodes; ++code)
            line.delay_s[code] = dtc.delay(code, span);
        table.fit.dtc.push_back(line);
    }
    table.fit.dtc_jitter_s = 0.0;
}

std::unique_ptr<Table> dtc_table(const Table& base, const Dtc& dtc, const std::string& name)
{
    auto table = std::make_unique<Table>(base);
    set_dtc(*table, dtc);
    table->name   = name;
    table->origin = "derived test case: " + base.name + " with a made-up dtc of " + std::to_string(dtc.unit_s * 1e12) +
                    " ps a code at span 0, " +
                    (dtc.pole > 0.0 ? "going as 1 / (" + std::to_string(dtc.pole) + " - span)"
                                    : "x" + std::to_string(dtc.ratio) + " a span code");
    return table;
}

int Dtc::best_span(double f_hz) const
{
    int    best       = 0;
    double best_error = INFINITY;
    for (int span = 0; span < 16; ++span) {
        double error = std::fabs(std::log(span_steps(span, f_hz)));
        if (error < best_error) {
            best       = span;
            best_error = error;
        }
    }
    return best;
}

// ----------------------------------------------------------------------------
// Spans, bands and gain
// ----------------------------------------------------------------------------

// The period is linear in every load, so the extremes lie at the code limits.
CodeSpan code_span(const DcoLaw& law)
{
    CodeSpan span {INFINITY, 0.0};
    for (int wide = 0; wide < 8; ++wide)
        for (int mid : {0, 15})
            for (int narrow : {0, 15})
                for (int fine : {0, 63})
                    for (int ones : {0, 3})
                        for (int gain : {8, 31}) {
                            double f = law.frequency(wide, mid, narrow, fine, ones, gain);
                            span.lowest_hz  = std::min(span.lowest_hz, f);
                            span.highest_hz = std::max(span.highest_hz, f);
                        }
    return span;
}

Band nearest_band(const DcoLaw& law, double target_hz)
{
    Band   best;
    double best_error = INFINITY;
    for (int wide = 0; wide < 8; ++wide)
        for (int mid = 0; mid < 16; ++mid)
            for (int narrow = 0; narrow < 16; ++narrow) {
                double error = std::fabs(law.frequency(wide, mid, narrow, 32, 1, 16) - target_hz);
                if (error < best_error) {
                    best_error = error;
                    best       = {wide, mid, narrow};
                }
            }
    return best;
}

// K_DCO in Hz per fine LSB over the calibration's codes 16 and 48
double gain_per_lsb(const DcoLaw& law, const Band& band, int gain)
{
    double low  = law.frequency(band.wide, band.mid, band.narrow, 16, 1, gain);
    double high = law.frequency(band.wide, band.mid, band.narrow, 48, 1, gain);
    return (high - low) / 32.0;
}

// ----------------------------------------------------------------------------
// Drift
// ----------------------------------------------------------------------------

double DriftLaws::rounded(double factor) const
{
    return 1.0 + quantum_ * std::lround((factor - 1.0) / quantum_);
}

const DcoLaw& DriftLaws::at(double factor)
{
    long step = std::lround((factor - 1.0) / quantum_);
    auto found = laws_.find(step);
    if (found == laws_.end())
        found = laws_.emplace(step, scaled_table(base_, 1.0 + quantum_ * step, base_.name + " drifted")).first;
    return found->second->law;
}

// ============================================================================
// tables.h   DCO tables read and derived for the logic bench
// ============================================================================

#pragma once

#include "dco_law.h"
#include "fit_file.h"

#include <cmath>
#include <map>
#include <memory>
#include <string>

// A made-up dtc: first + code x unit x ratio^span from the reference edge
// to the TDC's sampling edge. The default puts one TDC step near span 4 at
// 4.0 GHz and near span 11 at 3.0 GHz.
// A made-up dtc whose delay a code goes as ratio^span, or as
// 1 / (pole - span) when pole is above 0
struct Dtc {
    double first_s = 20e-12;
    double unit_s  = 0.835e-12;
    double ratio   = 1.04;
    double pole    = 0.0;

    double scale(int span) const { return pole > 0.0 ? pole / (pole - span) : std::pow(ratio, span); }
    double delay(int code, int span) const { return first_s + code * unit_s * scale(span); }
    double span_steps(int span, double f_hz) const { return 256.0 * unit_s * scale(span) * f_hz; }
    int    best_span(double f_hz) const;
};

// A fit file and its period law, with the made-up dtc written into the fit
// as its measured lines. A derived table is a test case made in the bench
// from a read one, never a measured corner.
struct Table {
    std::string name;
    std::string origin;
    FitFile     fit;
    DcoLaw      law;
    Dtc         dtc;
};

struct Band {
    int wide   = 0;
    int mid    = 0;
    int narrow = 0;
};

struct CodeSpan {
    double lowest_hz  = 0.0;
    double highest_hz = 0.0;
};

std::string            table_name(const std::string& path);
std::unique_ptr<Table> read_table(const std::string& path);
std::unique_ptr<Table> scaled_table(const Table& base, double factor, const std::string& name);
std::unique_ptr<Table> dtc_table(const Table& base, const Dtc& dtc, const std::string& name);
void                   set_dtc(Table& table, const Dtc& dtc);

CodeSpan code_span(const DcoLaw& law);
Band     nearest_band(const DcoLaw& law, double target_hz);
double   gain_per_lsb(const DcoLaw& law, const Band& band, int gain);

// ----------------------------------------------------------------------------
// Laws of one table under a frequency drift
// ----------------------------------------------------------------------------

// The drift factor is rounded to steps of `quantum`, and each step's law is
// fitted once and kept.
class DriftLaws {
public:
    DriftLaws(const Table& base, double quantum) : base_(base), quantum_(quantum) {}

    const DcoLaw& at(double factor);
    double        rounded(double factor) const;

private:
    const Table&                           base_;
    double                                 quantum_;
    std::map<long, std::unique_ptr<Table>> laws_;
};

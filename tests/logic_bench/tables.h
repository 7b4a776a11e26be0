// ============================================================================
// tables.h   DCO tables read and derived for the logic bench
// ============================================================================

#pragma once

#include "dco_law.h"
#include "fit_file.h"

#include <map>
#include <memory>
#include <string>

// A fit file and its period law. A derived table is a test case made in the
// bench from a read one, never a measured corner.
struct Table {
    std::string name;
    std::string origin;
    FitFile     fit;
    DcoLaw      law;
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

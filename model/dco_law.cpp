// ============================================================================
// dco_law.cpp   Ring period law fitted to the DCO points
// ============================================================================

#include "dco_law.h"

#include "Vgain_decode.h"
#include "verilated.h"

#include <algorithm>
#include <cmath>
#include <iomanip>
#include <map>
#include <memory>
#include <ostream>
#include <set>
#include <stdexcept>

// ----------------------------------------------------------------------------
// Gain decode, Verilated from the logic
// ----------------------------------------------------------------------------

CellDrive gain_decode(int fine, int dither_ones, int gain)
{
    static std::unique_ptr<VerilatedContext> context;
    static std::unique_ptr<Vgain_decode>     decode;
    if (!decode) {
        context = std::make_unique<VerilatedContext>();
        decode  = std::make_unique<Vgain_decode>(context.get(), "gain_decode");
    }
    decode->fine = fine & 63;
    decode->dith = (dither_ones >= 3 ? 4 : 0) | (dither_ones >= 2 ? 2 : 0) | (dither_ones >= 1 ? 1 : 0);
    decode->gain = gain & 31;
    decode->eval();
    return {static_cast<uint32_t>(decode->fctl), static_cast<uint16_t>(decode->dctl)};
}

int unit_loads(const CellDrive& drive)
{
    int units = 0;
    for (int i = 0; i < 6; ++i)
        for (int j = 0; j < 5; ++j)
            if (drive.fctl >> (5 * i + j) & 1u)
                units += 1 << (i + j);
    for (int k = 0; k < 3; ++k)
        for (int j = 0; j < 5; ++j)
            if (drive.dctl >> (5 * k + j) & 1u)
                units += 1 << j;
    return units;
}

// ----------------------------------------------------------------------------
// Small least squares
// ----------------------------------------------------------------------------

namespace {

// Solves the normal equations by Gaussian elimination with pivoting, and
// reports a singular system as false.
template <int K>
bool least_squares(const std::vector<std::array<double, K>>& rows, const std::vector<double>& rhs,
                   std::array<double, K>& solution)
{
    std::array<std::array<double, K + 1>, K> normal {};
    for (std::size_t n = 0; n < rows.size(); ++n)
        for (int i = 0; i < K; ++i) {
            for (int j = 0; j < K; ++j)
                normal[i][j] += rows[n][i] * rows[n][j];
            normal[i][K] += rows[n][i] * rhs[n];
        }
    std::array<double, K> scale {};
    for (int i = 0; i < K; ++i)
        scale[i] = std::sqrt(std::max(normal[i][i], 1e-300));
    for (int i = 0; i < K; ++i) {
        for (int j = 0; j < K; ++j)
            normal[i][j] /= scale[i] * scale[j];
        normal[i][K] /= scale[i];
    }
    for (int col = 0; col < K; ++col) {
        int pivot = col;
        for (int r = col + 1; r < K; ++r)
            if (std::fabs(normal[r][col]) > std::fabs(normal[pivot][col]))
                pivot = r;
        if (std::fabs(normal[pivot][col]) < 1e-9)
            return false;
        std::swap(normal[col], normal[pivot]);
        for (int r = 0; r < K; ++r) {
            if (r == col)
                continue;
            double factor = normal[r][col] / normal[col][col];
            for (int c = col; c <= K; ++c)
                normal[r][c] -= factor * normal[col][c];
        }
    }
    for (int i = 0; i < K; ++i)
        solution[i] = normal[i][K] / normal[i][i] / scale[i];
    return true;
}

Loads point_loads(const DcoPoint& point)
{
    return {static_cast<double>(point.mid), static_cast<double>(point.narrow),
            static_cast<double>(unit_loads(gain_decode(point.fine, point.dither_ones, point.gain)))};
}

}  // namespace

// ----------------------------------------------------------------------------
// Fit
// ----------------------------------------------------------------------------

void DcoLaw::fit(const FitFile& file)
{
    points_ = file.dco;
    std::map<int, std::vector<std::size_t>> by_wide;
    std::set<int> mids, narrows, units;
    mid_span_    = {15, 0};
    narrow_span_ = {15, 0};
    fine_span_   = {63, 0};
    gain_span_   = {31, 0};
    std::vector<Loads>  loads;
    std::vector<double> periods;
    for (std::size_t n = 0; n < points_.size(); ++n) {
        const DcoPoint& point = points_[n];
        by_wide[point.wide].push_back(n);
        loads.push_back(point_loads(point));
        periods.push_back(1.0 / point.f_hz);
        mids.insert(point.mid);
        narrows.insert(point.narrow);
        units.insert(static_cast<int>(loads.back().units));
        mid_span_    = {std::min(mid_span_[0], point.mid), std::max(mid_span_[1], point.mid)};
        narrow_span_ = {std::min(narrow_span_[0], point.narrow), std::max(narrow_span_[1], point.narrow)};
        fine_span_   = {std::min(fine_span_[0], point.fine), std::max(fine_span_[1], point.fine)};
        gain_span_   = {std::min(gain_span_[0], point.gain), std::max(gain_span_[1], point.gain)};
    }
    if (mids.size() < 2 || narrows.size() < 2 || units.size() < 2)
        throw std::runtime_error(file.path + ": the dco points must vary mid, narrow and the fine loads "
                                             "(two values of each or more) to fit the period law");
    if (by_wide.size() < 2)
        throw std::runtime_error(file.path + ": the dco points must cover two wide codes or more, "
                                             "so that the other wide codes can be extrapolated");

    // shared load ratios, one scale per wide code
    std::map<int, double> tau;
    for (auto& [wide, members] : by_wide) {
        double sum = 0.0;
        for (std::size_t n : members)
            sum += periods[n];
        tau[wide] = sum / members.size();
    }
    ratio_ = {0.0, 0.0, 0.0};
    for (int iteration = 0; iteration < 5000; ++iteration) {
        std::vector<std::array<double, 3>> rows;
        std::vector<double>                rhs;
        for (std::size_t n = 0; n < points_.size(); ++n) {
            double scale = tau[points_[n].wide];
            rows.push_back({scale * loads[n].mid, scale * loads[n].narrow, scale * loads[n].units});
            rhs.push_back(scale - periods[n]);
        }
        std::array<double, 3> next {};
        if (!least_squares<3>(rows, rhs, next))
            throw std::runtime_error(file.path + ": the dco points cannot separate the mid, narrow and fine "
                                                 "loads");
        for (auto& [wide, members] : by_wide) {
            double numerator = 0.0, denominator = 0.0;
            for (std::size_t n : members) {
                double shape = 1.0 - next[0] * loads[n].mid - next[1] * loads[n].narrow - next[2] * loads[n].units;
                numerator   += periods[n] * shape;
                denominator += shape * shape;
            }
            tau[wide] = numerator / denominator;
        }
        double change = std::fabs(next[0] - ratio_[0]) + std::fabs(next[1] - ratio_[1]) +
                        std::fabs(next[2] - ratio_[2]);
        ratio_ = next;
        if (change < 1e-15)
            break;
    }

    // wide codes with points
    covered_.fill(false);
    own_.fill(false);
    std::vector<std::array<double, 2>> trend_rows;
    std::vector<double>                trend_rhs;
    for (auto& [wide, members] : by_wide) {
        covered_[wide] = true;
        terms_[wide]   = {tau[wide], tau[wide] * ratio_[0], tau[wide] * ratio_[1], tau[wide] * ratio_[2]};
        trend_rows.push_back({1.0, static_cast<double>(wide)});
        trend_rhs.push_back(std::log(tau[wide]));

        // Own terms need every bank varied inside this wide code, and two
        // points beyond the four terms so that the residual means something.
        std::set<int> own_mids, own_narrows, own_units;
        for (std::size_t n : members) {
            own_mids.insert(points_[n].mid);
            own_narrows.insert(points_[n].narrow);
            own_units.insert(static_cast<int>(loads[n].units));
        }
        if (members.size() < 6 || own_mids.size() < 2 || own_narrows.size() < 2 || own_units.size() < 2)
            continue;
        std::vector<std::array<double, 4>> rows;
        std::vector<double>                rhs;
        for (std::size_t n : members) {
            rows.push_back({1.0, -loads[n].mid, -loads[n].narrow, -loads[n].units});
            rhs.push_back(periods[n]);
        }
        std::array<double, 4> own {};
        if (least_squares<4>(rows, rhs, own)) {
            terms_[wide] = {own[0], own[1], own[2], own[3]};
            own_[wide]   = true;
        }
    }

    // wide codes without points
    std::array<double, 2> trend {};
    if (!least_squares<2>(trend_rows, trend_rhs, trend))
        throw std::runtime_error(file.path + ": cannot extrapolate the wide codes");
    for (int wide = 0; wide < 8; ++wide) {
        if (covered_[wide])
            continue;
        double scale = std::exp(trend[0] + trend[1] * wide);
        terms_[wide] = {scale, scale * ratio_[0], scale * ratio_[1], scale * ratio_[2]};
    }
}

// ----------------------------------------------------------------------------
// Law
// ----------------------------------------------------------------------------

double DcoLaw::period(int wide, const Loads& loads) const
{
    const Terms& terms = terms_[wide & 7];
    return terms.a - terms.b_mid * loads.mid - terms.b_narrow * loads.narrow - terms.b_unit * loads.units;
}

double DcoLaw::frequency(int wide, int mid, int narrow, const CellDrive& drive) const
{
    Loads loads {static_cast<double>(mid), static_cast<double>(narrow), static_cast<double>(unit_loads(drive))};
    return 1.0 / period(wide, loads);
}

double DcoLaw::frequency(int wide, int mid, int narrow, int fine, int dither_ones, int gain) const
{
    return frequency(wide, mid, narrow, gain_decode(fine, dither_ones, gain));
}

bool DcoLaw::inside(int wide, int mid, int narrow, int fine, int gain) const
{
    return covered_[wide & 7] && mid >= mid_span_[0] && mid <= mid_span_[1] && narrow >= narrow_span_[0] &&
           narrow <= narrow_span_[1] && fine >= fine_span_[0] && fine <= fine_span_[1] && gain >= gain_span_[0] &&
           gain <= gain_span_[1];
}

void DcoLaw::report(std::ostream& out) const
{
    out << "# dco law, period T = a - b_mid mid - b_narrow narrow - b_unit units\n";
    out << "# wide  source        a (ps)      b_mid (fs)  b_narrow (fs)  b_unit (fs)   f(8,8,32,G16) (GHz)\n";
    for (int wide = 0; wide < 8; ++wide) {
        const Terms& terms = terms_[wide];
        const char* source = own_[wide] ? "own terms" : covered_[wide] ? "shared ratio" : "extrapolated";
        out << "# " << std::setw(4) << wide << "  " << std::left << std::setw(12) << source << std::right
            << std::fixed << std::setprecision(4) << std::setw(10) << terms.a * 1e12 << std::setw(14)
            << terms.b_mid * 1e15 << std::setw(14) << terms.b_narrow * 1e15 << std::setw(14)
            << terms.b_unit * 1e15 << std::setw(16) << frequency(wide, 8, 8, 32, 1, 16) * 1e-9 << "\n";
    }
    out << "# fit residual at every dco point\n";
    out << "# line  wide mid narrow fine gain dith   f (GHz)    fit (GHz)   residual (MHz)  (%)\n";
    double worst = 0.0;
    for (const DcoPoint& point : points_) {
        double fitted = frequency(point.wide, point.mid, point.narrow, point.fine, point.dither_ones, point.gain);
        double error  = fitted - point.f_hz;
        worst         = std::max(worst, std::fabs(error) / point.f_hz);
        out << "# " << std::setw(4) << point.line << "  " << std::setw(4) << point.wide << std::setw(4) << point.mid
            << std::setw(7) << point.narrow << std::setw(5) << point.fine << std::setw(5) << point.gain
            << std::setw(5) << point.dither_ones << std::setprecision(5) << std::setw(11) << point.f_hz * 1e-9
            << std::setw(11) << fitted * 1e-9 << std::setprecision(3) << std::setw(13) << error * 1e-6
            << std::setw(10) << 100.0 * error / point.f_hz << "\n";
    }
    out << "dco_fit_worst_residual_pct = " << std::setprecision(4) << 100.0 * worst << "\n";
    out << "# codes extrapolated through the law: wide codes";
    bool any = false;
    for (int wide = 0; wide < 8; ++wide)
        if (!covered_[wide]) {
            out << " " << wide;
            any = true;
        }
    if (!any)
        out << " none";
    out << ", and every code outside the points' spans (mid " << mid_span_[0] << " to " << mid_span_[1]
        << ", narrow " << narrow_span_[0] << " to " << narrow_span_[1] << ", fine " << fine_span_[0] << " to "
        << fine_span_[1] << ", G " << gain_span_[0] << " to " << gain_span_[1] << ")\n";
    out.unsetf(std::ios::fixed);
}

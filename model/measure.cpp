// ============================================================================
// measure.cpp   Measurements of the loop model and the loop bench
// ============================================================================

#include "measure.h"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>

// ----------------------------------------------------------------------------
// Counter-based K_DCO
// ----------------------------------------------------------------------------

double counted_frequency(double period_s, double f_ref_hz, int window, int steps_per_ui, double start_phase)
{
    double cycles = window / (f_ref_hz * period_s);
    double count  = std::floor(steps_per_ui * (start_phase + cycles)) - std::floor(steps_per_ui * start_phase);
    return count / (static_cast<double>(steps_per_ui) * window) * f_ref_hz;
}

double counted_kdco(double period1_s, double period2_s, int dtw1, int dtw2, double f_ref_hz, int window,
                    int steps_per_ui, double start_phase)
{
    double f1 = counted_frequency(period1_s, f_ref_hz, window, steps_per_ui, start_phase);
    double f2 = counted_frequency(period2_s, f_ref_hz, window, steps_per_ui, start_phase);
    return (f2 - f1) / (dtw2 - dtw1);
}

double spread_pct(const std::vector<double>& values)
{
    if (values.empty())
        throw std::runtime_error("spread of no values");
    double low = values[0], high = values[0], sum = 0.0;
    for (double value : values) {
        low  = std::min(low, value);
        high = std::max(high, value);
        sum += value;
    }
    return 100.0 * (high - low) / (sum / values.size());
}

double worst_lock_time(const std::vector<double>& lock_times_us)
{
    return lock_times_us[worst_index(lock_times_us)];
}

std::size_t worst_index(const std::vector<double>& values)
{
    if (values.empty())
        throw std::runtime_error("worst of no values");
    std::size_t worst = 0;
    for (std::size_t k = 1; k < values.size(); ++k)
        if (values[k] > values[worst])
            worst = k;
    return worst;
}

// ----------------------------------------------------------------------------
// Bandwidth fit
// ----------------------------------------------------------------------------

namespace {

// y = c0 + c1 u + c2 u^2 through the given points, least squares
std::array<double, 3> quadratic(const std::vector<double>& u, const std::vector<double>& y)
{
    double s[5] = {0, 0, 0, 0, 0}, t[3] = {0, 0, 0};
    for (std::size_t k = 0; k < u.size(); ++k) {
        double power = 1.0;
        for (int p = 0; p < 5; ++p) {
            s[p] += power;
            if (p < 3)
                t[p] += power * y[k];
            power *= u[k];
        }
    }
    double m[3][4] = {{s[0], s[1], s[2], t[0]}, {s[1], s[2], s[3], t[1]}, {s[2], s[3], s[4], t[2]}};
    for (int col = 0; col < 3; ++col) {
        int pivot = col;
        for (int r = col + 1; r < 3; ++r)
            if (std::fabs(m[r][col]) > std::fabs(m[pivot][col]))
                pivot = r;
        for (int c = 0; c < 4; ++c)
            std::swap(m[col][c], m[pivot][c]);
        for (int r = 0; r < 3; ++r) {
            if (r == col || m[col][col] == 0.0)
                continue;
            double factor = m[r][col] / m[col][col];
            for (int c = col; c < 4; ++c)
                m[r][c] -= factor * m[col][c];
        }
    }
    return {m[0][3] / m[0][0], m[1][3] / m[1][1], m[2][3] / m[2][2]};
}

}  // namespace

Bandwidth bandwidth_fit(const std::vector<double>& frequency_hz, const std::vector<double>& magnitude)
{
    Bandwidth result;
    std::size_t count = frequency_hz.size();
    if (count < 3 || magnitude.size() != count)
        return result;
    std::vector<double> u(count), db(count);
    for (std::size_t k = 0; k < count; ++k) {
        if (!(frequency_hz[k] > 0.0) || !(magnitude[k] > 0.0) || (k > 0 && frequency_hz[k] <= frequency_hz[k - 1]))
            return result;
        u[k]  = std::log10(frequency_hz[k]);
        db[k] = 20.0 * std::log10(magnitude[k]);
    }

    // -3 dB: the last fall through -3 dB, from the points on either side
    std::size_t below = count;
    for (std::size_t k = count - 1; k > 0; --k)
        if (db[k] < -3.0 && db[k - 1] >= -3.0) {
            below = k;
            break;
        }
    if (below == count)
        return result;
    std::size_t first = below >= 2 ? below - 2 : 0;
    std::size_t last  = std::min(count - 1, below + 1);
    std::vector<double> fit_u(u.begin() + first, u.begin() + last + 1);
    std::vector<double> fit_db(db.begin() + first, db.begin() + last + 1);
    std::array<double, 3> c = quadratic(fit_u, fit_db);
    double root = u[below - 1] + (-3.0 - db[below - 1]) * (u[below] - u[below - 1]) / (db[below] - db[below - 1]);
    for (int iteration = 0; iteration < 20; ++iteration) {
        double value = c[0] + c[1] * root + c[2] * root * root + 3.0;
        double slope = c[1] + 2.0 * c[2] * root;
        if (slope == 0.0)
            break;
        root -= value / slope;
    }
    if (!(root >= u[below - 1] - 1e-9 && root <= u[below] + 1e-9))
        root = u[below - 1] + (-3.0 - db[below - 1]) * (u[below] - u[below - 1]) / (db[below] - db[below - 1]);
    result.bandwidth_hz = std::pow(10.0, root);

    // peaking: the vertex of a quadratic through the highest point and its neighbours
    std::size_t top = worst_index(db);
    if (top == 0 || top + 1 == count)
        return result;
    result.peaking_db = std::max(0.0, db[top]);
    result.peak_hz    = frequency_hz[top];
    if (top > 0 && top + 1 < count && db[top] > 0.0) {
        std::array<double, 3> p = quadratic({u[top - 1], u[top], u[top + 1]}, {db[top - 1], db[top], db[top + 1]});
        if (p[2] < 0.0) {
            double vertex = -p[1] / (2.0 * p[2]);
            if (vertex > u[top - 1] && vertex < u[top + 1]) {
                result.peaking_db = std::max(result.peaking_db, p[0] + p[1] * vertex + p[2] * vertex * vertex);
                result.peak_hz    = std::pow(10.0, vertex);
            }
        }
    }
    result.valid = true;
    return result;
}

std::complex<double> tone_amplitude(const std::vector<double>& x, double sample_hz, double frequency_hz)
{
    std::size_t count = x.size();
    std::complex<double> sum = 0.0;
    double weight = 0.0;
    for (std::size_t k = 0; k < count; ++k) {
        double window = 0.5 - 0.5 * std::cos(2.0 * M_PI * (k + 0.5) / count);
        double angle  = -2.0 * M_PI * frequency_hz * k / sample_hz;
        sum    += window * x[k] * std::complex<double>(std::cos(angle), std::sin(angle));
        weight += window;
    }
    return 2.0 * sum / weight;
}

// ----------------------------------------------------------------------------
// Spur read from edge times
// ----------------------------------------------------------------------------

std::vector<double> read_edges(const std::string& path)
{
    std::ifstream input(path);
    if (!input)
        throw std::runtime_error(path + ": cannot open the edge file");
    std::vector<double> edges;
    std::string text;
    int line = 0;
    while (std::getline(input, text)) {
        ++line;
        std::size_t hash = text.find('#');
        if (hash != std::string::npos)
            text.erase(hash);
        std::istringstream fields(text);
        std::string word;
        if (!(fields >> word))
            continue;
        std::string extra;
        if (fields >> extra)
            throw std::runtime_error(path + ":" + std::to_string(line) + ": one edge time a line");
        char* end = nullptr;
        errno = 0;
        double value = std::strtod(word.c_str(), &end);
        if (end == word.c_str() || *end != '\0' || errno == ERANGE || !std::isfinite(value))
            throw std::runtime_error(path + ":" + std::to_string(line) + ": not a time: '" + word + "'");
        if (!edges.empty() && value <= edges.back())
            throw std::runtime_error(path + ":" + std::to_string(line) + ": edge times must rise");
        edges.push_back(value);
    }
    return edges;
}

Spur spur_read(const std::vector<double>& edges_s, double f_ref_hz)
{
    if (!(f_ref_hz > 0.0))
        throw std::runtime_error("the reference frequency must be positive");
    for (std::size_t k = 1; k < edges_s.size(); ++k)
        if (!(edges_s[k] > edges_s[k - 1]))
            throw std::runtime_error("edge times must rise");

    // whole reference cycles only
    Spur spur;
    if (edges_s.size() < 16)
        throw std::runtime_error("too few edges for a spur read");
    double span = edges_s.back() - edges_s.front();
    spur.reference_cycles = static_cast<int>(std::floor(span * f_ref_hz + 1e-9));
    if (spur.reference_cycles < 8)
        throw std::runtime_error("the edges span fewer than 8 reference cycles");
    double end = edges_s.front() + spur.reference_cycles / f_ref_hz;
    std::vector<double> edges;
    for (double edge : edges_s)
        if (edge <= end + 1e-15)
            edges.push_back(edge);
    spur.edges = static_cast<int>(edges.size());

    // deviation from the straight line of the edges
    double n = edges.size(), sum_k = 0, sum_t = 0, sum_kk = 0, sum_kt = 0;
    for (std::size_t k = 0; k < edges.size(); ++k) {
        double dt = edges[k] - edges.front();
        sum_k  += k;
        sum_t  += dt;
        sum_kk += static_cast<double>(k) * k;
        sum_kt += k * dt;
    }
    double period = (n * sum_kt - sum_k * sum_t) / (n * sum_kk - sum_k * sum_k);
    double offset = (sum_t - period * sum_k) / n;
    spur.carrier_hz = 1.0 / period;

    // Blackman-Harris window in time over the whole reference cycles
    const double a[4] = {0.35875, 0.48829, 0.14128, 0.01168};
    for (int harmonic = 1; harmonic <= 4; ++harmonic) {
        std::complex<double> sum = 0.0;
        double weight = 0.0;
        for (std::size_t k = 0; k < edges.size(); ++k) {
            double dt       = edges[k] - edges.front();
            double deviation = dt - (offset + period * k);
            double position = dt / (end - edges.front());
            double window   = a[0] - a[1] * std::cos(2 * M_PI * position) + a[2] * std::cos(4 * M_PI * position) -
                              a[3] * std::cos(6 * M_PI * position);
            double angle    = -2.0 * M_PI * harmonic * f_ref_hz * dt;
            sum    += window * deviation * std::complex<double>(std::cos(angle), std::sin(angle));
            weight += window;
        }
        double amplitude = 2.0 * std::abs(sum) / weight;
        double beta      = 2.0 * M_PI * spur.carrier_hz * amplitude;
        spur.harmonic_dbc[harmonic - 1] = 20.0 * std::log10(std::max(beta / 2.0, 1e-30));
    }
    std::vector<double> levels(spur.harmonic_dbc.begin(), spur.harmonic_dbc.end());
    spur.reference_spur_dbc = levels[worst_index(levels)];
    return spur;
}

// ----------------------------------------------------------------------------
// Jitter
// ----------------------------------------------------------------------------

namespace {

void fft(std::vector<std::complex<double>>& data)
{
    std::size_t count = data.size();
    for (std::size_t i = 1, j = 0; i < count; ++i) {
        std::size_t bit = count >> 1;
        for (; j & bit; bit >>= 1)
            j ^= bit;
        j ^= bit;
        if (i < j)
            std::swap(data[i], data[j]);
    }
    for (std::size_t length = 2; length <= count; length <<= 1) {
        double angle = -2.0 * M_PI / length;
        std::complex<double> step(std::cos(angle), std::sin(angle));
        for (std::size_t start = 0; start < count; start += length) {
            std::complex<double> twiddle = 1.0;
            for (std::size_t k = 0; k < length / 2; ++k) {
                std::complex<double> even = data[start + k];
                std::complex<double> odd  = data[start + k + length / 2] * twiddle;
                data[start + k]              = even + odd;
                data[start + k + length / 2] = even - odd;
                twiddle *= step;
            }
        }
    }
}

}  // namespace

Spectrum time_error_spectrum(const std::vector<double>& x, double sample_hz, std::size_t segment)
{
    if (segment < 16 || (segment & (segment - 1)) != 0)
        throw std::runtime_error("the spectrum segment must be a power of two");
    if (x.size() < segment)
        throw std::runtime_error("the record is shorter than one spectrum segment");

    Spectrum spectrum;
    spectrum.resolution_hz = sample_hz / segment;
    spectrum.density.assign(segment / 2 + 1, 0.0);
    std::vector<double> window(segment);
    double power = 0.0;
    for (std::size_t k = 0; k < segment; ++k) {
        window[k] = 0.5 - 0.5 * std::cos(2.0 * M_PI * k / segment);
        power += window[k] * window[k];
    }

    int segments = 0;
    std::vector<std::complex<double>> data(segment);
    for (std::size_t start = 0; start + segment <= x.size(); start += segment / 2) {
        // remove the segment's straight line
        double n = segment, sum_k = 0, sum_x = 0, sum_kk = 0, sum_kx = 0;
        for (std::size_t k = 0; k < segment; ++k) {
            sum_k  += k;
            sum_x  += x[start + k];
            sum_kk += static_cast<double>(k) * k;
            sum_kx += k * x[start + k];
        }
        double slope  = (n * sum_kx - sum_k * sum_x) / (n * sum_kk - sum_k * sum_k);
        double offset = (sum_x - slope * sum_k) / n;
        for (std::size_t k = 0; k < segment; ++k)
            data[k] = window[k] * (x[start + k] - offset - slope * k);
        fft(data);
        for (std::size_t k = 1; k < segment / 2; ++k)
            spectrum.density[k] += 2.0 * std::norm(data[k]) / (sample_hz * power);
        ++segments;
    }
    for (double& value : spectrum.density)
        value /= segments;
    spectrum.segments = segments;
    return spectrum;
}

double integrated_rms(const Spectrum& spectrum, double low_hz, double high_hz)
{
    double nyquist = spectrum.resolution_hz * (spectrum.density.size() - 1);
    if (!(low_hz > 0.0) || !(high_hz > low_hz) || high_hz > nyquist)
        throw std::runtime_error("integration band outside the spectrum");
    if (low_hz < 2.0 * spectrum.resolution_hz)
        throw std::runtime_error("the record is too short to resolve the low end of the band");
    double sum = 0.0;
    for (std::size_t k = 1; k < spectrum.density.size(); ++k) {
        double f = k * spectrum.resolution_hz;
        if (f >= low_hz && f <= high_hz)
            sum += spectrum.density[k] * spectrum.resolution_hz;
    }
    return std::sqrt(sum);
}

IdleTone idle_tone(const Spectrum& spectrum, double low_hz, double high_hz, std::size_t half_width)
{
    if (spectrum.segments < kIdleToneSegments)
        throw std::runtime_error("the idle tone needs a Welch spectrum of " + std::to_string(kIdleToneSegments) +
                                 " segments or more, got " + std::to_string(spectrum.segments));
    double nyquist = spectrum.resolution_hz * (spectrum.density.size() - 1);
    if (!(low_hz > 0.0) || !(high_hz > low_hz) || high_hz > nyquist)
        throw std::runtime_error("idle tone band outside the spectrum");
    if (low_hz < 2.0 * spectrum.resolution_hz)
        throw std::runtime_error("the record is too short to resolve the low end of the idle tone band");
    if (half_width < 4)
        throw std::runtime_error("the local median needs 4 bins or more on each side");

    // bins 1 to the last below Nyquist hold the spectrum
    std::size_t first = static_cast<std::size_t>(std::ceil(low_hz / spectrum.resolution_hz));
    std::size_t last  = static_cast<std::size_t>(std::floor(high_hz / spectrum.resolution_hz));
    std::size_t top   = spectrum.density.size() - 2;
    IdleTone tone;
    tone.level_db = -INFINITY;
    std::vector<double> local;
    for (std::size_t k = first; k <= last; ++k) {
        std::size_t begin = k > half_width ? k - half_width : 1;
        std::size_t end   = std::min(top, k + half_width);
        local.assign(spectrum.density.begin() + begin, spectrum.density.begin() + end + 1);
        std::nth_element(local.begin(), local.begin() + local.size() / 2, local.end());
        double median = local[local.size() / 2];
        if (!(median > 0.0))
            throw std::runtime_error("the spectrum has no floor around " + std::to_string(k * spectrum.resolution_hz) +
                                     " Hz");
        double level = 10.0 * std::log10(spectrum.density[k] / median);
        if (level > tone.level_db) {
            tone.level_db     = level;
            tone.frequency_hz = k * spectrum.resolution_hz;
        }
    }
    return tone;
}

// ============================================================================
// fit_file.cpp   Strict reader of the corner fit file
// ============================================================================

#include "fit_file.h"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>

namespace {

[[noreturn]] void fail(const std::string& path, int line, const std::string& message)
{
    std::ostringstream text;
    text << path;
    if (line > 0)
        text << ":" << line;
    text << ": " << message;
    throw std::runtime_error(text.str());
}

double parse_number(const std::string& path, int line, const std::string& word)
{
    const char* begin = word.c_str();
    char*       end   = nullptr;
    errno = 0;
    double value = std::strtod(begin, &end);
    if (end == begin || *end != '\0' || errno == ERANGE || !std::isfinite(value))
        fail(path, line, "not a number: '" + word + "'");
    return value;
}

int parse_code(const std::string& path, int line, const std::string& word,
               const char* name, int lowest, int highest)
{
    const char* begin = word.c_str();
    char*       end   = nullptr;
    errno = 0;
    long value = std::strtol(begin, &end, 10);
    if (end == begin || *end != '\0' || errno == ERANGE)
        fail(path, line, std::string("not an integer ") + name + ": '" + word + "'");
    if (value < lowest || value > highest)
        fail(path, line, std::string(name) + " " + word + " outside " + std::to_string(lowest) +
                         " to " + std::to_string(highest));
    return static_cast<int>(value);
}

}  // namespace

FitFile read_fit_file(const std::string& path)
{
    std::ifstream input(path);
    if (!input)
        fail(path, 0, "cannot open the fit file");

    FitFile fit;
    fit.path = path;

    const std::map<std::string, double FitFile::*> scalars = {
        {"f_ref_hz",         &FitFile::f_ref_hz},
        {"ref_jitter_s",     &FitFile::ref_jitter_s},
        {"ring_fm_white",    &FitFile::ring_fm_white},
        {"ring_fm_flicker",  &FitFile::ring_fm_flicker},
        {"bias_rel_white",   &FitFile::bias_rel_white},
        {"bias_rel_flicker", &FitFile::bias_rel_flicker},
        {"bias_sensitivity", &FitFile::bias_sensitivity},
        {"dtc_jitter_s",     &FitFile::dtc_jitter_s},
    };
    std::set<std::string> seen;

    std::string text;
    int         line = 0;
    while (std::getline(input, text)) {
        ++line;
        std::size_t hash = text.find('#');
        if (hash != std::string::npos)
            text.erase(hash);
        std::istringstream fields(text);
        std::string key;
        if (!(fields >> key))
            continue;
        std::vector<std::string> words;
        for (std::string word; fields >> word;)
            words.push_back(word);

        // dco points
        if (key == "dco") {
            if (words.size() != 7)
                fail(path, line, "dco needs 7 values (wide mid narrow fine gain dither_ones f_hz), got " +
                                 std::to_string(words.size()));
            DcoPoint point;
            point.wide        = parse_code(path, line, words[0], "wide", 0, 7);
            point.mid         = parse_code(path, line, words[1], "mid", 0, 15);
            point.narrow      = parse_code(path, line, words[2], "narrow", 0, 15);
            point.fine        = parse_code(path, line, words[3], "fine", 0, 63);
            point.gain        = parse_code(path, line, words[4], "gain", 0, 31);
            point.dither_ones = parse_code(path, line, words[5], "dither_ones", 0, 3);
            point.f_hz        = parse_number(path, line, words[6]);
            point.line        = line;
            if (point.f_hz <= 0.0)
                fail(path, line, "dco frequency must be positive");
            fit.dco.push_back(point);
            continue;
        }

        // dtc delays, one line per measured span code
        if (key == "dtc_delay_s") {
            if (words.size() != 1 + kDtcCodes)
                fail(path, line, "dtc_delay_s needs a span code and " + std::to_string(kDtcCodes) +
                                 " delays, got " + std::to_string(words.size()) + " values");
            DtcLine dtc;
            dtc.span = parse_code(path, line, words[0], "span", 0, 15);
            dtc.line = line;
            for (int k = 0; k < kDtcCodes; ++k)
                dtc.delay_s[k] = parse_number(path, line, words[1 + k]);
            if (!(dtc.delay_s[0] > 0.0))
                fail(path, line, "dtc delays must be positive");
            for (int k = 1; k < kDtcCodes; ++k)
                if (!(dtc.delay_s[k] > dtc.delay_s[k - 1]))
                    fail(path, line, "dtc delays must rise with the dither code");
            for (const DtcLine& other : fit.dtc)
                if (other.span == dtc.span)
                    fail(path, line, "dtc_delay_s for span " + words[0] + " given twice");
            fit.dtc.push_back(dtc);
            continue;
        }

        if (seen.count(key))
            fail(path, line, "'" + key + "' given twice");

        // single values
        if (key == "corner") {
            if (words.size() != 1)
                fail(path, line, "corner takes one name");
            fit.corner = words[0];
        } else if (key == "tdc_phase_ui") {
            if (words.size() != kTdcPhases)
                fail(path, line, "tdc_phase_ui needs " + std::to_string(kTdcPhases) + " values, got " +
                                 std::to_string(words.size()));
            for (int k = 0; k < kTdcPhases; ++k)
                fit.tdc_phase_ui[k] = parse_number(path, line, words[k]);
            if (fit.tdc_phase_ui[0] != 0.0)
                fail(path, line, "the first TDC phase must be 0");
            for (int k = 1; k < kTdcPhases; ++k)
                if (!(fit.tdc_phase_ui[k] > fit.tdc_phase_ui[k - 1]) || fit.tdc_phase_ui[k] >= 1.0)
                    fail(path, line, "TDC phases must rise from 0 and stay below 1 UI");
        } else if (scalars.count(key)) {
            if (words.size() != 1)
                fail(path, line, "'" + key + "' takes one value");
            fit.*scalars.at(key) = parse_number(path, line, words[0]);
        } else {
            fail(path, line, "unknown key '" + key + "'");
        }
        seen.insert(key);
    }

    // required keys and ranges
    for (const char* key : {"corner", "f_ref_hz", "tdc_phase_ui", "ref_jitter_s", "ring_fm_white",
                            "ring_fm_flicker", "bias_rel_white", "bias_rel_flicker", "bias_sensitivity"})
        if (!seen.count(key))
            fail(path, 0, std::string("missing key '") + key + "'");
    if (fit.dco.empty())
        fail(path, 0, "no dco points");
    if (fit.f_ref_hz <= 0.0)
        fail(path, 0, "f_ref_hz must be positive");
    for (double value : {fit.ref_jitter_s, fit.ring_fm_white, fit.ring_fm_flicker, fit.bias_rel_white,
                         fit.bias_rel_flicker})
        if (value < 0.0)
            fail(path, 0, "noise figures cannot be negative");
    if (seen.count("dtc_jitter_s") && fit.dtc_jitter_s < 0.0)
        fail(path, 0, "noise figures cannot be negative");

    // span per dither code rises with the span code
    std::sort(fit.dtc.begin(), fit.dtc.end(), [](const DtcLine& a, const DtcLine& b) { return a.span < b.span; });
    for (std::size_t k = 1; k < fit.dtc.size(); ++k)
        if (!(fit.dtc_span(fit.dtc[k].span) > fit.dtc_span(fit.dtc[k - 1].span)))
            fail(path, fit.dtc[k].line, "the dtc span must rise with the span code");
    return fit;
}

// ----------------------------------------------------------------------------
// dtc
// ----------------------------------------------------------------------------

void FitFile::require_dtc() const
{
    if (dtc.empty())
        fail(path, 0, "no dtc_delay_s lines: the dtc's measured delays are needed here");
    if (dtc.size() < 2)
        fail(path, 0, "one dtc_delay_s line: two span codes or more are needed to follow the span trim");
    if (dtc_jitter_s < 0.0)
        fail(path, 0, "missing key 'dtc_jitter_s'");
}

double FitFile::dtc_delay(int code, double span) const
{
    if (dtc.size() < 2)
        throw std::logic_error("dtc delay asked of a fit file without two dtc lines");
    std::size_t upper = 1;
    while (upper + 1 < dtc.size() && dtc[upper].span < span)
        ++upper;
    const DtcLine& a = dtc[upper - 1];
    const DtcLine& b = dtc[upper];
    double share = (span - a.span) / (b.span - a.span);
    return a.delay_s[code] + share * (b.delay_s[code] - a.delay_s[code]);
}

double FitFile::dtc_span(double span) const
{
    return (dtc_delay(kDtcCodes - 1, span) - dtc_delay(0, span)) * kDtcCodes / (kDtcCodes - 1);
}

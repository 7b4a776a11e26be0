// ============================================================================
// lock_trace.cpp   Traced lock run of the logic around the model
// ============================================================================

#include "loop.h"
#include "tables.h"

#include <verilated.h>
#include <verilated_vcd_c.h>

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <ctime>
#include <exception>
#include <iostream>
#include <memory>
#include <string>

namespace {

constexpr long kRunLimit = 20000;   // 80 us of reference cycles

struct Options {
    std::string fit;
    std::string vcd;
    int         n      = 16;
    long        window = 2048;
};

Options parse(int argc, char** argv)
{
    Options options;
    for (int k = 1; k < argc; ++k) {
        std::string word = argv[k];
        if (k + 1 >= argc)
            throw std::runtime_error("missing value after " + word);
        std::string value = argv[++k];
        if (word == "--fit")
            options.fit = value;
        else if (word == "--vcd")
            options.vcd = value;
        else if (word == "--n")
            options.n = std::stoi(value);
        else if (word == "--window")
            options.window = std::stol(value);
        else
            throw std::runtime_error("unknown option " + word);
    }
    if (options.fit.empty() || options.vcd.empty())
        throw std::runtime_error("usage: lock_trace --fit FIT_FILE --vcd FILE [--n N] [--window CYCLES]");
    if (options.n < 12 || options.n > 16 || options.window < 1)
        throw std::runtime_error("N must be 12 to 16 and the window at least one cycle");
    return options;
}

bool locked(LogicLoop& loop)
{
    return loop.read(reg::status) >> reg::locked_bit & 1;
}

int run(const Options& options)
{
    auto table = read_table(options.fit);

    // same settings as the logic bench's cold start
    LoopSettings settings;
    settings.fit             = &table->fit;
    settings.law             = &table->law;
    settings.seed            = 1;
    settings.n               = options.n;
    settings.noise.ring      = true;
    settings.noise.bias      = true;
    settings.noise.reference = true;
    LogicLoop loop(settings);

    // The loop's controller sets the thread's context as it is built, and the
    // gain decoder's own context is built earlier, when the table is read.
    VerilatedContext* context = Verilated::threadContextp();
    context->traceEverOn(true);

    // cold start
    loop.hold_reset(4);
    long release = loop.cycles() - 2;
    loop.write(reg::divide, options.n);
    long cycles = 0;
    while (!locked(loop) && cycles < kRunLimit) {
        loop.cycle();
        ++cycles;
    }
    double f_ref   = table->fit.f_ref_hz;
    double lock_us = (loop.cycles() - release) / f_ref * 1e6;
    if (!locked(loop)) {
        std::cout << "FAIL lock_trace no lock in " << kRunLimit / f_ref * 1e6 << " us\n";
        return 1;
    }

    // Values are sampled once a cycle, after the falling edge, at the
    // cycle's rising-edge time.
    auto vcd = std::make_unique<VerilatedVcdC>();
    context->trace(vcd.get(), 99);
    vcd->open(options.vcd.c_str());
    if (!vcd->isOpen()) {
        std::cout << "FAIL lock_trace cannot open " << options.vcd << "\n";
        return 1;
    }
    double   tick   = std::pow(10.0, context->timeprecision());
    uint64_t period = std::llround(1.0 / f_ref / tick);
    long     first  = loop.cycles();
    long     held   = 0;
    double   start  = loop.ring.phase();
    vcd->dump(0);
    for (long k = 1; k <= options.window; ++k) {
        loop.cycle();
        held += locked(loop);
        vcd->dump(static_cast<uint64_t>(loop.cycles() - first) * period);
    }
    vcd->close();

    long counted  = static_cast<long>(std::floor(loop.ring.phase()) - std::floor(start));
    long expected = options.n * options.window;
    std::cout << "# lock_trace: fit " << options.fit << ", N = " << options.n << ", seed 1, locked after "
              << lock_us << " us, window of " << options.window << " reference cycles from cycle " << first
              << ", lock flag held in " << held << " of them, " << counted << " ring cycles counted against "
              << expected << "\n";
    std::cout << "lock_time_us = " << lock_us << "\n";
    std::cout << "trace_window_cycles = " << options.window << "\n";
    std::cout << "trace_window_start_cycle = " << first << "\n";
    if (held != options.window || std::labs(counted - expected) > 2) {
        std::cout << "FAIL lock_trace lock not held over the window\n";
        return 1;
    }
    return 0;
}

}  // namespace

int main(int argc, char** argv)
{
    try {
        int status = run(parse(argc, argv));
        std::cout << "lock_trace_cpu_s = " << static_cast<double>(std::clock()) / CLOCKS_PER_SEC << "\n";
        return status;
    } catch (const std::exception& error) {
        std::cout << "FAIL lock_trace " << error.what() << "\n";
        return 2;
    }
}

// Step clock and step bound of the training testbench
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <memory>

#include "Vtrain.h"
#include "verilated.h"

namespace {

// One model step is UI/16 at 12.8 Gb/s, 4.8828125 ps, so a microsecond is exactly 204800 steps
constexpr long long STEPS_PER_US = 204800;
constexpr long long DEFAULT_MAX_US = 100;

bool max_steps(VerilatedContext &context, long long &steps)
{
    const char *match = context.commandArgsPlusMatch("max_us=");
    long long limit_us = DEFAULT_MAX_US;

    if (match[0]) {
        char *end = nullptr;
        limit_us = std::strtoll(match + std::strlen("+max_us="), &end, 10);
        if (*end != '\0' || limit_us <= 0) {
            std::fprintf(stderr, "Vtrain: bad plusarg %s\n", match);
            return false;
        }
    }
    steps = limit_us * STEPS_PER_US;
    return true;
}

}  // namespace

int main(int argc, char **argv)
{
    // Whole lines only, so a run that aborts never leaves half a line for the bench to parse
    std::setvbuf(stdout, nullptr, _IOLBF, 0);

    auto context = std::make_unique<VerilatedContext>();
    context->commandArgs(argc, argv);
    context->quiet(true);

    long long limit = 0;
    if (!max_steps(*context, limit))
        return 2;

    auto top = std::make_unique<Vtrain>(context.get());
    long long steps = 0;

    top->step_clk = 0;
    top->eval();
    while (!top->finished && !context->gotFinish()) {
        if (steps >= limit) {
            std::fflush(stdout);
            std::fprintf(stderr, "Vtrain: step bound of %lld steps reached before the run ended\n", limit);
            top->final();
            return 3;
        }
        top->step_clk = 1;
        top->eval();
        context->timeInc(1);
        top->step_clk = 0;
        top->eval();
        context->timeInc(1);
        steps++;
    }

    top->final();
    std::fflush(stdout);
    if (context->gotFinish()) {
        std::fprintf(stderr, "Vtrain: $finish inside the design\n");
        return 2;
    }
    return top->exit_code;
}

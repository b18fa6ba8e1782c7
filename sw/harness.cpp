// Verilator harness of the bring-up code: rudnel_model with pclk, the resets and APB driven from here.
//
// Time moves only when the bring-up code asks it to, through the timing scheduler, and stops at a
// fixed amount of simulated time. The process exits with the bring-up code's exit code, or with
// MODEL_ASSERTIONS when the model counted a failed assertion.

#include <algorithm>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <cstring>

#include "Vrudnel_model.h"
#include "verilated.h"

#include "bringup.h"
#include "rudnel_regs.h"

namespace {

constexpr uint64_t PCLK_HALF_NS = 10;       // 50 MHz
constexpr uint64_t RESET_AT_NS = 1;
constexpr uint64_t RESET_RELEASE_NS = 100;
constexpr uint64_t LIMIT_NS = 1000000;      // far beyond the longest run of bounded polls
constexpr int WAIT_STATES_MAX = 16;

VerilatedContext *context;
Vrudnel_model *top;
uint64_t ticks_per_ns;
uint64_t next_edge;

void report_and_exit(int code, const char *why)
{
    if (why) std::printf("harness: error: %s\n", why);
    int assertions = top->failures;
    top->final();
    std::printf("harness: model assertions %d\n", assertions);
    if (assertions != 0 && code != BRINGUP_HARNESS_ERROR) code = BRINGUP_MODEL_ASSERTIONS;
    std::printf("harness: exit %d (%s) at %.3f us simulated\n", code, bringup_exit_name(code),
                static_cast<double>(context->time()) / ticks_per_ns / 1e3);
    std::fflush(stdout);
    delete top;
    std::exit(code);
}

void evaluate()
{
    top->eval();
    if (context->gotFinish()) report_and_exit(BRINGUP_HARNESS_ERROR, "the model finished on its own");
}

// every model event up to t, toggling pclk on the way
void advance_to(uint64_t t)
{
    if (t > LIMIT_NS * ticks_per_ns) report_and_exit(BRINGUP_HARNESS_ERROR, "simulated-time limit reached");
    for (;;) {
        uint64_t stop = std::min(t, next_edge);
        while (top->eventsPending() && top->nextTimeSlot() < stop) {
            context->time(top->nextTimeSlot());
            evaluate();
        }
        context->time(stop);
        if (stop == next_edge) {
            top->pclk = !top->pclk;
            next_edge += PCLK_HALF_NS * ticks_per_ns;
        }
        evaluate();
        if (stop == t) return;
    }
}

void pclk_edge(bool rising)
{
    do advance_to(next_edge);
    while (top->pclk != rising);
}

// setup phase from a falling edge, access phase from the next; signals settle before the rising edge
int transfer(bool write, uint32_t address, uint32_t data, uint32_t *read_data)
{
    pclk_edge(false);
    top->psel = 1;
    top->penable = 0;
    top->pwrite = write;
    top->paddr = address & 0xFF;
    top->pwdata = write ? data : 0;
    evaluate();

    pclk_edge(false);
    top->penable = 1;
    evaluate();
    for (int waits = 0; !top->pready; waits++) {
        if (waits == WAIT_STATES_MAX) report_and_exit(BRINGUP_HARNESS_ERROR, "pready stayed low");
        pclk_edge(true);
        pclk_edge(false);
    }
    int error = top->pslverr;
    if (read_data) *read_data = top->prdata;

    pclk_edge(true);
    pclk_edge(false);
    top->psel = 0;
    top->penable = 0;
    top->pwrite = 0;
    evaluate();
    return error;
}

}  // namespace

extern "C" int apb_write(uint32_t address, uint32_t data)
{
    return transfer(true, address, data, nullptr);
}

extern "C" int apb_read(uint32_t address, uint32_t *data)
{
    return transfer(false, address, 0, data);
}

extern "C" void wait_ns(uint32_t ns)
{
    advance_to(context->time() + static_cast<uint64_t>(ns) * ticks_per_ns);
}

extern "C" uint64_t time_ns(void)
{
    return context->time() / ticks_per_ns;
}

int main(int argc, char **argv)
{
    context = new VerilatedContext;
    context->commandArgs(argc, argv);
    top = new Vrudnel_model{context};

    int precision = context->timeprecision();
    if (precision > -9) {
        std::printf("harness: error: time precision 1e%d s is coarser than 1 ns\n", precision);
        return BRINGUP_HARNESS_ERROR;
    }
    ticks_per_ns = 1;
    for (int i = precision; i < -9; i++) ticks_per_ns *= 10;
    next_edge = PCLK_HALF_NS * ticks_per_ns;

    uint32_t frac = RUDNEL_FRAC_RESET;
    const char *match = context->commandArgsPlusMatch("frac=");
    if (match && *match) {
        char *end;
        unsigned long value = std::strtoul(match + std::strlen("+frac="), &end, 10);
        if (*end != '\0' || value > 0xFFFF) {
            std::printf("harness: error: cannot read %s\n", match);
            return BRINGUP_HARNESS_ERROR;
        }
        frac = static_cast<uint32_t>(value);
    }

    // reset with an edge, which two-state flops need
    top->pclk = 0;
    top->presetn = 1;
    top->rst_n = 1;
    top->psel = 0;
    top->penable = 0;
    top->pwrite = 0;
    top->paddr = 0;
    top->pwdata = 0;
    evaluate();
    advance_to(RESET_AT_NS * ticks_per_ns);
    top->presetn = 0;
    top->rst_n = 0;
    evaluate();
    advance_to(RESET_RELEASE_NS * ticks_per_ns);
    top->presetn = 1;
    top->rst_n = 1;
    evaluate();

    // the register block leaves reset through its own synchroniser
    for (int i = 0; i < 4; i++) pclk_edge(true);

    report_and_exit(rudnel_bringup(frac), nullptr);
}

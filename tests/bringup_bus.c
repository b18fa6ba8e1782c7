/* Scripted register block under sw/bringup.c: STATUS follows a table of times after CTRL.EN */

#include <stdio.h>
#include <string.h>

#include "bringup.h"
#include "rudnel_regs.h"

#define ACCESS_NS 60
#define STATUS_WORD(state, bits) ((uint32_t)(state) << 4 | (bits))
#define FAILS(n) ((uint32_t)(n) << 8)
#define END {0, 0xFFFFFFFFu}

struct step {
    uint64_t from_ns;
    uint32_t status;
};

struct scenario {
    const char *name;
    struct step steps[10];
    int takes_illegal;
    int refusal_changes;
    int refuses_ctrl;
    int frac_offset;
};

#define START {0, STATUS_WORD(RUDNEL_STATE_OFF, 0)}, {500, STATUS_WORD(RUDNEL_STATE_BIAS, 0)}, \
    {1500, STATUS_WORD(RUDNEL_STATE_VCO, 0)}, {1800, STATUS_WORD(RUDNEL_STATE_SEARCH, 0)}
#define SEARCHED START, {5400, STATUS_WORD(RUDNEL_STATE_WAIT, 0)}
#define LOCKS SEARCHED, {13000, STATUS_WORD(RUDNEL_STATE_LOCKED, RUDNEL_STATUS_LOCKED)}

static const struct scenario scenarios[] = {
    {"lock", {LOCKS, END}, 0, 0, 0, 0},
    {"lock_fail", {SEARCHED, {25000, STATUS_WORD(RUDNEL_STATE_WAIT, FAILS(1))},
                   {50000, STATUS_WORD(RUDNEL_STATE_WAIT, FAILS(2))},
                   {75000, STATUS_WORD(RUDNEL_STATE_FAIL, FAILS(2) | RUDNEL_STATUS_LOCK_FAIL)}, END}, 0, 0, 0, 0},
    {"lol", {LOCKS, {30000, STATUS_WORD(RUDNEL_STATE_RESTART, RUDNEL_STATUS_LOL)}, END}, 0, 0, 0, 0},
    {"dtc_range", {LOCKS, {30000, STATUS_WORD(RUDNEL_STATE_LOCKED, RUDNEL_STATUS_LOCKED | RUDNEL_STATUS_DTC_RANGE)},
                   END}, 0, 0, 0, 0},
    {"stuck_bias", {{0, STATUS_WORD(RUDNEL_STATE_OFF, 0)}, {500, STATUS_WORD(RUDNEL_STATE_BIAS, 0)}, END}, 0, 0, 0, 0},
    {"stuck_search", {START, END}, 0, 0, 0, 0},
    {"stuck_wait", {SEARCHED, END}, 0, 0, 0, 0},
    {"undefined_state", {SEARCHED, {8000, STATUS_WORD(12, 0)}, END}, 0, 0, 0, 0},
    {"off_in_lock_wait", {SEARCHED, {8000, STATUS_WORD(RUDNEL_STATE_OFF, 0)}, END}, 0, 0, 0, 0},
    {"dropped_lock", {LOCKS, {30000, STATUS_WORD(RUDNEL_STATE_WAIT, 0)}, END}, 0, 0, 0, 0},
    {"takes_illegal", {LOCKS, END}, 1, 0, 0, 0},
    {"refusal_changes", {LOCKS, END}, 0, 1, 0, 0},
    {"refuses_ctrl", {LOCKS, END}, 0, 0, 1, 0},
    {"readback", {LOCKS, END}, 0, 0, 0, 1},
};

static const struct scenario *run;
static uint64_t now_ns, enabled_at_ns;
static int enabled;
static uint32_t registers[8] = {RUDNEL_CTRL_RELOCK, RUDNEL_FRAC_RESET, 7, RUDNEL_ICP_RESET, RUDNEL_GAIN_RESET,
                                RUDNEL_LMS_RESET, 0, 0};

static int legal(uint32_t address, uint32_t data)
{
    switch (address) {
    case RUDNEL_CTRL:     return data >> 3 == 0;
    case RUDNEL_FRAC:     return data >= RUDNEL_FRAC_MIN && data <= RUDNEL_FRAC_MAX;
    case RUDNEL_BAND:     return data >> 4 == 0;
    case RUDNEL_ICP:      return data >> 3 == 0;
    case RUDNEL_DTC_GAIN: return data >> 15 == 0;
    case RUDNEL_LMS:      return data >> 4 == 0;
    default:              return 0;
    }
}

static uint32_t status(void)
{
    uint32_t word = 0;
    int i;

    if (!enabled)
        return 0;
    for (i = 0; run->steps[i].status != 0xFFFFFFFFu; i++)
        if (now_ns - enabled_at_ns >= run->steps[i].from_ns)
            word = run->steps[i].status;
    return word;
}

int apb_write(uint32_t address, uint32_t data)
{
    int refused = !legal(address, data) || (run->refuses_ctrl && address == RUDNEL_CTRL);

    now_ns += ACCESS_NS;
    if (address % 4 != 0 || address > RUDNEL_STATUS)
        return 1;
    if (refused && !run->takes_illegal) {
        if (run->refusal_changes)
            registers[address / 4] = data;
        return 1;
    }
    registers[address / 4] = data;
    if (address == RUDNEL_CTRL && data & RUDNEL_CTRL_EN && !enabled) {
        enabled = 1;
        enabled_at_ns = now_ns;
    }
    return 0;
}

int apb_read(uint32_t address, uint32_t *data)
{
    now_ns += ACCESS_NS;
    if (address % 4 != 0 || address > RUDNEL_STATUS)
        return 1;
    if (address == RUDNEL_STATUS)
        *data = status();
    else if (address == RUDNEL_DTC_GAIN)
        *data = 0x5980;
    else if (address == RUDNEL_BAND)
        *data = 9u << 18 | 919u << 8 | 8u << 4 | registers[2];
    else if (address == RUDNEL_FRAC)
        *data = registers[1] + (uint32_t)run->frac_offset;
    else
        *data = registers[address / 4];
    return 0;
}

void wait_ns(uint32_t ns)
{
    now_ns += ns;
}

uint64_t time_ns(void)
{
    return now_ns;
}

int main(int argc, char **argv)
{
    size_t i;
    int code;

    for (i = 0; argc == 2 && i < sizeof scenarios / sizeof scenarios[0]; i++)
        if (strcmp(argv[1], scenarios[i].name) == 0)
            run = &scenarios[i];
    if (!run) {
        printf("usage: bringup_bus SCENARIO\n");
        return BRINGUP_HARNESS_ERROR;
    }
    code = rudnel_bringup(RUDNEL_FRAC_RESET);
    printf("harness: model assertions 0\n");
    printf("harness: exit %d (%s) at %.3f us simulated\n", code, bringup_exit_name(code), now_ns / 1e3);
    return code;
}

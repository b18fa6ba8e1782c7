/* Rudnel bring-up: program the loop, start it, follow start-up, band search and lock, then let
 * the LMS trim the DTC gain for a fixed time and report lock, band and gain. Every wait is a
 * bounded number of polls, and every way out has its own exit code (bringup.h). */

#include <stdio.h>

#include "bringup.h"
#include "rudnel_regs.h"

#define POLL_START_NS   100
#define POLLS_START     100     /* BIAS 1 us and VCO 256 ns, with the status lag */
#define POLL_SEARCH_NS  100
#define POLLS_SEARCH    200     /* five counts of 64 reference cycles, about 3.6 us */
#define POLL_LOCK_NS    200
#define POLLS_LOCK      600     /* outlasts three 20 us lock waits with their searches */
#define POLL_LMS_NS     1000
#define POLLS_LMS       64
#define GAIN_AVERAGED   32      /* last polls of the LMS run */

#define STATE_BIT(s) (1u << (s))

struct refusal {
    uint32_t address;
    uint32_t data;
    const char *what;
};

static const struct refusal refusals[] = {
    {RUDNEL_FRAC, RUDNEL_FRAC_MIN - 1, "FRAC one below FRAC_MIN"},
    {RUDNEL_FRAC, RUDNEL_FRAC_MAX + 1, "FRAC one above FRAC_MAX"},
    {RUDNEL_FRAC, 0x10000u | RUDNEL_FRAC_RESET, "FRAC with bit 16 set"},
    {RUDNEL_ICP, RUDNEL_ICP_MAX + 1, "ICP above its field"},
    {RUDNEL_STATUS, 0, "STATUS, which is read only"},
};

static const char *const state_names[] = {
    "OFF", "BIAS", "VCO", "SEARCH", "RELEASE", "WAIT", "LOCKED", "LOST", "FAIL", "RESTART",
};

/* what the result line can tell */
static struct {
    int have_band;
    uint32_t band, c_band, step;
    int have_gain;
    double gain_codes;
    uint32_t gain_last;
} found;

static uint64_t started_ns;

const char *bringup_exit_name(int code)
{
    switch (code) {
    case BRINGUP_LOCKED:           return "LOCKED";
    case BRINGUP_BUS_ERROR:        return "BUS_ERROR";
    case BRINGUP_NOT_REFUSED:      return "NOT_REFUSED";
    case BRINGUP_READBACK:         return "READBACK";
    case BRINGUP_LOCK_FAIL:        return "LOCK_FAIL";
    case BRINGUP_LOSS_OF_LOCK:     return "LOSS_OF_LOCK";
    case BRINGUP_DTC_RANGE:        return "DTC_RANGE";
    case BRINGUP_TIMEOUT_START:    return "TIMEOUT_START";
    case BRINGUP_TIMEOUT_SEARCH:   return "TIMEOUT_SEARCH";
    case BRINGUP_TIMEOUT_LOCK:     return "TIMEOUT_LOCK";
    case BRINGUP_UNEXPECTED_STATE: return "UNEXPECTED_STATE";
    case BRINGUP_MODEL_ASSERTIONS: return "MODEL_ASSERTIONS";
    case BRINGUP_HARNESS_ERROR:    return "HARNESS_ERROR";
    default:                       return "UNKNOWN";
    }
}

static const char *state_name(uint32_t state)
{
    return state < sizeof state_names / sizeof state_names[0] ? state_names[state] : "undefined";
}

static double since_start_us(void)
{
    return (double)(time_ns() - started_ns) / 1e3;
}

static double gain_codes(uint32_t word)
{
    return (double)(word & RUDNEL_GAIN_MASK) / (1u << RUDNEL_GAIN_FRACTION_BITS);
}

static int finish(int code)
{
    printf("result: %s", bringup_exit_name(code));
    if (found.have_band)
        printf(" band=%u c_band=%u step=%u", (unsigned)found.band, (unsigned)found.c_band, (unsigned)found.step);
    if (found.have_gain)
        printf(" gain_codes=%.3f gain_last=0x%04x", found.gain_codes, (unsigned)found.gain_last);
    printf("\n");
    fflush(stdout);
    return code;
}

/* register access */
static int write_register(uint32_t address, uint32_t data, const char *name)
{
    if (apb_write(address, data)) {
        printf("error: write of 0x%x to %s (0x%02x) refused\n", (unsigned)data, name, (unsigned)address);
        return BRINGUP_BUS_ERROR;
    }
    return BRINGUP_LOCKED;
}

static int read_register(uint32_t address, uint32_t *data, const char *name)
{
    if (apb_read(address, data)) {
        printf("error: read of %s (0x%02x) refused\n", name, (unsigned)address);
        return BRINGUP_BUS_ERROR;
    }
    return BRINGUP_LOCKED;
}

static int write_and_check(uint32_t address, uint32_t data, const char *name)
{
    uint32_t back;
    int code;

    code = write_register(address, data, name);
    if (code == BRINGUP_LOCKED)
        code = read_register(address, &back, name);
    if (code != BRINGUP_LOCKED)
        return code;
    if (back != data) {
        printf("error: %s reads 0x%x after writing 0x%x\n", name, (unsigned)back, (unsigned)data);
        return BRINGUP_READBACK;
    }
    printf("bringup: %s = 0x%x\n", name, (unsigned)data);
    return BRINGUP_LOCKED;
}

static int check_refusals(void)
{
    size_t i;

    for (i = 0; i < sizeof refusals / sizeof refusals[0]; i++) {
        const struct refusal *r = &refusals[i];
        uint32_t before, after;
        int code;

        code = read_register(r->address, &before, r->what);
        if (code != BRINGUP_LOCKED)
            return code;
        if (!apb_write(r->address, r->data)) {
            printf("error: write of 0x%x (%s) was taken\n", (unsigned)r->data, r->what);
            return BRINGUP_NOT_REFUSED;
        }
        code = read_register(r->address, &after, r->what);
        if (code != BRINGUP_LOCKED)
            return code;
        if (after != before) {
            printf("error: refused write of 0x%x (%s) moved the register from 0x%x to 0x%x\n", (unsigned)r->data,
                   r->what, (unsigned)before, (unsigned)after);
            return BRINGUP_NOT_REFUSED;
        }
        printf("bringup: refused 0x%x (%s), register still 0x%x\n", (unsigned)r->data, r->what, (unsigned)after);
    }
    return BRINGUP_LOCKED;
}

/* status */
static void print_status(const char *phase, uint32_t status)
{
    printf("bringup: %s: STATUS 0x%03x, state %s, locked %u, lol %u, dtc_range %u, lock_fail %u, timeouts %u, "
           "%.2f us after EN\n", phase, (unsigned)status, state_name(RUDNEL_STATUS_STATE(status)),
           (unsigned)(status & RUDNEL_STATUS_LOCKED ? 1 : 0), (unsigned)(status & RUDNEL_STATUS_LOL ? 1 : 0),
           (unsigned)(status & RUDNEL_STATUS_DTC_RANGE ? 1 : 0), (unsigned)(status & RUDNEL_STATUS_LOCK_FAIL ? 1 : 0),
           (unsigned)RUDNEL_STATUS_FAILS(status), since_start_us());
}

/* error bits and the states that only an error leads to */
static int status_errors(const char *phase, uint32_t status)
{
    uint32_t state = RUDNEL_STATUS_STATE(status);

    if (status & RUDNEL_STATUS_LOCK_FAIL || state == RUDNEL_STATE_FAIL) {
        print_status(phase, status);
        printf("error: LOCK_FAIL: no lock after three lock waits\n");
        return BRINGUP_LOCK_FAIL;
    }
    if (status & RUDNEL_STATUS_DTC_RANGE) {
        print_status(phase, status);
        printf("error: DTC_RANGE: the DTC does not cover one output period\n");
        return BRINGUP_DTC_RANGE;
    }
    if (status & RUDNEL_STATUS_LOL || state == RUDNEL_STATE_LOST) {
        print_status(phase, status);
        printf("error: loss of lock (LOL)\n");
        return BRINGUP_LOSS_OF_LOCK;
    }
    if (state > RUDNEL_STATE_RESTART) {
        print_status(phase, status);
        printf("error: undefined sequencer state %u\n", (unsigned)state);
        return BRINGUP_UNEXPECTED_STATE;
    }
    return BRINGUP_LOCKED;
}

/* poll STATUS until the state is one of done, staying among allowed meanwhile */
static int wait_for(const char *phase, uint32_t allowed, uint32_t done, unsigned polls, uint32_t interval_ns,
                    int timeout_code, uint32_t *status)
{
    unsigned poll;
    unsigned fails_seen = 0;

    for (poll = 0; poll < polls; poll++) {
        uint32_t state;
        int code;

        code = read_register(RUDNEL_STATUS, status, "STATUS");
        if (code == BRINGUP_LOCKED)
            code = status_errors(phase, *status);
        if (code != BRINGUP_LOCKED)
            return code;

        state = RUDNEL_STATUS_STATE(*status);
        if (RUDNEL_STATUS_FAILS(*status) != fails_seen) {
            fails_seen = RUDNEL_STATUS_FAILS(*status);
            printf("bringup: %s: lock wait %u timed out, searching again\n", phase, fails_seen);
        }
        if (done & STATE_BIT(state)) {
            print_status(phase, *status);
            return BRINGUP_LOCKED;
        }
        if (!(allowed & STATE_BIT(state))) {
            print_status(phase, *status);
            printf("error: state %s during %s\n", state_name(state), phase);
            return BRINGUP_UNEXPECTED_STATE;
        }
        wait_ns(interval_ns);
    }
    print_status(phase, *status);
    printf("error: %s not done after %u polls of STATUS\n", phase, polls);
    return timeout_code;
}

/* LMS for a fixed time, with the mean gain of its last polls */
static int run_lms(void)
{
    uint32_t status, gain;
    uint64_t sum = 0;
    uint64_t lms_start_ns = time_ns();
    unsigned poll, averaged = 0;
    int code;

    for (poll = 0; poll < POLLS_LMS; poll++) {
        wait_ns(POLL_LMS_NS);
        code = read_register(RUDNEL_STATUS, &status, "STATUS");
        if (code == BRINGUP_LOCKED)
            code = read_register(RUDNEL_DTC_GAIN, &gain, "DTC_GAIN");
        if (code != BRINGUP_LOCKED)
            return code;
        found.have_gain = 1;
        found.gain_last = gain;
        found.gain_codes = gain_codes(gain);

        code = status_errors("LMS", status);
        if (code != BRINGUP_LOCKED) {
            printf("bringup: DTC gain %.3f codes when it stopped\n", gain_codes(gain));
            return code;
        }
        if (RUDNEL_STATUS_STATE(status) != RUDNEL_STATE_LOCKED || !(status & RUDNEL_STATUS_LOCKED)) {
            print_status("LMS", status);
            printf("error: lock dropped without LOL\n");
            return BRINGUP_UNEXPECTED_STATE;
        }
        if (poll >= POLLS_LMS - GAIN_AVERAGED) {
            sum += gain & RUDNEL_GAIN_MASK;
            averaged++;
        }
    }
    found.gain_codes = (double)sum / averaged / (1u << RUDNEL_GAIN_FRACTION_BITS);
    print_status("LMS", status);
    printf("bringup: LMS ran %.2f us over %u polls; DTC gain %.3f codes per output period (mean of the last %u reads), "
           "last 0x%04x\n", (double)(time_ns() - lms_start_ns) / 1e3, POLLS_LMS, found.gain_codes, averaged,
           (unsigned)found.gain_last);
    return BRINGUP_LOCKED;
}

int rudnel_bringup(uint32_t frac)
{
    uint32_t status, band;
    int code;

    printf("bringup: target F = %u, %.4f GHz\n", (unsigned)frac, 0.125 * (14.0 + frac / 65536.0));

    /* loop settings */
    code = write_and_check(RUDNEL_FRAC, frac, "FRAC");
    if (code == BRINGUP_LOCKED)
        code = check_refusals();
    if (code == BRINGUP_LOCKED)
        code = write_and_check(RUDNEL_ICP, RUDNEL_ICP_RESET, "ICP");
    if (code == BRINGUP_LOCKED)
        code = write_and_check(RUDNEL_LMS, RUDNEL_LMS_RESET, "LMS");

    /* A DTC_GAIN read returns the gain in use, which takes a write only once div runs, so the
     * preset cannot be read back before lock. */
    if (code == BRINGUP_LOCKED)
        code = write_register(RUDNEL_DTC_GAIN, RUDNEL_GAIN_RESET, "DTC_GAIN");
    if (code != BRINGUP_LOCKED)
        return finish(code);
    printf("bringup: DTC_GAIN preset %.3f codes\n", gain_codes(RUDNEL_GAIN_RESET));

    /* start */
    code = write_register(RUDNEL_CTRL, RUDNEL_CTRL_EN | RUDNEL_CTRL_RELOCK, "CTRL");
    if (code != BRINGUP_LOCKED)
        return finish(code);
    started_ns = time_ns();

    code = wait_for("start-up",
                    STATE_BIT(RUDNEL_STATE_OFF) | STATE_BIT(RUDNEL_STATE_BIAS) | STATE_BIT(RUDNEL_STATE_VCO),
                    STATE_BIT(RUDNEL_STATE_SEARCH) | STATE_BIT(RUDNEL_STATE_RELEASE) | STATE_BIT(RUDNEL_STATE_WAIT)
                        | STATE_BIT(RUDNEL_STATE_LOCKED),
                    POLLS_START, POLL_START_NS, BRINGUP_TIMEOUT_START, &status);
    if (code != BRINGUP_LOCKED)
        return finish(code);

    code = wait_for("band search", STATE_BIT(RUDNEL_STATE_SEARCH),
                    STATE_BIT(RUDNEL_STATE_RELEASE) | STATE_BIT(RUDNEL_STATE_WAIT) | STATE_BIT(RUDNEL_STATE_LOCKED),
                    POLLS_SEARCH, POLL_SEARCH_NS, BRINGUP_TIMEOUT_SEARCH, &status);
    if (code == BRINGUP_LOCKED)
        code = read_register(RUDNEL_BAND, &band, "BAND");
    if (code != BRINGUP_LOCKED)
        return finish(code);
    printf("bringup: band search kept band %u (c_band %u, step %u counts)\n", (unsigned)RUDNEL_BAND_IN_USE(band),
           (unsigned)RUDNEL_BAND_C_BAND(band), (unsigned)RUDNEL_BAND_STEP(band));

    /* lock, through the sequencer's own retries */
    code = wait_for("lock",
                    STATE_BIT(RUDNEL_STATE_RELEASE) | STATE_BIT(RUDNEL_STATE_WAIT) | STATE_BIT(RUDNEL_STATE_RESTART)
                        | STATE_BIT(RUDNEL_STATE_SEARCH),
                    STATE_BIT(RUDNEL_STATE_LOCKED), POLLS_LOCK, POLL_LOCK_NS, BRINGUP_TIMEOUT_LOCK, &status);
    if (code == BRINGUP_LOCKED)
        code = read_register(RUDNEL_BAND, &band, "BAND");
    if (code != BRINGUP_LOCKED)
        return finish(code);
    found.have_band = 1;
    found.band = RUDNEL_BAND_IN_USE(band);
    found.c_band = RUDNEL_BAND_C_BAND(band);
    found.step = RUDNEL_BAND_STEP(band);
    printf("bringup: locked %.2f us after EN on band %u (c_band %u, step %u counts)\n", since_start_us(),
           (unsigned)found.band, (unsigned)found.c_band, (unsigned)found.step);

    return finish(run_lms());
}

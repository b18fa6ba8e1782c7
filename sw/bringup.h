/* Rudnel bring-up: its entry, its exit codes and the bus it runs on */
#ifndef BRINGUP_H
#define BRINGUP_H

#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

/* bus, given by the platform: each access returns 1 when answered with PSLVERR */
int apb_write(uint32_t address, uint32_t data);
int apb_read(uint32_t address, uint32_t *data);
void wait_ns(uint32_t ns);
uint64_t time_ns(void);

/* exit codes; 1 is left to crashes and the C runtime */
enum bringup_exit {
    BRINGUP_LOCKED           = 0,
    BRINGUP_BUS_ERROR        = 2,   /* a legal access refused */
    BRINGUP_NOT_REFUSED      = 3,   /* an illegal write taken, or a refused one changed a register */
    BRINGUP_READBACK         = 4,   /* a register reads other than written */
    BRINGUP_LOCK_FAIL        = 5,
    BRINGUP_LOSS_OF_LOCK     = 6,
    BRINGUP_DTC_RANGE        = 7,
    BRINGUP_TIMEOUT_START    = 8,
    BRINGUP_TIMEOUT_SEARCH   = 9,
    BRINGUP_TIMEOUT_LOCK     = 10,
    BRINGUP_UNEXPECTED_STATE = 11,
    BRINGUP_MODEL_ASSERTIONS = 12,  /* set by the harness */
    BRINGUP_HARNESS_ERROR    = 13   /* set by the harness */
};

const char *bringup_exit_name(int code);

int rudnel_bringup(uint32_t frac);

#ifdef __cplusplus
}
#endif

#endif

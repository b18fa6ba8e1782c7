/* Rudnel register map (APB3, 32-bit words) */
#ifndef RUDNEL_REGS_H
#define RUDNEL_REGS_H

#include <stdint.h>

/* addresses */
#define RUDNEL_CTRL     0x00u
#define RUDNEL_FRAC     0x04u
#define RUDNEL_BAND     0x08u
#define RUDNEL_ICP      0x0Cu
#define RUDNEL_DTC_GAIN 0x10u
#define RUDNEL_LMS      0x14u
#define RUDNEL_STATUS   0x18u

/* CTRL */
#define RUDNEL_CTRL_EN     (1u << 0)
#define RUDNEL_CTRL_RELOCK (1u << 1)
#define RUDNEL_CTRL_MANUAL (1u << 2)

/* FRAC: division 14 + F/65536 */
#define RUDNEL_FRAC_MIN   2621u
#define RUDNEL_FRAC_MAX   49807u
#define RUDNEL_FRAC_RESET 26214u

/* BAND */
#define RUDNEL_BAND_SEL(v)    ((v) & 0xFu)
#define RUDNEL_BAND_IN_USE(v) (((v) >> 4) & 0xFu)
#define RUDNEL_BAND_C_BAND(v) (((v) >> 8) & 0x3FFu)
#define RUDNEL_BAND_STEP(v)   (((v) >> 18) & 0x3Fu)

/* ICP: pump current (code + 4) x 3.125 uA */
#define RUDNEL_ICP_MAX   7u
#define RUDNEL_ICP_RESET 4u

/* DTC_GAIN: g in codes per output period, 7 integer and 8 fractional bits */
#define RUDNEL_GAIN_FRACTION_BITS 8
#define RUDNEL_GAIN_MASK          0x7FFFu
#define RUDNEL_GAIN_RESET         23552u

/* LMS */
#define RUDNEL_LMS_MU(v)  ((v) & 0x7u)
#define RUDNEL_LMS_EN     (1u << 3)
#define RUDNEL_LMS_RESET  (RUDNEL_LMS_EN | 3u)

/* STATUS (read only) */
#define RUDNEL_STATUS_LOCKED    (1u << 0)
#define RUDNEL_STATUS_LOL       (1u << 1)
#define RUDNEL_STATUS_DTC_RANGE (1u << 2)
#define RUDNEL_STATUS_LOCK_FAIL (1u << 3)
#define RUDNEL_STATUS_STATE(v)  (((v) >> 4) & 0xFu)
#define RUDNEL_STATUS_FAILS(v)  (((v) >> 8) & 0x3u)

/* sequencer states in STATUS */
enum rudnel_state {
    RUDNEL_STATE_OFF     = 0,
    RUDNEL_STATE_BIAS    = 1,
    RUDNEL_STATE_VCO     = 2,
    RUDNEL_STATE_SEARCH  = 3,
    RUDNEL_STATE_RELEASE = 4,
    RUDNEL_STATE_WAIT    = 5,
    RUDNEL_STATE_LOCKED  = 6,
    RUDNEL_STATE_LOST    = 7,
    RUDNEL_STATE_FAIL    = 8,
    RUDNEL_STATE_RESTART = 9
};

#endif

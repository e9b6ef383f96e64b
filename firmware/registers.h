/* rx_logic register access */
#ifndef RX_REGISTERS_H
#define RX_REGISTERS_H

#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

/* register map */
enum {
    REG_ID = 0x0,
    REG_CONTROL = 0x1,
    REG_STATUS = 0x2,
    REG_EQUALIZER = 0x3,
    REG_OFFSET_D0 = 0x4,
    REG_OFFSET_D1 = 0x5,
    REG_OFFSET_E0 = 0x6,
    REG_OFFSET_E1 = 0x7,
    REG_PHASE = 0x8,
    REG_LOOP = 0x9,
    REG_ACQUIRE_LIMIT = 0xA,
    REG_TAP_LIMIT = 0xB,
    REG_THRESHOLDS = 0xC,
    REG_PRBS_ERRORS = 0xD,
    REG_PRBS_WORDS = 0xE,
    REG_EYE = 0xF
};

#define RX_ID 0x7258u

/* CONTROL bits */
#define CONTROL_START (1u << 0)
#define CONTROL_SOFT_RESET (1u << 1)
#define CONTROL_MANUAL (1u << 2)
#define CONTROL_LOOP_ENABLE (1u << 3)
#define CONTROL_CAL (1u << 4)
#define CONTROL_CALSTEP (1u << 5)
#define CONTROL_CALNEG (1u << 6)
#define CONTROL_GAIN_KEEP (1u << 7)
#define CONTROL_GAIN(code) (((code) & 0x3Fu) << 8)
#define CONTROL_GAIN_CODE(c) (((c) >> 8) & 0x3Fu)
#define CONTROL_GAIN_LOAD (1u << 14)

/* STATUS fields */
#define STATUS_STATE(s) ((s) & 0xFu)
#define STATUS_DONE (1u << 4)
#define STATUS_FAILED (1u << 5)
#define STATUS_FAIL_CODE(s) (((s) >> 6) & 0x7u)
#define STATUS_LOCKED (1u << 9)
#define STATUS_BUSY (1u << 10)
#define STATUS_GAIN_INVALID (1u << 11)

/* sequencer steps */
enum {
    STEP_IDLE = 0,
    STEP_GAIN_CAL = 1,
    STEP_OFFSET = 2,
    STEP_SIGNAL = 3,
    STEP_ACQUIRE = 4,
    STEP_TAPS = 5,
    STEP_REACQUIRE = 6,
    STEP_EDGE_OFFSET = 7,
    STEP_CHECK = 8,
    STEP_DONE = 9,
    STEP_FAILED = 10
};

/* fail codes */
enum {
    FAIL_NONE = 0,
    FAIL_NO_SIGNAL = 1,
    FAIL_LOCK_TIMEOUT = 2,
    FAIL_TAP_UNREACHABLE = 3,
    FAIL_PRBS_ERRORS = 4,
    FAIL_STEP_TIMEOUT = 5,
    FAIL_CLOCK_PATTERN = 6,
    FAIL_GAIN_RANGE = 7
};

/* Each call takes exactly one word clock, and wait_words(n) takes n. */
uint32_t reg_read(uint32_t address);
void reg_write(uint32_t address, uint32_t value);
void wait_words(uint32_t words);

#ifdef __cplusplus
}
#endif

#endif

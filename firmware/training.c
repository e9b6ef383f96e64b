/* Lane training */
#include "training.h"
#include "registers.h"

/* Offset calibration, signal detect, edge re-calibration and the PRBS check have fixed time-outs in the
   sequencer (1024, 512, 1024 and 2048 words). The allowance covers their sum with room to spare. */
#define RX_FIXED_STEP_WORDS 8192u

/* GAIN_CAL's own time-out in the sequencer */
#define RX_GAIN_CAL_WORDS 4096u

/* STATUS shows busy from the first read after the start write, so a few words are plenty. */
#define RX_START_WORDS 16u

static uint32_t words_taken;

static uint32_t read_register(uint32_t address)
{
    words_taken += 1;
    return reg_read(address) & 0xFFFFu;
}

static void write_register(uint32_t address, uint32_t value)
{
    words_taken += 1;
    reg_write(address, value & 0xFFFFu);
}

static void wait_for(uint32_t words)
{
    if (words == 0)
        return;
    words_taken += words;
    wait_words(words);
}

int32_t rx_trim_steps(uint32_t trim)
{
    int32_t magnitude = (int32_t)(trim & 0x3Fu);
    return (trim & 0x40u) ? -magnitude : magnitude;
}

static void write_if_set(uint32_t address, int32_t value)
{
    if (value >= 0)
        write_register(address, (uint32_t)value);
}

static void configure(const struct rx_training_config *config)
{
    uint32_t equalizer, phase, thresholds;

    /* set the static codes, keeping the tap and the data code */
    equalizer = read_register(REG_EQUALIZER);
    equalizer = (equalizer & 0x1Fu) | ((config->delay & 0xFu) << 5) | ((config->degen & 0x7u) << 9);
    write_register(REG_EQUALIZER, equalizer);
    phase = read_register(REG_PHASE);
    phase = (phase & 0x3Fu) | ((config->band & 0x3u) << 6);
    write_register(REG_PHASE, phase);

    /* set limits and gains */
    write_if_set(REG_ACQUIRE_LIMIT, config->acquire_limit);
    write_if_set(REG_TAP_LIMIT, config->tap_limit);
    write_if_set(REG_LOOP, config->loop_gains);
    if (config->eye_min >= 0 || config->signal_min >= 0) {
        thresholds = read_register(REG_THRESHOLDS);
        if (config->eye_min >= 0)
            thresholds = (thresholds & 0xFF00u) | ((uint32_t)config->eye_min & 0xFFu);
        if (config->signal_min >= 0)
            thresholds = (thresholds & 0x00FFu) | (((uint32_t)config->signal_min & 0xFFu) << 8);
        write_register(REG_THRESHOLDS, thresholds);
    }
}

static uint32_t polling_budget(const struct rx_training_config *config)
{
    uint32_t acquire, tap;

    if (config->poll_budget > 0)
        return config->poll_budget;
    acquire = read_register(REG_ACQUIRE_LIMIT);
    tap = read_register(REG_TAP_LIMIT);
    return 2u * acquire + tap + RX_FIXED_STEP_WORDS + (config->gain_hold ? 0u : RX_GAIN_CAL_WORDS);
}

static void read_codes(struct rx_training_result *result)
{
    uint32_t eye;
    int slicer;

    result->tap = read_register(REG_EQUALIZER) & 0x1Fu;
    for (slicer = 0; slicer < 4; slicer++)
        result->trim[slicer] = rx_trim_steps(read_register(REG_OFFSET_D0 + (uint32_t)slicer));
    result->data_code = read_register(REG_PHASE) & 0x3Fu;
    eye = read_register(REG_EYE);
    result->eye = eye & 0xFFu;
    result->eye_tap = (eye >> 8) & 0x1Fu;
    result->prbs_errors = read_register(REG_PRBS_ERRORS);
    result->prbs_words = read_register(REG_PRBS_WORDS);
    result->gain = CONTROL_GAIN_CODE(read_register(REG_CONTROL));
}

int rx_training_run(const struct rx_training_config *config, struct rx_training_result *result)
{
    uint32_t status = 0, start, interval, control = CONTROL_START;
    int started = 0, finished = 0;

    *result = (struct rx_training_result){0};
    words_taken = 0;

    /* check the logic answers */
    if (read_register(REG_ID) != RX_ID) {
        result->outcome = RX_NO_LOGIC;
        result->words = words_taken;
        return result->outcome;
    }

    configure(config);
    result->budget = polling_budget(config);

    /* load a held gain code in manual mode, leave manual mode and start without GAIN_CAL */
    if (config->gain_hold) {
        write_register(REG_CONTROL, CONTROL_MANUAL | CONTROL_GAIN_LOAD | CONTROL_GAIN(config->gain_code));
        write_register(REG_CONTROL, 0u);
        control |= CONTROL_GAIN_KEEP;
    }

    /* start the sequencer and wait for STATUS to show the new run */
    write_register(REG_CONTROL, control);
    start = words_taken;
    while (words_taken - start < RX_START_WORDS) {
        status = read_register(REG_STATUS);
        if (status & STATUS_BUSY) {
            started = 1;
            break;
        }
    }

    /* poll for its end within the budget */
    start = words_taken;
    interval = config->poll_interval;
    while (started && words_taken - start < result->budget) {
        wait_for(interval);
        status = read_register(REG_STATUS);
        if (status & (STATUS_DONE | STATUS_FAILED)) {
            finished = 1;
            break;
        }
    }

    result->status = status;
    result->fail_code = STATUS_FAIL_CODE(status);
    read_codes(result);
    if (!started)
        result->outcome = RX_NOT_STARTED;
    else if (!finished)
        result->outcome = RX_BUDGET_EXHAUSTED;
    else if (status & STATUS_FAILED)
        result->outcome = RX_FAILED;
    else
        result->outcome = RX_TRAINED;
    result->words = words_taken;
    return result->outcome;
}

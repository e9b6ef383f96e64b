/* Lane training */
#ifndef RX_TRAINING_H
#define RX_TRAINING_H

#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

/* A negative limit, threshold or gain keeps the register's reset value. */
struct rx_training_config {
    uint32_t delay;
    uint32_t degen;
    uint32_t band;
    int32_t acquire_limit;
    int32_t tap_limit;
    int32_t eye_min;
    int32_t signal_min;
    int32_t loop_gains;
    uint32_t poll_interval;
    uint32_t poll_budget;      /* words; 0 takes the step limits, two acquisitions and the tap step, plus the fixed steps */
    uint32_t gain_hold;        /* nonzero: load gain_code in manual mode and train without GAIN_CAL */
    uint32_t gain_code;
};

enum rx_training_outcome {
    RX_TRAINED = 0,
    RX_FAILED = 1,
    RX_BUDGET_EXHAUSTED = 2,
    RX_NO_LOGIC = 3,
    RX_NOT_STARTED = 4
};

struct rx_training_result {
    int32_t outcome;
    uint32_t status;
    uint32_t fail_code;
    uint32_t tap;
    int32_t trim[4];           /* d0, d1, e0, e1 in signed trim steps */
    uint32_t data_code;
    uint32_t eye;
    uint32_t eye_tap;
    uint32_t prbs_errors;
    uint32_t prbs_words;
    uint32_t words;            /* from the first register access to the last */
    uint32_t budget;
    uint32_t gain;             /* gain code at the end */
};

int rx_training_run(const struct rx_training_config *config, struct rx_training_result *result);
int32_t rx_trim_steps(uint32_t trim);

#ifdef __cplusplus
}
#endif

#endif

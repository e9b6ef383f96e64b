/* rx_logic harness */
#ifndef RX_HARNESS_H
#define RX_HARNESS_H

#include <stdint.h>

#include "training.h"

#ifdef __cplusplus
extern "C" {
#endif

/* codes[]: cal, tap, delay, degen, trim_d0, trim_d1, trim_e0, trim_e1, data_code, edge_code, band, calstep, calneg,
   gain */
#define RX_CODE_COUNT 14
/* trace row: the codes above, then STATUS as last read through the register port */
#define RX_TRACE_COLUMNS (RX_CODE_COUNT + 1)
#define RX_ABORTED (-1)

typedef void (*rx_lane_callback)(const int32_t *codes, uint32_t *data_word, uint32_t *edge_word);

void rx_set_callback(rx_lane_callback callback);
void rx_reset(void);
void rx_tick(uint32_t words);
void rx_write(uint32_t address, uint32_t value);
uint32_t rx_read(uint32_t address);
void rx_codes(int32_t *codes);
int rx_train(const struct rx_training_config *config, struct rx_training_result *result);

void rx_abort(void);
int rx_aborted(void);
uint64_t rx_words(void);
void rx_trace_start(uint32_t capacity);
uint32_t rx_trace_length(void);
void rx_trace_copy(int32_t *rows, uint32_t count);

#ifdef __cplusplus
}
#endif

#endif

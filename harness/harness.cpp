// rx_logic harness
#include <algorithm>
#include <memory>
#include <vector>

#include "Vrx_logic.h"
#include "verilated.h"

#include "harness.h"
#include "registers.h"

namespace {

const uint32_t RESET_WORDS = 4;
const uint64_t RANDOM_SEED = 0x5eed;

std::unique_ptr<VerilatedContext> context;
std::unique_ptr<Vrx_logic> logic;
rx_lane_callback lane = nullptr;
bool aborted = false;
uint64_t words = 0;
uint32_t status_seen = 0;
bool tracing = false;
uint32_t trace_capacity = 0;
std::vector<int32_t> trace;

uint32_t gray_to_binary(uint32_t gray)
{
    uint32_t binary = gray;
    for (uint32_t shift = gray >> 1; shift; shift >>= 1)
        binary ^= shift;
    return binary;
}

int32_t trim_steps(uint32_t trim)
{
    int32_t magnitude = static_cast<int32_t>(trim & 0x3Fu);
    return (trim & 0x40u) ? -magnitude : magnitude;
}

void read_codes(int32_t *codes)
{
    codes[0] = logic->cal;
    codes[1] = logic->tap;
    codes[2] = logic->delay;
    codes[3] = logic->degen;
    codes[4] = trim_steps(logic->trim_d0);
    codes[5] = trim_steps(logic->trim_d1);
    codes[6] = trim_steps(logic->trim_e0);
    codes[7] = trim_steps(logic->trim_e1);
    codes[8] = static_cast<int32_t>(gray_to_binary(logic->data_code_gray));
    codes[9] = static_cast<int32_t>(gray_to_binary(logic->edge_code_gray));
    codes[10] = logic->band;
    codes[11] = logic->calstep;
    codes[12] = logic->calneg;
    codes[13] = logic->gain;
}

void build()
{
    context = std::make_unique<VerilatedContext>();
    // Randomise the state before reset, with a fixed seed, so that a missing reset shows.
    context->randReset(2);
    context->randSeed(static_cast<int>(RANDOM_SEED));
    logic = std::make_unique<Vrx_logic>(context.get(), "rx_logic");
    logic->clk = 0;
    logic->rst_n = 1;
    logic->reg_write = 0;
    logic->reg_address = 0;
    logic->reg_write_data = 0;
    logic->data_word = 0;
    logic->edge_word = 0;
    logic->eval();
}

// One word: ask the lane for its words at the codes now driven, then clock the rising edge.
void word()
{
    if (aborted)
        return;
    int32_t codes[RX_CODE_COUNT];
    read_codes(codes);
    uint32_t data_word = 0, edge_word = 0;
    if (lane) {
        lane(codes, &data_word, &edge_word);
        if (aborted)
            return;
    }
    logic->data_word = data_word & 0xFFFFu;
    logic->edge_word = edge_word & 0xFFFFu;
    logic->clk = 1;
    logic->eval();
    logic->clk = 0;
    logic->eval();
    words += 1;

    if (!logic->reg_write && logic->reg_address == REG_STATUS)
        status_seen = logic->reg_read_data;
    if (tracing && trace.size() / RX_TRACE_COLUMNS < trace_capacity) {
        read_codes(codes);
        trace.insert(trace.end(), codes, codes + RX_CODE_COUNT);
        trace.push_back(static_cast<int32_t>(status_seen));
    }
}

void ensure_built()
{
    if (!logic)
        build();
}

}  // namespace

extern "C" {

void rx_set_callback(rx_lane_callback callback)
{
    lane = callback;
}

void rx_reset(void)
{
    logic.reset();
    context.reset();
    build();
    aborted = false;
    words = 0;
    status_seen = 0;
    tracing = false;
    trace.clear();

    // assert the asynchronous reset, then release it between edges
    logic->rst_n = 0;
    logic->eval();
    for (uint32_t i = 0; i < RESET_WORDS; i++)
        word();
    logic->rst_n = 1;
    logic->eval();
}

void rx_tick(uint32_t count)
{
    ensure_built();
    for (uint32_t i = 0; i < count && !aborted; i++)
        word();
}

void rx_write(uint32_t address, uint32_t value)
{
    ensure_built();
    logic->reg_address = address & 0xFu;
    logic->reg_write_data = value & 0xFFFFu;
    logic->reg_write = 1;
    word();
    logic->reg_write = 0;
}

uint32_t rx_read(uint32_t address)
{
    ensure_built();
    logic->reg_address = address & 0xFu;
    logic->reg_write = 0;
    word();
    return aborted ? 0 : logic->reg_read_data;
}

void rx_codes(int32_t *codes)
{
    ensure_built();
    read_codes(codes);
}

uint32_t reg_read(uint32_t address)
{
    return rx_read(address);
}

void reg_write(uint32_t address, uint32_t value)
{
    rx_write(address, value);
}

void wait_words(uint32_t count)
{
    rx_tick(count);
}

int rx_train(const struct rx_training_config *config, struct rx_training_result *result)
{
    ensure_built();
    int outcome = rx_training_run(config, result);
    return aborted ? RX_ABORTED : outcome;
}

void rx_abort(void)
{
    aborted = true;
}

int rx_aborted(void)
{
    return aborted ? 1 : 0;
}

uint64_t rx_words(void)
{
    return words;
}

void rx_trace_start(uint32_t capacity)
{
    trace.clear();
    trace_capacity = capacity;
    tracing = capacity > 0;
    if (tracing)
        trace.reserve(static_cast<size_t>(capacity) * RX_TRACE_COLUMNS);
}

uint32_t rx_trace_length(void)
{
    return static_cast<uint32_t>(trace.size() / RX_TRACE_COLUMNS);
}

void rx_trace_copy(int32_t *rows, uint32_t count)
{
    size_t values = static_cast<size_t>(count) * RX_TRACE_COLUMNS;
    if (values > trace.size())
        values = trace.size();
    std::copy(trace.begin(), trace.begin() + static_cast<long>(values), rows);
}

}  // extern "C"

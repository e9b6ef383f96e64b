// phase_detector harness
#include <memory>

#include "Vphase_detector.h"
#include "verilated.h"

namespace {

std::unique_ptr<VerilatedContext> context;
std::unique_ptr<Vphase_detector> detector;

void clock_edge()
{
    detector->clk = 1;
    detector->eval();
    detector->clk = 0;
    detector->eval();
}

}  // namespace

extern "C" {

void pd_reset(void)
{
    detector.reset();
    context = std::make_unique<VerilatedContext>();
    context->randReset(2);
    context->randSeed(0x5eed);
    detector = std::make_unique<Vphase_detector>(context.get(), "phase_detector");
    detector->clk = 0;
    detector->data_word = 0;
    detector->edge_word = 0;
    detector->rst_n = 0;
    detector->eval();
    clock_edge();
    clock_edge();
    detector->rst_n = 1;
    detector->eval();
}

// Present one word and clock it; early and late are the outputs after the edge.
void pd_word(uint32_t data_word, uint32_t edge_word, uint32_t *early, uint32_t *late)
{
    if (!detector)
        pd_reset();
    detector->data_word = data_word & 0xFFFFu;
    detector->edge_word = edge_word & 0xFFFFu;
    clock_edge();
    *early = detector->early;
    *late = detector->late;
}

// Sum the votes over a run of words, one edge a word.
void pd_votes(const uint32_t *data_words, const uint32_t *edge_words, uint32_t count,
              uint64_t *early_total, uint64_t *late_total)
{
    uint32_t early = 0, late = 0;
    *early_total = 0;
    *late_total = 0;
    for (uint32_t i = 0; i < count; i++) {
        pd_word(data_words[i], edge_words[i], &early, &late);
        *early_total += early;
        *late_total += late;
    }
}

}  // extern "C"

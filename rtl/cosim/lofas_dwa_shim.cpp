// d_cosim shim for the pseudo-dwa logic. The stock vlnggen shim frees its
// Verilator context at the end of setup, so the model ran on a dangling
// context and dropped input changes at random; this one keeps the context
// for the model's lifetime.

#include "verilated.h"
#include "Vlofas_dwa_cosim.h"

#include "ngspice/cmtypes.h"
#include "ngspice/cosim.h"

namespace {

constexpr unsigned int input_bits = 9;
constexpr unsigned int output_bits = 10;

struct Logic {
    VerilatedContext context;
    Vlofas_dwa_cosim model{&context};
    unsigned int reported = 0;
    bool first = true;
};

// the first node of each d_cosim vector is the most significant bit
void accept_input(co_info *info, unsigned int index, Digital_t *value)
{
    auto *logic = static_cast<Logic *>(info->handle);
    if (index >= input_bits || value->state == UNKNOWN) {
        return;
    }
    const unsigned int bit = 1u << (input_bits - 1 - index);
    if (value->state == ONE) {
        logic->model.din |= bit;
    } else {
        logic->model.din &= ~bit;
    }
}

void step(co_info *info)
{
    auto *logic = static_cast<Logic *>(info->handle);
    logic->model.eval();

    const unsigned int now = logic->model.dout;
    for (unsigned int index = 0; index < output_bits; ++index) {
        const unsigned int bit = 1u << (output_bits - 1 - index);
        if (logic->first || ((now ^ logic->reported) & bit)) {
            Digital_t value = {(now & bit) ? ONE : ZERO, STRONG};
            info->out_fn(info, index, &value);
        }
    }
    logic->reported = now;
    logic->first = false;
}

void cleanup(co_info *info)
{
    delete static_cast<Logic *>(info->handle);
    info->handle = nullptr;
}

}  // namespace

extern "C" void Cosim_setup(co_info *info)
{
    auto *logic = new Logic;
    logic->model.din = 0;
    logic->model.eval();

    info->handle = logic;
    info->step = step;
    info->in_fn = accept_input;
    info->cleanup = cleanup;
    info->in_count = input_bits;
    info->out_count = output_bits;
    info->inout_count = 0;
    info->method = After_input;
}

#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <memory>
#include <string>

#include "Vbringup_top.h"
#include "Vbringup_top__Dpi.h"
#include "svdpi.h"
#include "verilated.h"

#include "bringup.h"

namespace {

// Every wait is bounded by a count of simulator time slots, so a stuck
// clock or a bus that never answers ends the run instead of hanging it.
constexpr uint64_t SLOT_LIMIT = 20000000;

enum { EXIT_SIMULATION = 20 };

VerilatedContext* context;
Vbringup_top* top;
int n;

[[noreturn]] void fail(const char* what)
{
    std::printf("bringup N=%d: simulation stopped, %s at %.3f us\n", n, what, bringup_now_us());
    std::fflush(stdout);
    std::exit(EXIT_SIMULATION);
}

void step()
{
    top->eval();
    if (context->gotFinish())
        fail("$finish reached");
    if (!top->eventsPending())
        fail("no event pending");
    context->time(top->nextTimeSlot());
}

const char* register_name(uint32_t addr)
{
    switch (addr) {
    case JULEP_CTRL: return "CTRL";
    case JULEP_STATUS: return "STATUS";
    case JULEP_BAND: return "BAND";
    case JULEP_TRIM: return "TRIM";
    case JULEP_COUNT: return "COUNT";
    case JULEP_ID: return "ID";
    default: return "?";
    }
}

uint32_t transfer(bool write, uint32_t addr, uint32_t data)
{
    int reply = 0;
    svBit error = 0;

    bringup_apb_post(write, static_cast<int>(addr), static_cast<int>(data));
    for (uint64_t slot = 0;; slot++) {
        if (slot == SLOT_LIMIT)
            fail("APB transfer never completed");
        step();
        if (bringup_apb_done(&reply, &error))
            break;
    }

    uint32_t shown = write ? data : static_cast<uint32_t>(reply);
    std::printf("%9.3f us  %-5s 0x%02x %-6s 0x%08x%s\n", bringup_now_us(), write ? "write" : "read",
                static_cast<unsigned>(addr), register_name(addr), static_cast<unsigned>(shown),
                error ? "  pslverr" : "");
    return static_cast<uint32_t>(reply);
}

}  // namespace

// PLATFORM
extern "C" uint32_t apb_read(uint32_t addr) { return transfer(false, addr, 0); }

extern "C" void apb_write(uint32_t addr, uint32_t data) { transfer(true, addr, data); }

extern "C" void wait_cycles(uint32_t cycles)
{
    const long long end = bringup_cycle() + cycles;
    for (uint64_t slot = 0; bringup_cycle() < end; slot++) {
        if (slot == SLOT_LIMIT)
            fail("REF stopped");
        step();
    }
}

extern "C" double time_us(void) { return bringup_now_us(); }

int main(int argc, char** argv)
{
    auto owned_context = std::make_unique<VerilatedContext>();
    context = owned_context.get();
    context->commandArgs(argc, argv);
    // $fatal in the models or the RTL ends the run through gotFinish, so the
    // summary line is still printed.
    context->fatalOnError(false);

    // commandArgsPlusMatch returns a buffer that its next call overwrites
    const std::string n_arg = context->commandArgsPlusMatch("n=");
    const std::string params_arg = context->commandArgsPlusMatch("params=");
    if (n_arg.empty() || params_arg.empty()) {
        std::printf("bringup: usage %s +n=N +params=FILE [+ring_dead]\n", argv[0]);
        return 2;
    }
    n = std::atoi(n_arg.c_str() + 3);

    auto owned_top = std::make_unique<Vbringup_top>(context, "TOP");
    top = owned_top.get();
    svSetScope(svGetScopeFromName("TOP.bringup_top"));

    // The first evaluation runs the initial blocks, which load the parameter
    // file and would clear a request posted before them.
    top->eval();
    if (context->gotFinish())
        fail("$finish at start-up");

    const int result = bringup(n);
    std::fflush(stdout);
    top->final();
    return result;
}

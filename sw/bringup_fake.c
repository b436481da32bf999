#include <stdio.h>
#include <stdlib.h>

#include "bringup.h"

static unsigned long long cycle;
static unsigned long long start_cycle;
static int started;
static int loss_cleared;

static unsigned long setting(const char *name, unsigned long fallback)
{
    const char *text = getenv(name);
    return text ? strtoul(text, NULL, 0) : fallback;
}

static uint32_t status_now(void)
{
    uint32_t loss = (setting("FAKE_LOSS", 0) && !loss_cleared) ? STATUS_LOSS : 0;
    unsigned long lock_at = setting("FAKE_LOCK_CYCLE", 0);
    unsigned long retrim = setting("FAKE_RETRIM_CYCLES", 0);
    unsigned long error_at = setting("FAKE_ERROR_CYCLE", 0);
    unsigned long unlock_at = setting("FAKE_UNLOCK_CYCLE", 0);
    unsigned long long elapsed = cycle - start_cycle;

    if (!started)
        return 0;
    if (unlock_at && elapsed >= unlock_at)
        return (3u << 4) | STATUS_LOSS;
    if (error_at && elapsed >= error_at)
        return (uint32_t)(setting("FAKE_ERROR", 1) << 8) | (8u << 4);
    if (lock_at && elapsed >= lock_at + retrim)
        return (STATE_LOCKED << 4) | STATUS_LOCK | loss;
    if (lock_at && elapsed >= lock_at)
        return (7u << 4) | STATUS_LOCK | loss;
    return (3u << 4) | loss;
}

static uint32_t transfer(int write, uint32_t addr, uint32_t data)
{
    uint32_t value = 0;

    /* three REF cycles, as on the APB master of tb/bringup_top.sv */
    cycle += 3;
    if (write) {
        if (addr == JULEP_CTRL && (data & CTRL_START)) {
            started = 1;
            start_cycle = cycle;
        }
        if (addr == JULEP_STATUS && (data & STATUS_LOSS))
            loss_cleared = 1;
        value = data;
    } else {
        switch (addr) {
        case JULEP_STATUS: value = status_now(); break;
        case JULEP_BAND: value = (uint32_t)setting("FAKE_BAND", 9); break;
        case JULEP_TRIM: value = (uint32_t)setting("FAKE_TRIM", 13); break;
        case JULEP_COUNT: value = 32; break;
        case JULEP_ID: value = (uint32_t)setting("FAKE_ID", JULEP_ID_VALUE); break;
        default: value = 0; break;
        }
    }
    printf("access %s 0x%02x 0x%08x cycle %llu\n", write ? "write" : "read", (unsigned)addr, (unsigned)value, cycle);
    return value;
}

uint32_t apb_read(uint32_t addr) { return transfer(0, addr, 0); }

void apb_write(uint32_t addr, uint32_t data) { transfer(1, addr, data); }

void wait_cycles(uint32_t cycles) { cycle += cycles; }

double time_us(void) { return (double)cycle * 0.004; }

int main(int argc, char **argv)
{
    int result;

    if (argc != 2) {
        fprintf(stderr, "usage: %s N\n", argv[0]);
        return 2;
    }
    result = bringup(atoi(argv[1]));
    fflush(stdout);
    return result;
}

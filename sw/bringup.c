#include <stdio.h>

#include "bringup.h"

/* A poll takes 19 REF cycles with its APB read, so the bound is about 11400
   cycles, over three times the longest sequence without a relock (bias,
   preset, band search with the edge recount, trim, 2048 cycles of
   acquisition and the retrim, about 3300 cycles). */
#define POLL_GAP_CYCLES 16u
#define POLL_LIMIT      600u
#define SETTLE_LIMIT    64u

enum {
    BRINGUP_LOCKED = 0,
    BRINGUP_BAD_ID = 10,
    BRINGUP_TIMEOUT = 11,
    BRINGUP_BAD_N = 12,
};

static int nsel_for(int n)
{
    switch (n) {
    case 10: return 0;
    case 12: return 1;
    case 14: return 2;
    case 16: return 3;
    default: return -1;
    }
}

int bringup(int n)
{
    int nsel = nsel_for(n);
    uint32_t id, status = 0, band, trim, count;
    unsigned poll;
    double start_us, lock_us = 0.0;

    if (nsel < 0) {
        printf("bringup N=%d: N must be 10, 12, 14 or 16\n", n);
        return BRINGUP_BAD_N;
    }

    /* IDENTIFY */
    id = apb_read(JULEP_ID);
    if (id != JULEP_ID_VALUE) {
        printf("bringup N=%d: wrong ID 0x%08x\n", n, (unsigned)id);
        return BRINGUP_BAD_ID;
    }

    /* START */
    apb_write(JULEP_CTRL, CTRL_ENABLE | CTRL_START | ((uint32_t)nsel << CTRL_NSEL_SHIFT) | CTRL_AUTO_RELOCK);
    start_us = time_us();

    /* WAIT FOR LOCK OR ERROR */
    for (poll = 0; poll < POLL_LIMIT; poll++) {
        wait_cycles(POLL_GAP_CYCLES);
        status = apb_read(JULEP_STATUS);
        if (status & STATUS_LOCK) {
            lock_us = time_us() - start_us;
            break;
        }
        if (STATUS_ERROR(status) != 0)
            break;
    }

    if (STATUS_ERROR(status) != 0) {
        printf("bringup N=%d: error %u\n", n, (unsigned)STATUS_ERROR(status));
        return (int)STATUS_ERROR(status);
    }
    if (!(status & STATUS_LOCK)) {
        printf("bringup N=%d: no lock and no error after %u polls\n", n, POLL_LIMIT);
        return BRINGUP_TIMEOUT;
    }

    /* The lock bit rises before the retrim at the live VCTRL, so wait for the
       locked state before reading back the frozen trim code. */
    for (poll = 0; poll < SETTLE_LIMIT && STATUS_STATE(status) != STATE_LOCKED; poll++) {
        wait_cycles(POLL_GAP_CYCLES);
        status = apb_read(JULEP_STATUS);
        if (!(status & STATUS_LOCK) || STATUS_ERROR(status) != 0)
            break;
    }
    if (!(status & STATUS_LOCK) || STATUS_ERROR(status) != 0) {
        printf("bringup N=%d: lock lost during the retrim, STATUS 0x%08x\n", n, (unsigned)status);
        return BRINGUP_TIMEOUT;
    }
    if (STATUS_STATE(status) != STATE_LOCKED) {
        printf("bringup N=%d: retrim still running after %u polls, STATUS 0x%08x\n", n, SETTLE_LIMIT, (unsigned)status);
        return BRINGUP_TIMEOUT;
    }

    /* A loss of lock that the auto relock recovered leaves its sticky flag set. */
    if (status & STATUS_LOSS) {
        apb_write(JULEP_STATUS, STATUS_LOSS);
        printf("loss of lock seen before the final lock, flag cleared\n");
    }

    /* REPORT */
    band = apb_read(JULEP_BAND);
    trim = apb_read(JULEP_TRIM);
    count = apb_read(JULEP_COUNT);
    printf("band %u, trim %u, count %u\n", (unsigned)(band & 0xFu), (unsigned)(trim & 0x1Fu), (unsigned)(count & 0xFFu));
    printf("bringup N=%d: locked after %.2f us\n", n, lock_us);
    return BRINGUP_LOCKED;
}

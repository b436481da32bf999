#ifndef BRINGUP_H
#define BRINGUP_H

#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

/* REGISTER MAP */
#define JULEP_CTRL   0x00u
#define JULEP_STATUS 0x04u
#define JULEP_BAND   0x08u
#define JULEP_TRIM   0x0Cu
#define JULEP_COUNT  0x10u
#define JULEP_ID     0x14u

#define JULEP_ID_VALUE 0x4A4C4B31u

#define CTRL_ENABLE      (1u << 0)
#define CTRL_START       (1u << 1)
#define CTRL_NSEL_SHIFT  2
#define CTRL_AUTO_RELOCK (1u << 4)

#define STATUS_LOCK        (1u << 0)
#define STATUS_LOSS        (1u << 1)
#define STATUS_STATE(s)    (((s) >> 4) & 0xFu)
#define STATUS_ERROR(s)    (((s) >> 8) & 0x7u)

#define STATE_LOCKED 6u

/* PLATFORM */
uint32_t apb_read(uint32_t addr);
void apb_write(uint32_t addr, uint32_t data);
void wait_cycles(uint32_t cycles);
double time_us(void);

/* FIRMWARE */
int bringup(int n);

#ifdef __cplusplus
}
#endif

#endif

/* Register access on the receiver's APB */
#ifndef RX_BUS_H
#define RX_BUS_H

#include <stdint.h>

uint32_t reg_read(uint32_t address);
void reg_write(uint32_t address, uint32_t value);
void wait_clocks(uint32_t count);

/* nonzero when the last access answered PSLVERR */
int reg_error(void);

#endif

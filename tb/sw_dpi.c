/* Training code on its own coroutine, stepped by the testbench's APB master */
#define _GNU_SOURCE
#include <assert.h>
#include <stdint.h>
#include <stdio.h>
#include <stdlib.h>
#include <ucontext.h>

#include "svdpi.h"

#include "rx_bus.h"
#include "tb_cases.h"

enum operation { OP_WAIT = 0, OP_WRITE = 1, OP_READ = 2, OP_DONE = 3 };

#define PROGRAM_STACK (1u << 20)

static ucontext_t bench_context;
static ucontext_t program_context;
static const struct tb_case *active_case;
static int finished;

static struct {
    int operation;
    uint32_t address;
    uint32_t data;
    uint32_t read_data;
    int error;
} request;

static void yield_to_bench(void)
{
    swapcontext(&program_context, &bench_context);
}

uint32_t reg_read(uint32_t address)
{
    request.operation = OP_READ;
    request.address = address;
    request.data = 0;
    yield_to_bench();
    return request.read_data;
}

void reg_write(uint32_t address, uint32_t value)
{
    request.operation = OP_WRITE;
    request.address = address;
    request.data = value;
    yield_to_bench();
}

void wait_clocks(uint32_t count)
{
    if (count == 0)
        return;
    assert(count <= INT32_MAX);
    request.operation = OP_WAIT;
    request.address = 0;
    request.data = count;
    yield_to_bench();
}

int reg_error(void)
{
    return request.error;
}

static void program(void)
{
    active_case->run(active_case);
    fflush(stdout);
    finished = 1;
    request.operation = OP_DONE;
}

int sw_start(const char *case_name, int tx_pattern, svBit *tx_idle)
{
    static char *stack;

    if (active_case) {
        fprintf(stderr, "sw_start: called twice\n");
        return 1;
    }
    if (tx_pattern != 7 && tx_pattern != 31) {
        fprintf(stderr, "sw_start: pattern %d is neither 7 nor 31\n", tx_pattern);
        return 1;
    }
    active_case = tb_find_case(case_name);
    if (!active_case) {
        fprintf(stderr, "sw_start: no case named '%s'\n", case_name);
        return 1;
    }
    tb_tx_pattern = tx_pattern;
    *tx_idle = (svBit)active_case->tx_idle;

    stack = malloc(PROGRAM_STACK);
    if (!stack || getcontext(&program_context) != 0) {
        fprintf(stderr, "sw_start: no coroutine\n");
        return 1;
    }
    program_context.uc_stack.ss_sp = stack;
    program_context.uc_stack.ss_size = PROGRAM_STACK;
    program_context.uc_link = &bench_context;
    makecontext(&program_context, program, 0);
    return 0;
}

/* One call per idle word clock: hand over the last access's result, take the next request. */
void sw_step(int read_data, svBit slverr, int *operation, int *address, int *write_data)
{
    if (!active_case) {
        fprintf(stderr, "sw_step: called before sw_start\n");
        exit(2);
    }
    if (!finished) {
        request.read_data = (uint32_t)read_data;
        request.error = slverr != 0;
        swapcontext(&bench_context, &program_context);
    }
    *operation = finished ? OP_DONE : request.operation;
    *address = (int)request.address;
    *write_data = (int)request.data;
}

/* Cases of the logic bench */
#ifndef TB_CASES_H
#define TB_CASES_H

struct tb_case {
    const char *name;
    int tx_idle;
    void (*run)(const struct tb_case *self);
};

/* pattern sent by the testbench's transmitter, 7 or 31 */
extern int tb_tx_pattern;

const struct tb_case *tb_find_case(const char *name);

#endif

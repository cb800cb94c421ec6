#ifndef RR_FW_H
#define RR_FW_H

#include <stddef.h>
#include <stdint.h>

#define RR_N_MIN 8u
#define RR_N_MAX 15u
#define RR_RATIOS (RR_N_MAX - RR_N_MIN + 1u)

enum rr_op {
    RR_OP_NONE = 0,
    RR_OP_READ = 1,
    RR_OP_WRITE = 2
};

struct rr_access {
    uint32_t op;
    uint32_t addr;
    uint32_t data;
};

/* states the governor sees */
enum rr_state {
    RR_STATE_OFF = 0,
    RR_STATE_POWER_UP = 1,
    RR_STATE_TABLE = 2,
    RR_STATE_HOP = 3,
    RR_STATE_LOCKED = 4,
    RR_STATE_RELOCK = 5,
    RR_STATE_RECOVER = 6,
    RR_STATE_FAULT = 7
};

/* what started a recovery, and why a fault was declared */
enum rr_cause {
    RR_CAUSE_NONE = 0,
    RR_CAUSE_LOL = 1,
    RR_CAUSE_CAL_ERR = 2,
    RR_CAUSE_REF_LOST = 3,
    RR_CAUSE_TIMEOUT = 4,
    RR_CAUSE_GARBLED = 5,
    RR_CAUSE_TABLE = 6,
    RR_CAUSES = 7
};

struct rr_report {
    uint32_t state;
    uint32_t ratio;
    uint32_t target;
    uint32_t band;
    uint32_t status;
    uint32_t near_edge;
    uint32_t table_built;
    uint32_t confirmations;
    uint32_t recoveries;
    uint32_t faults;
    uint32_t fault_cause;
    uint32_t garbled;
    uint32_t flags_seen[RR_CAUSES];
    uint32_t branches[RR_CAUSES];
    uint32_t table[RR_RATIOS];
};

/* Every field is private to rr_fw.c. The struct is public so that the caller can place it. */
struct rr_fw {
    uint32_t reads_per_us;
    uint32_t want_on;
    uint32_t want_ratio;
    uint32_t want_table;
    uint32_t stop_pending;
    uint32_t phase;
    uint32_t after;
    uint32_t index;
    uint32_t polls;
    uint32_t garbled_run;
    uint32_t rung;
    uint32_t clear;
    uint32_t resume;
    uint32_t cause;
    uint32_t table_attempts;
    uint32_t ratio_attempts;
    uint32_t last_op;
    struct rr_report report;
};

void rr_init(struct rr_fw *fw, uint32_t reads_per_us);
size_t rr_fw_size(void);
size_t rr_report_size(void);

/* governor requests, taken at the next step that can act on them; 0, or -1 for a ratio outside 8..15 */
int rr_start(struct rr_fw *fw, uint32_t n);
int rr_set_ratio(struct rr_fw *fw, uint32_t n);
void rr_build_table(struct rr_fw *fw);
void rr_stop(struct rr_fw *fw);

/* last_read is the data of the previous access when it was a read; the next access is written to *next */
uint32_t rr_step(struct rr_fw *fw, uint32_t last_read, struct rr_access *next);

void rr_get_report(const struct rr_fw *fw, struct rr_report *out);

#endif

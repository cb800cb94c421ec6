#include "rr_fw.h"

#include <string.h>

#include "rr_regs.h"

/* Limits in STATUS reads, from the rate the host issues them. A calibration takes about 50 us, and
 * 14 us more for each ratio whose two nearest bands tie (165 us if all eight did). The logic gives up
 * on its own after two failed acquisitions of 40 us, so 200 us is only a backstop.
 * A calibrate or relock command reaches the sequencer within a microsecond. */
#define RR_LOCK_US 200u
#define RR_SEEN_US 5u
#define RR_GARBLED_LIMIT 3u
#define RR_TABLE_ATTEMPTS 2u
#define RR_RATIO_ATTEMPTS 2u

enum phase {
    P_OFF,
    P_START_OFF,
    P_START_CLEAR,
    P_START_RATIO,
    P_START_EN,
    P_WAIT_SEEN,
    P_WAIT_LOCK,
    P_CONFIRM_RATIO,
    P_CONFIRM_BAND,
    P_TABLE_CAL,
    P_TABLE_READ,
    P_WATCH,
    P_HOP_WRITE,
    P_CLEAR_AND_RESUME,
    P_RECOVER_CLEAR,
    P_RELOCK,
    P_RESTART_OFF,
    P_RESTART_ENTRY,
    P_RESTART_EN,
    P_FAULT_OFF,
    P_FAULT,
    P_STOP
};

/* what follows a confirmed lock */
enum after {
    AFTER_CONFIRM,
    AFTER_TABLE
};

/* recovery rungs: wait for the logic's own relock, relock, restart, fault */
enum rung {
    RUNG_WAIT,
    RUNG_RELOCK,
    RUNG_RESTART,
    RUNG_FAULT
};

static uint32_t limit(const struct rr_fw *fw, uint32_t us)
{
    return us * fw->reads_per_us;
}

static void wait_lock(struct rr_fw *fw, uint32_t after)
{
    fw->phase = P_WAIT_LOCK;
    fw->after = after;
    fw->polls = limit(fw, RR_LOCK_US);
}

static void wait_seen(struct rr_fw *fw, uint32_t after)
{
    fw->phase = P_WAIT_SEEN;
    fw->after = after;
    fw->polls = limit(fw, RR_SEEN_US);
}

static void fault(struct rr_fw *fw, uint32_t cause)
{
    fw->report.faults++;
    fw->report.fault_cause = cause;
    fw->phase = P_FAULT_OFF;
}

/* the current rung's first access */
static void act(struct rr_fw *fw)
{
    switch (fw->rung) {
    case RUNG_WAIT:
        wait_lock(fw, AFTER_CONFIRM);
        break;
    case RUNG_RELOCK:
        fw->phase = P_RELOCK;
        break;
    case RUNG_RESTART:
        fw->phase = P_RESTART_OFF;
        break;
    default:
        fault(fw, fw->cause);
        break;
    }
}

static void climb(struct rr_fw *fw)
{
    fw->rung++;
    act(fw);
}

static void calibrate(struct rr_fw *fw)
{
    if (++fw->table_attempts > RR_TABLE_ATTEMPTS)
        fault(fw, RR_CAUSE_TABLE);
    else
        fw->phase = P_TABLE_CAL;
}

static uint32_t cause_of(uint32_t flags)
{
    if (flags & RR_STATUS_CAL_ERR)
        return RR_CAUSE_CAL_ERR;
    if (flags & RR_STATUS_REF_LOST)
        return RR_CAUSE_REF_LOST;
    return RR_CAUSE_LOL;
}

static void enter_recovery(struct rr_fw *fw, uint32_t cause, uint32_t flags)
{
    fw->report.state = RR_STATE_RECOVER;
    fw->report.branches[cause]++;
    fw->cause = cause;
    /* the logic searches again by itself after lol and ref_lost, never out of its error state */
    fw->rung = (cause == RR_CAUSE_LOL || cause == RR_CAUSE_REF_LOST) ? RUNG_WAIT : RUNG_RELOCK;
    fw->clear = flags;
    if (flags)
        fw->phase = P_RECOVER_CLEAR;
    else
        act(fw);
}

static int garbled_status(uint32_t status)
{
    if (status & ~RR_STATUS_DEFINED)
        return 1;
    /* locked is masked by hop_busy in the register itself */
    return (status & RR_STATUS_LOCKED) && (status & RR_STATUS_HOP_BUSY);
}

static void note_flags(struct rr_fw *fw, uint32_t flags)
{
    if (flags & RR_STATUS_LOL)
        fw->report.flags_seen[RR_CAUSE_LOL]++;
    if (flags & RR_STATUS_CAL_ERR)
        fw->report.flags_seen[RR_CAUSE_CAL_ERR]++;
    if (flags & RR_STATUS_REF_LOST)
        fw->report.flags_seen[RR_CAUSE_REF_LOST]++;
}

/* A read that cannot be a register's value is read again, and a run of them is a fault. Returns 1
 * when the caller must not act on the value. */
static int reject(struct rr_fw *fw, int garbled)
{
    if (!garbled) {
        fw->garbled_run = 0;
        return 0;
    }
    fw->report.garbled++;
    fw->garbled_run++;
    if (fw->garbled_run > RR_GARBLED_LIMIT) {
        fw->garbled_run = 0;
        fw->report.branches[RR_CAUSE_GARBLED]++;
        fault(fw, RR_CAUSE_GARBLED);
    }
    return 1;
}

static void timeout(struct rr_fw *fw)
{
    if (fw->report.state == RR_STATE_RECOVER) {
        climb(fw);
        return;
    }
    enter_recovery(fw, RR_CAUSE_TIMEOUT, 0);
}

/* flags in a wait: outside recovery each one opens it; inside, lol and ref_lost are the logic's own
 * relock at work and are cleared, and cal_err climbs a rung */
static void on_flags(struct rr_fw *fw, uint32_t flags)
{
    if (fw->report.state != RR_STATE_RECOVER) {
        enter_recovery(fw, cause_of(flags), flags);
        return;
    }
    fw->clear = flags;
    if (flags & RR_STATUS_CAL_ERR) {
        fw->rung++;
        fw->phase = P_RECOVER_CLEAR;
        return;
    }
    fw->resume = fw->phase;
    fw->phase = P_CLEAR_AND_RESUME;
}

static void on_status(struct rr_fw *fw, uint32_t status)
{
    uint32_t flags = status & RR_STATUS_W1C;
    uint32_t confirmed = (status & (RR_STATUS_LOCKED | RR_STATUS_HOP_BUSY | RR_STATUS_CAL_BUSY)) == RR_STATUS_LOCKED;

    if (reject(fw, garbled_status(status)))
        return;
    fw->report.status = status;
    fw->report.near_edge = (status & RR_STATUS_NEAR_EDGE) != 0;
    note_flags(fw, flags);

    if (flags) {
        on_flags(fw, flags);
        return;
    }

    switch (fw->phase) {
    case P_WAIT_SEEN:
        if (status & RR_STATUS_CAL_BUSY)
            wait_lock(fw, fw->after);
        else if (--fw->polls == 0)
            timeout(fw);
        break;
    case P_WAIT_LOCK:
        if (confirmed) {
            fw->index = 0;
            fw->phase = fw->after == AFTER_TABLE ? P_TABLE_READ : P_CONFIRM_RATIO;
        } else if (--fw->polls == 0) {
            timeout(fw);
        }
        break;
    case P_WATCH:
        if (!confirmed) {
            /* a search of the logic's own, the near-edge rule's */
            fw->report.state = RR_STATE_RELOCK;
            wait_lock(fw, AFTER_CONFIRM);
        }
        break;
    default:
        break;
    }
}

static void on_ratio(struct rr_fw *fw, uint32_t value)
{
    if (reject(fw, (value & ~RR_RATIO_DEFINED) != 0))
        return;
    if (value + RR_N_MIN == fw->report.target) {
        fw->phase = P_CONFIRM_BAND;
        return;
    }
    /* RATIO reads the last ratio written: another writer, or a write that was lost */
    if (++fw->ratio_attempts > RR_RATIO_ATTEMPTS) {
        fault(fw, RR_CAUSE_GARBLED);
        return;
    }
    fw->phase = P_HOP_WRITE;
}

static void confirm(struct rr_fw *fw, uint32_t band)
{
    fw->report.band = band;
    fw->report.ratio = fw->report.target;
    fw->report.confirmations++;
    if (fw->report.state == RR_STATE_RECOVER)
        fw->report.recoveries++;
    fw->report.state = RR_STATE_LOCKED;
    fw->rung = RUNG_WAIT;
    fw->cause = RR_CAUSE_NONE;
    fw->ratio_attempts = 0;
    if (fw->want_table && !fw->report.table_built)
        calibrate(fw);
    else
        fw->phase = P_WATCH;
}

static void on_table(struct rr_fw *fw, uint32_t entry)
{
    if (reject(fw, (entry & ~RR_TABLE_DEFINED) != 0))
        return;
    fw->report.table[fw->index] = entry;
    if (!(entry & RR_TABLE_VALID)) {
        /* the calibration ended without this entry: once more */
        fw->report.branches[RR_CAUSE_TABLE]++;
        calibrate(fw);
        return;
    }
    if (++fw->index == RR_RATIOS) {
        fw->report.table_built = 1;
        fw->want_table = 0;
        fw->table_attempts = 0;
        fw->phase = P_CONFIRM_RATIO;
    }
}

static void on_read(struct rr_fw *fw, uint32_t value)
{
    switch (fw->phase) {
    case P_WAIT_SEEN:
    case P_WAIT_LOCK:
    case P_WATCH:
        on_status(fw, value);
        break;
    case P_CONFIRM_RATIO:
        on_ratio(fw, value);
        break;
    case P_CONFIRM_BAND:
        if (!reject(fw, (value & ~RR_BAND_DEFINED) != 0))
            confirm(fw, value & RR_BAND_BAND_MASK);
        break;
    case P_TABLE_READ:
        on_table(fw, value);
        break;
    default:
        break;
    }
}

/* a write has no answer: the phase after it */
static void on_write(struct rr_fw *fw)
{
    switch (fw->phase) {
    case P_START_OFF:
        fw->phase = P_START_CLEAR;
        break;
    case P_START_CLEAR:
        fw->phase = P_START_RATIO;
        break;
    case P_START_RATIO:
        fw->phase = P_START_EN;
        break;
    case P_START_EN:
        wait_lock(fw, AFTER_CONFIRM);
        break;
    case P_TABLE_CAL:
        wait_seen(fw, AFTER_TABLE);
        break;
    case P_HOP_WRITE:
        wait_lock(fw, AFTER_CONFIRM);
        break;
    case P_CLEAR_AND_RESUME:
        fw->phase = fw->resume;
        break;
    case P_RECOVER_CLEAR:
        act(fw);
        break;
    case P_RELOCK:
        wait_seen(fw, AFTER_CONFIRM);
        break;
    case P_RESTART_OFF:
        fw->phase = P_RESTART_ENTRY;
        break;
    case P_RESTART_ENTRY:
        fw->phase = P_RESTART_EN;
        break;
    case P_RESTART_EN:
        wait_lock(fw, AFTER_CONFIRM);
        break;
    case P_FAULT_OFF:
        fw->report.state = RR_STATE_FAULT;
        fw->phase = P_FAULT;
        break;
    case P_STOP:
        fw->report.state = RR_STATE_OFF;
        fw->phase = P_OFF;
        break;
    default:
        break;
    }
}

static void start(struct rr_fw *fw)
{
    fw->report.target = fw->want_ratio;
    fw->report.ratio = 0;
    fw->report.state = RR_STATE_POWER_UP;
    fw->rung = RUNG_WAIT;
    fw->cause = RR_CAUSE_NONE;
    fw->garbled_run = 0;
    fw->ratio_attempts = 0;
    fw->table_attempts = 0;
    fw->phase = P_START_OFF;
}

/* governor requests, where the phase allows them */
static void take_requests(struct rr_fw *fw)
{
    if (fw->stop_pending) {
        fw->stop_pending = 0;
        fw->want_on = 0;
        fw->phase = P_STOP;
        return;
    }
    if (fw->want_on) {
        fw->want_on = 0;
        if (fw->phase == P_OFF || fw->phase == P_FAULT) {
            start(fw);
            return;
        }
    }
    if (fw->phase != P_WATCH)
        return;
    if (fw->want_table && !fw->report.table_built) {
        calibrate(fw);
    } else if (fw->want_ratio != fw->report.ratio) {
        fw->phase = P_HOP_WRITE;
    }
}

static void access(struct rr_access *next, uint32_t op, uint32_t addr, uint32_t data)
{
    next->op = op;
    next->addr = addr;
    next->data = data;
}

static void emit(struct rr_fw *fw, struct rr_access *next)
{
    switch (fw->phase) {
    case P_START_OFF:
    case P_RESTART_OFF:
    case P_FAULT_OFF:
    case P_STOP:
        access(next, RR_OP_WRITE, RR_CTRL, 0);
        break;
    case P_START_CLEAR:
        access(next, RR_OP_WRITE, RR_STATUS, RR_STATUS_W1C);
        break;
    case P_START_RATIO:
        access(next, RR_OP_WRITE, RR_RATIO, fw->report.target - RR_N_MIN);
        break;
    case P_START_EN:
    case P_RESTART_EN:
        access(next, RR_OP_WRITE, RR_CTRL, RR_CTRL_EN);
        break;
    case P_WAIT_SEEN:
    case P_WAIT_LOCK:
    case P_WATCH:
        access(next, RR_OP_READ, RR_STATUS, 0);
        break;
    case P_CONFIRM_RATIO:
        access(next, RR_OP_READ, RR_RATIO, 0);
        break;
    case P_CONFIRM_BAND:
        access(next, RR_OP_READ, RR_BAND, 0);
        break;
    case P_TABLE_CAL:
        fw->report.state = RR_STATE_TABLE;
        access(next, RR_OP_WRITE, RR_CTRL, RR_CTRL_EN | RR_CTRL_CALIBRATE);
        break;
    case P_TABLE_READ:
        access(next, RR_OP_READ, RR_TABLE(fw->index), 0);
        break;
    case P_HOP_WRITE:
        fw->report.state = RR_STATE_HOP;
        fw->report.target = fw->want_ratio;
        access(next, RR_OP_WRITE, RR_RATIO, fw->report.target - RR_N_MIN);
        break;
    case P_CLEAR_AND_RESUME:
    case P_RECOVER_CLEAR:
        access(next, RR_OP_WRITE, RR_STATUS, fw->clear);
        break;
    case P_RELOCK:
        access(next, RR_OP_WRITE, RR_CTRL, RR_CTRL_EN | RR_CTRL_RELOCK);
        break;
    case P_RESTART_ENTRY:
        /* the entry that failed is searched afresh */
        access(next, RR_OP_WRITE, RR_TABLE(fw->report.target - RR_N_MIN), 0);
        break;
    default:
        access(next, RR_OP_NONE, 0, 0);
        break;
    }
}

void rr_init(struct rr_fw *fw, uint32_t reads_per_us)
{
    memset(fw, 0, sizeof *fw);
    fw->reads_per_us = reads_per_us ? reads_per_us : 1u;
    fw->want_ratio = RR_N_MIN;
    fw->report.target = RR_N_MIN;
    fw->phase = P_OFF;
    fw->last_op = RR_OP_NONE;
}

size_t rr_fw_size(void)
{
    return sizeof(struct rr_fw);
}

size_t rr_report_size(void)
{
    return sizeof(struct rr_report);
}

static int valid_ratio(uint32_t n)
{
    return n >= RR_N_MIN && n <= RR_N_MAX;
}

int rr_start(struct rr_fw *fw, uint32_t n)
{
    if (!valid_ratio(n))
        return -1;
    fw->want_ratio = n;
    fw->want_on = 1;
    return 0;
}

int rr_set_ratio(struct rr_fw *fw, uint32_t n)
{
    if (!valid_ratio(n))
        return -1;
    fw->want_ratio = n;
    return 0;
}

void rr_build_table(struct rr_fw *fw)
{
    fw->want_table = 1;
    fw->table_attempts = 0;
    fw->report.table_built = 0;
}

void rr_stop(struct rr_fw *fw)
{
    fw->stop_pending = 1;
}

uint32_t rr_step(struct rr_fw *fw, uint32_t last_read, struct rr_access *next)
{
    if (fw->last_op == RR_OP_READ)
        on_read(fw, last_read);
    else if (fw->last_op == RR_OP_WRITE)
        on_write(fw);
    take_requests(fw);
    emit(fw, next);
    fw->last_op = next->op;
    return next->op;
}

void rr_get_report(const struct rr_fw *fw, struct rr_report *out)
{
    *out = fw->report;
}

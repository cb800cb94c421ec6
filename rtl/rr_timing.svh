// band search and lock detection, in reference cycles

// band search: hold at vpre, settle, then count fdiv edges
localparam int SETTLE_CYCLES = 48;
localparam int WINDOW_CYCLES = 32;
// a count below this is a dead ring or a failing divider, never "too slow"
localparam int COUNT_FLOOR = 4;

// lock: counts captured on ref's falling edge
localparam int LOCK_WINDOWS = 2;
localparam int LOCK_TOLERANCE = 1;

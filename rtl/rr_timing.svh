// band search and lock detection, in reference cycles

// start-up: the bias generator's start, then vctrl tied to vpre before a search's first band
localparam int BIAS_CYCLES = 64;
// six us, five time constants of the hold network at ss_hot (1.17 us): a count taken on a moving
// vctrl can store a wrong band
localparam int PRESET_CYCLES = 384;

// band search: hold at vpre, settle, then count fdiv edges
localparam int SETTLE_CYCLES = 48;
localparam int WINDOW_CYCLES = 32;
// The chosen band and the next one up are compared by their counts' sum against 2 W. Each count is
// one fdiv edge either way of its true value, set by the window's phase, so a sum within TIE_COUNTS
// of 2 W leaves the choice to the phases: both bands are then counted again over FINE_CYCLES, twelve
// windows, and the choice stands on a true margin of 1/6 of a count of W
// (doc/notes/logic-band-tie.md).
localparam int TIE_COUNTS = 1;
localparam int FINE_CYCLES = 384;
// a count below this is a dead ring or a failing divider, never "too slow"
localparam int COUNT_FLOOR = 4;

// lock: counts captured on ref's falling edge
localparam int LOCK_WINDOWS = 2;
localparam int LOCK_TOLERANCE = 1;

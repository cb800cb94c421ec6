// band search and lock detection, in reference cycles
localparam int SETTLE_CYCLES = 48;
localparam int WINDOW_CYCLES = 32
localparam int COUNT_FLOOR = 4;
localparam int LOCK_WINDOWS = 2;
localparam int LOCK_TOLERANCE = 1;

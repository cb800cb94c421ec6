module rr_ctrl (input logic pclk

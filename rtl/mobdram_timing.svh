// Typed out by mobdram/timing.py from its table; do not edit.
localparam int ACCESS_HALVES = 16;
localparam int DATA_VALID_HALF = 8;
localparam int ROW_READY_HALF = 14;
localparam logic [15:0] EQ_LEVELS = 16'b1100000000000000;
localparam logic [15:0] WL_EN_LEVELS = 16'b0000111111000011;
localparam logic [15:0] SAN_EN_LEVELS = 16'b0001111111111000;
localparam logic [15:0] SAP_EN_LEVELS = 16'b0001111111110000;
localparam logic [15:0] CSL_EN_LEVELS = 16'b0000011111100000;
localparam logic [15:0] WLB_EN_LEVELS = 16'b0000011110000000;

// reset taps of the training tests
localparam int RESET_PRE = 0;
localparam int RESET_MAIN = 22;
localparam int RESET_POST = -10;

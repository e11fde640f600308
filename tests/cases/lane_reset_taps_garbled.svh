// reset taps of the training tests, main cut short
localparam int RESET_PRE = 0;
localparam int RESET_MAIN = 2
localparam int RESET_POST = -10;

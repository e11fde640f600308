// reset taps of the training tests, one step of post away
localparam int RESET_PRE = 0;
localparam int RESET_MAIN = 21;
localparam int RESET_POST = -11;

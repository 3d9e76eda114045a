// Single-vector wrapper of tdc_encoder for the d_cosim bridge

// The port order that vlnggen reads from the generated model is not the
// declared one, so the bridge sees one input and one output vector.
// The d_cosim instance lists each vector most significant bit first:
//   din  = {clk, rst_n, flag_over, flag_under, therm[15:1]}
//   dout = {code[3:0], over, under, valid}

module tdc_encoder_cosim (
    input  wire [18:0] din,
    output wire [6:0]  dout
);

    wire        clk        = din[18];
    wire        rst_n      = din[17];
    wire        flag_over  = din[16];
    wire        flag_under = din[15];
    wire [15:1] therm      = din[14:0];

    wire [3:0] code;
    wire       over;
    wire       under;
    wire       valid;

    tdc_encoder encoder (
        .clk        (clk),
        .rst_n      (rst_n),
        .therm      (therm),
        .flag_over  (flag_over),
        .flag_under (flag_under),
        .code       (code),
        .over       (over),
        .under      (under),
        .valid      (valid)
    );

    assign dout = {code, over, under, valid};

endmodule

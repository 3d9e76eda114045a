// Thermometer-to-binary encoder for the zaptimeamp fine TDC.
//
// The 15 thermometer bits and the two range flags are registered on the
// rising edge of clk, one cycle after the conversion that produced them.
// In the following cycle we count the ones (so a bubble costs at most one
// code instead of a large jump), force the code to 15 on over and to 0 on
// under (over wins if both are set), and register code, flags and valid.
// The flags themselves are passed through unchanged. rst_n is the
// synchronised reset, released on a falling clk edge, and valid rises on
// the third rising edge after its release and then stays high.

module tdc_encoder (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:1] therm,
    input  logic        flag_over,
    input  logic        flag_under,
    output logic [3:0]  code,
    output logic        over,
    output logic        under,
    output logic        valid
);

    logic [15:1] therm_q;
    logic        over_q;
    logic        under_q;
    logic [1:0]  valid_pipe;
    logic [3:0]  ones;

    // raw bits
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            therm_q <= '0;
            over_q  <= 1'b0;
            under_q <= 1'b0;
        end else begin
            therm_q <= therm;
            over_q  <= flag_over;
            under_q <= flag_under;
        end
    end

    // ones count
    always_comb begin
        ones = 4'd0;
        for (int i = 1; i <= 15; i++)
            ones = ones + {3'd0, therm_q[i]};
    end

    // code and flags
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code  <= 4'd0;
            over  <= 1'b0;
            under <= 1'b0;
        end else begin
            if (over_q)
                code <= 4'd15;
            else if (under_q)
                code <= 4'd0;
            else
                code <= ones;
            over  <= over_q;
            under <= under_q;
        end
    end

    // valid after three edges
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            valid_pipe <= 2'b00;
            valid      <= 1'b0;
        end else begin
            valid_pipe <= {valid_pipe[0], 1'b1};
            valid      <= valid_pipe[1];
        end
    end

endmodule

// Thermometer-to-binary encoder for the zaptimeamp fine TDC.
//
// The 15 thermometer bits and the two range flags are registered on the
// rising edge of clk, one cycle after the conversion that produced them.
// In the following cycle we count the ones (so a bubble costs at most one
// code instead of a large jump), force the code to 15 on over and to 0 on
// under (over wins if both are set), and register code, flags and valid.
// The flags themselves are passed through unchanged. rst_n is the
// synchronised reset, released on a falling clk edge one period after the
// analog reset, so the first rising edge after its release registers the
// first conversion and valid rises with its code on the second edge.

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
    logic        converted;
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

    // valid with the first code
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            converted <= 1'b0;
            valid     <= 1'b0;
        end else begin
            converted <= 1'b1;
            valid     <= converted;
        end
    end

endmodule

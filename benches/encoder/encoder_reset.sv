// Unknown encoder outputs around reset, with the converter model running
`timescale 1ps / 1fs

// Icarus passes no parameter on to a string parameter, so the file name is a macro.
`ifndef PARAMETER_FILE
`define PARAMETER_FILE "ideal.params"
`endif

module encoder_reset;

    localparam realtime HALF = 2000.0;
    localparam realtime INPUTS_HIGH = 1500.0;
    localparam real     NONE = -1.0e9;

    logic       reference;
    logic       fb;
    logic       clk = 1'b0;
    logic       rst_n;
    logic [3:0] code;
    logic       over;
    logic       under;
    logic       valid;

    zaptimeamp_model #(.PARAMS(`PARAMETER_FILE)) dut (
        .\ref  (reference),
        .fb    (fb),
        .clk   (clk),
        .rst_n (rst_n),
        .code  (code),
        .over  (over),
        .under (under),
        .valid (valid)
    );

    always #(HALF) clk = ~clk;

    // raw bits unknown at power-up, whatever the model starts from
    initial begin
        dut.therm = 'x;
        dut.flag_over = 1'bx;
        dut.flag_under = 1'bx;
    end

    int cycles = 0;
    int samples = 0;
    int unknown_outputs = 0;
    int releases = 0;
    int releases_applied = 0;
    int releases_without_valid = 0;
    bit sampling = 1'b0;
    bit valid_seen = 1'b1;

    // every output bit just after every clk edge
    always @(posedge clk or negedge clk)
        if (sampling) begin
            #1;
            samples++;
            for (int i = 0; i < 4; i++)
                if ($isunknown(code[i]))
                    unknown_outputs++;
            if ($isunknown(over))
                unknown_outputs++;
            if ($isunknown(under))
                unknown_outputs++;
            if ($isunknown(valid))
                unknown_outputs++;
            if (valid === 1'b1)
                valid_seen = 1'b1;
        end

    // each release must reach a converted code before the next assertion
    always @(negedge rst_n) begin
        sampling = 1'b1;
        if (!valid_seen)
            releases_without_valid++;
    end

    always @(posedge rst_n) begin
        releases++;
        valid_seen = 1'b0;
    end

    // One clk period from a falling edge to the next: ref with the rising edge, fb Tin
    // later, rst_n changed at the given offsets from the rising edge.
    task automatic run_cycle(input real tin, input real assert_at = NONE, input real release_at = NONE);
        fork
            begin
                #(HALF) reference = 1'b1;
            end
            begin
                #(HALF + tin) fb = 1'b1;
            end
            if (assert_at != NONE) begin
                #(HALF + assert_at) rst_n = 1'b0;
            end
            if (release_at != NONE) begin
                #(HALF + release_at) rst_n = 1'b1;
                releases_applied++;
            end
            #(HALF + INPUTS_HIGH);
        join
        reference = 1'b0;
        fb = 1'b0;
        cycles++;
        @(negedge clk);
    endtask

    task automatic random_cycles(input int count, inout int seed);
        for (int i = 0; i < count; i++)
            run_cycle(-12.0 + 24.0 * (($random(seed) & 32'h7fffffff) / 2147483648.0));
    endtask

    initial begin : stimulus
        int seed;

        seed = 7177;
        reference = 1'b0;
        fb = 1'b0;
        rst_n = 1'b0;
        sampling = 1'b1;
        @(negedge clk);

        // power-up, released in the low half
        random_cycles(2, seed);
        run_cycle(2.0, NONE, -900.0);
        random_cycles(6, seed);

        // high half, then 5 ps after ref and before fb
        run_cycle(-3.0, 1200.0);
        run_cycle(1.0, NONE, 800.0);
        random_cycles(6, seed);
        run_cycle(4.0, -600.0);
        run_cycle(9.0, NONE, 5.0);
        random_cycles(6, seed);

        // low half, 1 ps before a rising and at a falling clk edge
        run_cycle(0.0, 300.0);
        run_cycle(-5.0, NONE, -1100.0);
        random_cycles(6, seed);
        run_cycle(6.0, 1000.0);
        run_cycle(-2.0, NONE, -1.0);
        random_cycles(6, seed);
        run_cycle(3.0, -1500.0);
        run_cycle(3.0);
        run_cycle(-8.0, NONE, -2000.0);
        random_cycles(6, seed);

        // short pulses: no falling clk edge inside, 10 ps, and one falling edge inside
        run_cycle(7.0, 250.0, 850.0);
        random_cycles(6, seed);
        run_cycle(-7.0, -1800.0, -200.0);
        random_cycles(6, seed);
        run_cycle(1.5, 600.0, 610.0);
        random_cycles(6, seed);
        run_cycle(-1.5, 1400.0);
        run_cycle(2.5, NONE, -1700.0);
        random_cycles(8, seed);

        if (!valid_seen)
            releases_without_valid++;
        if (releases != releases_applied || releases_without_valid > 0 || samples < 2 * cycles) begin
            $display("ERROR: %0d of %0d releases seen, %0d without a converted code, %0d samples in %0d clk cycles",
                     releases, releases_applied, releases_without_valid, samples, cycles);
            $fatal(1);
        end
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("samples = %0d", samples);
        $finish(0);
    end

endmodule

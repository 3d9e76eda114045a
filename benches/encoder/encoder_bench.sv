// Self-checking testbench of the encoder inside the converter model
`timescale 1ps / 1fs

// Icarus passes no parameter on to a string parameter, so the file name is a macro.
`ifndef PARAMETER_FILE
`define PARAMETER_FILE "ideal.params"
`endif

module encoder_bench;

    localparam realtime HALF = 2000.0;
    localparam realtime INPUTS_HIGH = 1500.0;
    localparam real     NONE = -1.0e9;
    localparam int      RANDOM_CONVERSIONS = 3000;
    localparam int      EDGES = 8192;
    localparam int      DETAILED = 10;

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

    // two-stage reset synchroniser as specified
    int falls_released = 0;

    always @(negedge clk or negedge rst_n)
        if (!rst_n)
            falls_released <= 0;
        else if (falls_released < 2)
            falls_released <= falls_released + 1;

    // input edge times, compared as the model compares them
    realtime ref_time;
    realtime fb_time;

    always @(posedge reference)
        ref_time = $realtime;

    always @(posedge fb)
        fb_time = $realtime;

    // what was applied at each rising clk edge
    int         edge_count = 0;
    bit         encoder_running [0:EDGES];
    bit         applied [0:EDGES];
    string      case_name [0:EDGES];
    real        case_tin [0:EDGES];
    bit         case_lone [0:EDGES];
    logic [3:0] case_code [0:EDGES];
    logic       case_over [0:EDGES];
    logic       case_under [0:EDGES];

    int conversions = 0;
    int random_conversions = 0;
    int seed = 20240611;
    int checks = 0;
    int failures = 0;
    int last_checked = 0;

    // One clk period from a falling edge to the next. ref rises with clk and fb Tin later
    // (earlier when Tin is negative). rst_n changes at the given offsets from the rising edge.
    task automatic run_cycle(input string name, input real tin, input bit with_ref = 1'b1,
                             input bit with_fb = 1'b1, input real assert_at = NONE,
                             input real release_at = NONE);
        int         index;
        logic [16:0] raw;

        index = edge_count + 1;
        fork
            if (with_ref) begin
                #(HALF) reference = 1'b1;
            end
            if (with_fb) begin
                #(HALF + tin) fb = 1'b1;
            end
            if (assert_at != NONE) begin
                #(HALF + assert_at) rst_n = 1'b0;
            end
            if (release_at != NONE) begin
                #(HALF + release_at) rst_n = 1'b1;
            end
            #(HALF + INPUTS_HIGH);
        join
        reference = 1'b0;
        fb = 1'b0;

        applied[index] = 1'b1;
        case_name[index] = name;
        case_lone[index] = !(with_ref && with_fb);
        if (with_ref && with_fb) begin
            case_tin[index] = fb_time - ref_time;
            raw = dut.raw_bits(case_tin[index]);
            case_code[index] = dut.expected_code(case_tin[index]);
            case_over[index] = raw[16];
            case_under[index] = raw[15];
        end else begin
            case_tin[index] = 0.0;
            case_code[index] = with_ref ? 4'd15 : 4'd0;
            case_over[index] = with_ref;
            case_under[index] = !with_ref;
        end

        // far beyond the range the full-scale rule decides, not the model
        if (with_ref && with_fb && (case_tin[index] >= 50.0 || case_tin[index] <= -50.0)) begin
            case_code[index] = case_tin[index] > 0.0 ? 4'd15 : 4'd0;
            case_over[index] = case_tin[index] > 0.0;
            case_under[index] = case_tin[index] < 0.0;
        end

        conversions++;
        @(negedge clk);
    endtask

    task automatic compare(input int index, input string output_name, input logic [3:0] seen,
                           input logic [3:0] expected, input bit from_conversion);
        string source;
        checks++;
        if (seen !== expected) begin
            failures++;
            if (!from_conversion)
                source = "before the first converted code";
            else if (case_lone[index - 2])
                source = $sformatf("from the %0s conversion two edges earlier", case_name[index - 2]);
            else
                source = $sformatf("from the %0s conversion two edges earlier, Tin = %.6f ps",
                                   case_name[index - 2], case_tin[index - 2]);
            if (failures <= DETAILED)
                $display("check failed at %t (edge %0d): %0s = %0d, expected %0d %0s",
                         $realtime, index, output_name, seen, expected, source);
        end
    endtask

    // outputs a quarter period after each rising edge
    always @(posedge clk) begin : check_edge
        int index;
        bit from_conversion;

        edge_count++;
        index = edge_count;
        encoder_running[index] = falls_released >= 2;
        #(HALF / 2);

        from_conversion = falls_released >= 2 && index > 2 && encoder_running[index - 1];
        if (from_conversion && !applied[index - 2]) begin
            failures++;
            $display("check failed at %t (edge %0d): no conversion was applied two edges earlier",
                     $realtime, index);
        end else if (from_conversion) begin
            compare(index, "code", code, case_code[index - 2], 1'b1);
            compare(index, "over", {3'd0, over}, {3'd0, case_over[index - 2]}, 1'b1);
            compare(index, "under", {3'd0, under}, {3'd0, case_under[index - 2]}, 1'b1);
            compare(index, "valid", {3'd0, valid}, 4'd1, 1'b1);
        end else begin
            compare(index, "code", code, 4'd0, 1'b0);
            compare(index, "over", {3'd0, over}, 4'd0, 1'b0);
            compare(index, "under", {3'd0, under}, 4'd0, 1'b0);
            compare(index, "valid", {3'd0, valid}, 4'd0, 1'b0);
        end
        last_checked = index;
    end

    // first Tin on the fs grid between -40 and +40 ps at which a code or flag is reached
    function automatic bit reached(input int what, input int level, input real tin);
        logic [16:0] raw;
        raw = dut.raw_bits(tin);
        case (what)
            0: return dut.expected_code(tin) >= level;
            1: return raw[16];
            default: return !raw[15];
        endcase
    endfunction

    function automatic longint threshold_fs(input int what, input int level);
        longint low;
        longint high;
        longint middle;
        low = -40000;
        high = 40000;
        if (reached(what, level, low / 1000.0) || !reached(what, level, high / 1000.0)) begin
            $display("ERROR: code or flag %0d:%0d is not reached inside +-40 ps", what, level);
            $fatal(1);
        end
        while (high - low > 1) begin
            middle = (low + high) / 2;
            if (reached(what, level, middle / 1000.0))
                high = middle;
            else
                low = middle;
        end
        return high;
    endfunction

    // one in seven over +-40 ps, for the flags
    task automatic random_cycles(input int count);
        real tin;
        for (int i = 0; i < count; i++) begin
            tin = ($random(seed) & 32'h7fffffff) / 2147483648.0;
            if ((i % 7) == 3)
                tin = -40.0 + 80.0 * tin;
            else
                tin = -12.0 + 24.0 * tin;
            run_cycle("random", tin);
            random_conversions++;
        end
    endtask

    // stimulus
    initial begin : stimulus
        longint step;
        string  name;
        int     final_edge;

        $timeformat(-9, 3, " ns", 0);
        reference = 1'b0;
        fb = 1'b0;
        rst_n = 1'b0;
        @(negedge clk);

        // power-up, released in the low half of clk
        run_cycle("reset", 3.0);
        run_cycle("reset", -4.0);
        run_cycle("reset", 1.0, 1'b1, 1'b1, NONE, -700.0);
        random_cycles(1000);

        // released in the high half
        run_cycle("reset", 2.5, 1'b1, 1'b1, 1300.0);
        run_cycle("reset", -2.5);
        run_cycle("reset", 6.0, 1'b1, 1'b1, NONE, 700.0);
        random_cycles(20);

        // code thresholds, the flags' thresholds, zero and the ends of the range
        for (int what = 0; what < 3; what++)
            for (int level = 1; level <= (what == 0 ? 15 : 1); level++) begin
                step = threshold_fs(what, level);
                if (what == 0)
                    name = $sformatf("code %0d threshold", level);
                else
                    name = what == 1 ? "over threshold" : "under threshold";
                run_cycle(name, (step - 1) / 1000.0);
                run_cycle(name, step / 1000.0);
                run_cycle(name, (step + 1) / 1000.0);
            end
        run_cycle("zero", 0.0);
        run_cycle("range end", -10.0);
        run_cycle("range end", 10.0);
        run_cycle("zero", 0.0);

        // out of range. After +1 ns the converter is busy past the next cycle's -1 ns fb
        // edge, so a zero case goes between.
        run_cycle("out of range", 50.0);
        run_cycle("out of range", -50.0);
        run_cycle("out of range", 1000.0);
        run_cycle("zero", 0.0);
        run_cycle("out of range", -1000.0);
        run_cycle("out of range", -50.0);
        run_cycle("out of range", 50.0);
        random_cycles(10);

        // one input missing
        run_cycle("missing fb", 0.0, 1'b1, 1'b0);
        run_cycle("back-to-back", 1.5);
        run_cycle("back-to-back", -1.5);
        run_cycle("missing ref", 0.0, 1'b0, 1'b1);
        run_cycle("back-to-back", 4.0);
        run_cycle("back-to-back", -4.0);
        random_cycles(10);

        // asserted and released in the low half
        run_cycle("reset", 0.5, 1'b1, 1'b1, -1500.0);
        run_cycle("reset", -0.5);
        run_cycle("reset", 7.0, 1'b1, 1'b1, NONE, -400.0);
        random_cycles(500);

        // short pulses in the high and in the low half, no falling clk edge inside
        run_cycle("reset", 3.5, 1'b1, 1'b1, 300.0, 900.0);
        random_cycles(200);
        run_cycle("reset", -3.5, 1'b1, 1'b1, -1700.0, -300.0);
        random_cycles(200);

        // released 5 ps after ref, before fb, and 1 ps before each clk edge
        run_cycle("reset", 2.0, 1'b1, 1'b1, 1700.0);
        run_cycle("reset", 8.0, 1'b1, 1'b1, NONE, 5.0);
        random_cycles(20);
        run_cycle("reset", -6.0, 1'b1, 1'b1, 1100.0);
        run_cycle("reset", 5.0, 1'b1, 1'b1, NONE, 1999.0);
        random_cycles(20);
        run_cycle("reset", -7.0, 1'b1, 1'b1, 500.0);
        run_cycle("reset", 9.0, 1'b1, 1'b1, NONE, -1.0);
        random_cycles(RANDOM_CONVERSIONS - random_conversions);

        // the last conversion's code two edges on
        final_edge = edge_count + 2;
        wait (last_checked >= final_edge);
        if (checks < 4 * conversions) begin
            failures++;
            $display("only %0d checks for %0d conversions, at least %0d expected",
                     checks, conversions, 4 * conversions);
        end
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule

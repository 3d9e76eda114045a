// Timed real-number model of the zaptimeamp fine TDC, with the top's ports.
//
// Each conversion takes the time Tin between the held ref and fb edges, subtracts
// the input-referred offset, and passes it through the transfer tables of the
// front end (input pair and stage 1) and of stage 2 (Tout = T(Tin), interpolated
// between the points simulated at the corner). The 15 thermometer bits compare
// the amplified interval with the quantizer's thresholds, measured through its
// flip-flops, and appear after the summed stage and quantizer delays. The
// encoder RTL runs inside unchanged.
// All parameters come from one file written by the model bench at one corner.

`timescale 1ps / 1fs

module zaptimeamp_model #(
    parameter string PARAMS = "model_params.txt"
) (
    input  logic       \ref ,
    input  logic       fb,
    input  logic       clk,
    input  logic       rst_n,
    output logic [3:0] code,
    output logic       over,
    output logic       under,
    output logic       valid
);

    localparam int TABLE_SIZE = 64;

    // parameters read from the file, in ps
    real offset;
    real pair_delay;
    real quantizer_delay;
    real reset_width;
    real threshold [1:15];
    real stage_in    [1:2][0:TABLE_SIZE-1];
    real stage_out   [1:2][0:TABLE_SIZE-1];
    real stage_delay [1:2][0:TABLE_SIZE-1];
    int  stage_points [1:2];
    real stage_over  [1:2];
    real stage_under [1:2];

    // Parameter file: one item a line, "key value...", and "# " starts a comment.
    // Icarus compares strings unreliably, so keys are read into plain vectors.
    localparam int KEY_BITS = 8 * 24;
    localparam int LINE_BITS = 8 * 256;

    function automatic void fail(input logic [LINE_BITS:1] line);
        $display("zaptimeamp_model: %0s: bad or missing line '%0s'", PARAMS, line);
        $fatal(1);
    endfunction

    initial begin : read_parameters
        int                 file;
        int                 fields;
        int                 stage;
        int                 index;
        logic [18:0]        seen;
        logic [LINE_BITS:1] line;
        logic [KEY_BITS:1]  key;
        real                value [0:2];

        stage_points[1] = 0;
        stage_points[2] = 0;
        seen = '0;
        file = $fopen(PARAMS, "r");
        if (file == 0)
            fail("(cannot open the file)");
        while ($fgets(line, file) > 0) begin
            key = '0;
            fields = $sscanf(line, "%s %f %f %f", key, value[0], value[1], value[2]);
            if (fields <= 0 || key == "#")
                continue;
            stage = (key == "stage2_point" || key == "stage2_over_ps" || key == "stage2_under_ps") ? 2 : 1;
            if (fields < 2)
                fail(line);
            else if (key == "offset_ps") begin
                offset = value[0];
                seen[0] = 1'b1;
            end else if (key == "pair_delay_ps") begin
                pair_delay = value[0];
                seen[1] = 1'b1;
            end else if (key == "quantizer_delay_ps") begin
                quantizer_delay = value[0];
                seen[2] = 1'b1;
            end else if (key == "reset_ps") begin
                reset_width = value[0];
                seen[3] = 1'b1;
            end else if (key == "stage1_over_ps" || key == "stage2_over_ps")
                stage_over[stage] = value[0];
            else if (key == "stage1_under_ps" || key == "stage2_under_ps")
                stage_under[stage] = value[0];
            else if (key == "stage1_point" || key == "stage2_point") begin
                index = stage_points[stage];
                if (fields != 4 || index == TABLE_SIZE
                        || (index > 0 && value[0] <= stage_in[stage][index - 1]))
                    fail(line);
                stage_in[stage][index] = value[0];
                stage_out[stage][index] = value[1];
                stage_delay[stage][index] = value[2];
                stage_points[stage] = index + 1;
            end else if (key == "threshold") begin
                index = $rtoi(value[0]);
                if (fields != 3 || index < 1 || index > 15)
                    fail(line);
                threshold[index] = value[1];
                seen[3 + index] = 1'b1;
            end else
                fail(line);
        end
        $fclose(file);
        if (!(&seen))
            fail("(a scalar or threshold is missing)");
        if (stage_points[1] < 2 || stage_points[2] < 2)
            fail("(each stage needs at least two points)");
    end

    // stage transfer, linear between the simulated points and held beyond them
    function automatic real interpolate(input int stage, input real x, input bit want_delay);
        int  last;
        real fraction;
        last = stage_points[stage] - 1;
        if (x <= stage_in[stage][0])
            return want_delay ? stage_delay[stage][0] : stage_out[stage][0];
        if (x >= stage_in[stage][last])
            return want_delay ? stage_delay[stage][last] : stage_out[stage][last];
        for (int i = 1; i <= last; i++)
            if (x <= stage_in[stage][i]) begin
                fraction = (x - stage_in[stage][i - 1]) / (stage_in[stage][i] - stage_in[stage][i - 1]);
                if (want_delay)
                    return stage_delay[stage][i - 1] + fraction * (stage_delay[stage][i] - stage_delay[stage][i - 1]);
                return stage_out[stage][i - 1] + fraction * (stage_out[stage][i] - stage_out[stage][i - 1]);
            end
        return 0.0;
    endfunction

    // Tout2 for an input interval Tin (ps)
    function automatic real amplify(input real tin);
        return interpolate(2, interpolate(1, tin - offset, 0), 0);
    endfunction

    // later input edge to settled thermometer bits (ps)
    function automatic real latency(input real tin);
        real tout1;
        tout1 = interpolate(1, tin - offset, 0);
        return pair_delay + interpolate(1, tin - offset, 1) + interpolate(2, tout1, 1) + quantizer_delay;
    endfunction

    // raw bits for Tin: {flag_over, flag_under, therm[15:1]}
    function automatic logic [16:0] raw_bits(input real tin);
        real        tin1;
        real        tout1;
        real        tout2;
        logic [15:1] bits;
        logic        over_flag;
        logic        under_flag;
        tin1 = tin - offset;
        tout1 = interpolate(1, tin1, 0);
        tout2 = interpolate(2, tout1, 0);
        for (int k = 1; k <= 15; k++)
            bits[k] = tout2 > threshold[k];
        over_flag = tin1 > stage_over[1] || tout1 > stage_over[2];
        under_flag = tin1 < stage_under[1] || tout1 < stage_under[2];
        return {over_flag, under_flag, bits};
    endfunction

    // code the converter gives for Tin, without the encoder's timing
    function automatic logic [3:0] expected_code(input real tin);
        logic [16:0] raw;
        raw = raw_bits(tin);
        if (raw[16])
            return 4'd15;
        if (raw[15])
            return 4'd0;
        return 4'($countones(raw[14:0]));
    endfunction

    // rst_n synchroniser on the falling clk edge, cleared while rst_n is low;
    // the analog reset holds until the first stage is set
    logic sync_first;
    logic rstn_sync;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sync_first <= 1'b0;
            rstn_sync  <= 1'b0;
        end else begin
            sync_first <= 1'b1;
            rstn_sync  <= sync_first;
        end
    end

    // Conversion: the input pair holds the first rising edge of each input while
    // the converter is idle. Both edges convert at once; a lone edge converts as
    // full scale once clk has fallen, as the hardware's time-out does.
    logic [15:1] therm;
    logic        flag_over;
    logic        flag_under;
    logic        busy;
    logic        ref_held;
    logic        fb_held;
    realtime     ref_time;
    realtime     fb_time;

    initial begin
        therm = 'x;
        flag_over = 1'bx;
        flag_under = 1'bx;
        busy = 1'b0;
        ref_held = 1'b0;
        fb_held = 1'b0;
    end

    always @(posedge \ref )
        if (sync_first && !busy && !ref_held) begin
            ref_held = 1'b1;
            ref_time = $realtime;
            if (fb_held)
                convert(fb_time - ref_time);
        end

    always @(posedge fb)
        if (sync_first && !busy && !fb_held) begin
            fb_held = 1'b1;
            fb_time = $realtime;
            if (ref_held)
                convert(fb_time - ref_time);
        end

    always @(negedge clk)
        if (!busy && (ref_held ^ fb_held))
            convert(ref_held ? 1.0e6 : -1.0e6);

    always @(negedge sync_first) begin
        ref_held = 1'b0;
        fb_held = 1'b0;
    end

    // A flagged conversion, and a lone edge, is decided by one side of a latch
    // without regeneration, so it is timed as a centred input.
    task automatic convert(input real tin);
        logic [16:0] raw;
        realtime     done;
        busy = 1'b1;
        raw = raw_bits(tin);
        done = (raw[16] || raw[15]) ? latency(offset) : latency(tin);
        fork
            begin
                #(done) {flag_over, flag_under, therm} = raw;
                #(reset_width);
                ref_held = 1'b0;
                fb_held = 1'b0;
                busy = 1'b0;
            end
        join_none
    endtask

    // encoder, as in the product
    tdc_encoder encoder (
        .clk        (clk),
        .rst_n      (rstn_sync),
        .therm      (therm),
        .flag_over  (flag_over),
        .flag_under (flag_under),
        .code       (code),
        .over       (over),
        .under      (under),
        .valid      (valid)
    );

endmodule

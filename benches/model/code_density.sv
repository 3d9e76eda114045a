// Code density of the model over uniform inputs that cover every code, and the model's
// Tout2 at the gain points. Runs in the folder that holds model_params.txt.

`timescale 1ps / 1fs

module code_density;

    logic       ref_in = 1'b0;
    logic       fb = 1'b0;
    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [3:0] code;
    logic       over;
    logic       under;
    logic       valid;

    zaptimeamp_model dut (
        .\ref  (ref_in),
        .fb    (fb),
        .clk   (clk),
        .rst_n (rst_n),
        .code  (code),
        .over  (over),
        .under (under),
        .valid (valid)
    );

    always #2000 clk = ~clk;

    int  samples;
    int  seed;
    int  counts [0:15];
    int  mismatches;
    real low;
    real high;
    real lsb;
    real offset;
    real tins [$];

    // input thresholds of codes 1 and 15, and the input offset (Tout2 = 0)
    task automatic find_range;
        real first;
        real last;
        real tin;
        bit  found;
        found = 0;
        for (int step = -20000; step <= 20000; step++) begin
            tin = step * 0.005;
            if (dut.expected_code(tin) >= 1 && !found) begin
                first = tin;
                found = 1;
            end
            if (dut.expected_code(tin) <= 14)
                last = tin;
        end
        if (!found || last <= first) begin
            $display("ERROR: codes 1 to 14 not found within +-100 ps");
            $fatal(1);
        end
        lsb = (last - first) / 14.0;
        low = first - lsb;
        high = last + lsb;
        offset = 0.0;
        for (int step = -20000; step < 20000; step++)
            if (dut.amplify(step * 0.005) < 0.0 && dut.amplify((step + 1) * 0.005) >= 0.0)
                offset = (step + 0.5) * 0.005;
    endtask

    // one conversion: the earlier input rises with clk
    task automatic convert(input real tin);
        if (tin >= 0.0) begin
            ref_in = 1'b1;
            #(tin) fb = 1'b1;
        end else begin
            fb = 1'b1;
            #(-tin) ref_in = 1'b1;
        end
    endtask

    initial begin : run
        int  file;
        real value;
        real tin;
        real history [$];

        if (!$value$plusargs("samples=%d", samples) || !$value$plusargs("seed=%d", seed)) begin
            $display("ERROR: give +samples=N and +seed=N");
            $fatal(1);
        end
        #1;
        find_range();
        $display("range_ps %.4f %.4f", low, high);
        $display("lsb_ps %.4f", lsb);
        $display("offset_ps %.4f", offset);

        file = $fopen("gain_points.txt", "r");
        if (file == 0) begin
            $display("ERROR: cannot open gain_points.txt");
            $fatal(1);
        end
        while ($fscanf(file, "%f", value) == 1)
            $display("model_point %.4f %.4f", value, dut.amplify(value));
        $fclose(file);

        foreach (counts[k])
            counts[k] = 0;
        mismatches = 0;
        #10000 rst_n = 1'b1;
        repeat (2) @(posedge clk);

        // conversion n starts on a rising clk edge; its code is out at the falling
        // edge two cycles later
        for (int n = 0; n < samples + 2; n++) begin
            @(posedge clk);
            if (n < samples) begin
                // whole femtoseconds, so the edges carry exactly this Tin
                tin = low + (high - low) * ($unsigned($random(seed)) / 4294967296.0);
                tin = $rtoi(tin * 1000.0) / 1000.0;
                history.push_back(tin);
                fork
                    convert(tin);
                join_none
            end
            @(negedge clk);
            ref_in = 1'b0;
            fb = 1'b0;
            if (n >= 2) begin
                if (valid !== 1'b1) begin
                    $display("ERROR: valid not high at conversion %0d", n - 2);
                    $fatal(1);
                end
                counts[code]++;
                if (code !== dut.expected_code(history[0]))
                    mismatches++;
                void'(history.pop_front());
            end
        end
        foreach (counts[k])
            $display("code_count %0d %0d", k, counts[k]);
        $display("samples %0d", samples);
        $display("mismatches %0d", mismatches);
        $finish;
    end

endmodule

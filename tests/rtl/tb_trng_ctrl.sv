// TRNG controller testbench

`timescale 1ns / 1ps

module tb_trng_ctrl;

    parameter int WARMUP = 16;

    localparam realtime HALF = 50.0;
    localparam int FIRST_RELEASE = WARMUP + 2;

    logic       clk = 1'b0;
    logic       ring = 1'b0;
    logic       rst_n;
    logic       en = 1'b1;
    logic       raw = 1'b0;
    logic [3:0] dec = 4'd0;
    logic       en_core;
    logic       bit_out;
    logic       valid;
    logic       alarm;

    trng_ctrl #(.WARMUP(WARMUP)) dut (
        .clk    (clk),
        .ring   (ring),
        .rst_n  (rst_n),
        .en     (en),
        .raw    (raw),
        .dec    (dec),
        .en_core(en_core),
        .bit_out(bit_out),
        .valid  (valid),
        .alarm  (alarm)
    );

    int errors = 0;
    int checks = 0;
    int cases = 0;
    int case_errors = 0;
    string case_name = "";

    // Reference model state
    bit          awake = 1'b0;
    int          edge_index = 0;
    int          period = 16;
    int          first_release_edge = 0;
    int          releases = 0;
    logic        expect_valid = 1'b0;
    logic        expect_bit = 1'b0;
    logic        raw_at_fall = 1'b0;
    bit          armed = 1'b0;

    // Raw stimulus
    logic [15:0] lfsr = 16'hACE1;
    int          raw_mode = 0;

    localparam int RAW_RANDOM = 0;
    localparam int RAW_HOSTILE = 1;
    localparam int RAW_ONES = 2;

    // Report a mismatch
    task automatic fail(input string what);
        errors++;
        case_errors++;
        $display("ERROR %0.3f ns [%s] %s (valid=%b bit=%b alarm=%b edge=%0d)",
                 $realtime, case_name, what, valid, bit_out, alarm, edge_index);
    endtask

    // Detect x or z on the outputs
    // Icarus 13 returns 1 from $isunknown on any concatenation, so use the
    // reduction XOR instead.
    function automatic bit outputs_unknown();
        return (^{valid, bit_out, alarm}) === 1'bx;
    endfunction

    // Compare outputs with the model
    task automatic compare(input string where);
        checks++;
        if (outputs_unknown())
            fail({"unknown output ", where});
        else if (valid !== expect_valid)
            fail($sformatf("%s valid expected %b", where, expect_valid));
        else if (bit_out !== expect_bit)
            fail($sformatf("%s bit expected %b", where, expect_bit));
        else if (alarm !== 1'b0)
            fail({"alarm raised ", where});
    endtask

    // Run a 1 ns ring while the core is on
    // The controller drops en_core 512 ring periods after en falls with clk
    // stopped, well inside the 700 ns from a sleep to the next wake.
    always begin
        #0.5;
        ring = (en_core === 1'b1) ? ~ring : 1'b0;
    end

    // Drive raw like the sampler
    // A new sample appears 0.4 ns after each rising edge. The hostile mode
    // also flips raw 10 ns after each falling edge, so a design that takes
    // raw anywhere but at the falling edge releases the wrong value.
    always @(posedge clk) begin
        #0.4;
        lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
        raw = (raw_mode == RAW_ONES) ? 1'b1 : lfsr[0];
    end

    always @(negedge clk) begin
        raw_at_fall = raw;
        if (raw_mode == RAW_HOSTILE) begin
            #10.0;
            raw = ~raw;
        end
    end

    // Start a wake in the model
    always @(posedge en or posedge rst_n) begin
        if (en && rst_n) begin
            awake = 1'b1;
            edge_index = 0;
            first_release_edge = 0;
            releases = 0;
        end
    end

    // Check the asynchronous clear
    always @(negedge en or negedge rst_n) begin
        awake = 1'b0;
        expect_valid = 1'b0;
        expect_bit = 1'b0;
        #0.001;
        compare("1 ps after en or rst_n fell");
    end

    // Check outputs after each rising edge
    always @(posedge clk) begin
        if (awake && en && rst_n) begin
            edge_index++;
            if (edge_index == 2) period = (dec == 4'd0) ? 16 : dec;
            if (edge_index >= FIRST_RELEASE &&
                (edge_index - FIRST_RELEASE) % period == 0) begin
                expect_valid = 1'b1;
                expect_bit = raw_at_fall;
                releases++;
                if (first_release_edge == 0) first_release_edge = edge_index;
            end else begin
                expect_valid = 1'b0;
            end
        end else begin
            expect_valid = 1'b0;
        end
        #0.2;
        compare("after rising edge");
    end

    // Watch for unknown or stray outputs
    // Check 1 ps after each change, because en falling at the same instant
    // as a clk edge may leave a zero-width pulse on valid.
    task automatic settle_check();
        bit asleep;
        asleep = !(en && rst_n);
        #0.001;
        if (armed && outputs_unknown())
            fail("unknown output");
        if (asleep && !(en && rst_n) && (valid || bit_out))
            fail("output high while asleep");
    endtask

    always @(valid or bit_out or alarm) begin
        fork
            settle_check();
        join_none
    end

    // Run clock periods
    task automatic cycles(input int count);
        repeat (count) begin
            clk = 1'b1;
            #HALF;
            clk = 1'b0;
            #HALF;
        end
    endtask

    // Wake with a given decimation
    // CK_SLOW starts a few hundred ns after en, as the analog core does.
    task automatic wake(input logic [3:0] factor, input int edges);
        dec = factor;
        #200.0;
        en = 1'b1;
        #330.0;
        cycles(edges);
    endtask

    // Sleep with clk stopped
    task automatic sleep();
        en = 1'b0;
        #500.0;
    endtask

    task automatic begin_case(input string name);
        case_name = name;
        case_errors = 0;
        cases++;
        $display("case %s: running", name);
    endtask

    task automatic end_case();
        $display("case %s: %s (%0d errors, %0d checks so far)", case_name,
                 (case_errors == 0) ? "PASS" : "FAIL", case_errors, checks);
    endtask

    // Expect a release count and the first release edge
    task automatic expect_releases(input int count);
        if (first_release_edge != FIRST_RELEASE)
            fail($sformatf("first release at edge %0d, expected %0d",
                           first_release_edge, FIRST_RELEASE));
        if (releases != count)
            fail($sformatf("%0d releases, expected %0d", releases, count));
    endtask

    // Expect six releases with a given spacing
    task automatic run_decimation(input logic [3:0] factor, input int spacing);
        wake(factor, FIRST_RELEASE + spacing * 5);
        $display("case %s: dec=%0d released %0d bits, spacing %0d edges",
                 case_name, factor, releases, period);
        if (period != spacing)
            fail($sformatf("model period %0d, expected %0d", period, spacing));
        expect_releases(6);
        sleep();
    endtask

    // Watchdog
    initial begin
        #2ms;
        $display("ERROR watchdog expired in case %s", case_name);
        $display("TB SUMMARY: FAIL cases=%0d checks=%0d errors=%0d",
                 cases, checks, errors + 1);
        $finish;
    end

    initial begin
        $display("tb_trng_ctrl: WARMUP=%0d, first release expected at edge %0d",
                 WARMUP, FIRST_RELEASE);

        // Reset with en high from time zero
        // Assert rst_n through the nonblocking region, so every process of
        // the design already waits for the edge.
        begin_case("reset_en_high");
        rst_n <= 1'b0;
        #0.001;
        expect_valid = 1'b0;
        expect_bit = 1'b0;
        compare("1 ps after time zero");
        armed = 1'b1;
        fork
            cycles(8);
            begin
                #425.0;
                compare("during reset");
                rst_n = 1'b1;
            end
        join
        cycles(FIRST_RELEASE + 16);
        expect_releases(2);
        sleep();
        end_case();

        // First release after warm-up
        begin_case("warmup");
        wake(4'd5, FIRST_RELEASE + 10);
        $display("case %s: first release at edge %0d", case_name,
                 first_release_edge);
        expect_releases(3);
        sleep();
        end_case();

        // Decimation factors
        begin_case("dec_1");
        run_decimation(4'd1, 1);
        end_case();

        begin_case("dec_10");
        run_decimation(4'd10, 10);
        end_case();

        begin_case("dec_0");
        run_decimation(4'd0, 16);
        end_case();

        // Decimation changed during a wake
        begin_case("dec_change");
        dec = 4'd3;
        #200.0;
        en = 1'b1;
        #330.0;
        cycles(5);

        // Change dec before and after the first release
        dec = 4'd7;
        cycles(FIRST_RELEASE);
        dec = 4'd0;
        cycles(12);
        expect_releases(6);

        // Take the new value at the next wake
        dec = 4'd7;
        sleep();
        wake(4'd7, FIRST_RELEASE + 14);
        expect_releases(3);
        sleep();
        end_case();

        // Glitch on en at a clock edge
        // Drop en for 20 ns from 1 ps before, at, and 1 ps after a rising
        // edge, with clk still running.
        begin_case("en_glitch");
        for (int offset = -1; offset <= 1; offset++) begin
            wake(4'd2, FIRST_RELEASE + 3);
            fork
                begin
                    #0.001;
                    cycles(FIRST_RELEASE + 12);
                end
                begin
                    #((offset + 1) * 0.001);
                    en = 1'b0;
                    #20.0;
                    en = 1'b1;
                end
            join
            $display("case %s: en fell %0d ps from an edge, first release at edge %0d",
                     case_name, offset, first_release_edge);
            expect_releases(6);
            sleep();
        end
        end_case();

        // Sleep while valid is high
        begin_case("sleep_on_valid");
        raw_mode = RAW_ONES;
        wake(4'd1, FIRST_RELEASE);
        if (!(valid && bit_out)) fail("valid and bit should be high before sleep");
        sleep();

        // Sleep with clk stopped high
        wake(4'd1, FIRST_RELEASE + 2);
        expect_releases(3);
        clk = 1'b1;
        #30.0;
        if (!(valid && bit_out)) fail("valid and bit should be high before sleep");
        sleep();

        // Wake with clk starting high
        raw_mode = RAW_RANDOM;
        dec = 4'd1;
        #200.0;
        en = 1'b1;
        #50.0;
        clk = 1'b0;
        #50.0;
        cycles(FIRST_RELEASE + 2);
        expect_releases(3);
        sleep();
        end_case();

        // Release the falling-edge sample
        begin_case("raw_timing");
        raw_mode = RAW_HOSTILE;
        wake(4'd1, FIRST_RELEASE + 40);
        expect_releases(41);
        raw_mode = RAW_RANDOM;
        sleep();
        end_case();

        $display("TB SUMMARY: %s cases=%0d checks=%0d errors=%0d",
                 (errors == 0) ? "PASS" : "FAIL", cases, checks, errors);
        $finish;
    end

endmodule

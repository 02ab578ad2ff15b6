// Controller command bench

`timescale 1ps / 1fs

module tb_ctrl_bench;

    localparam int OUTPUTS = 4;
    localparam int TIMEOUT_PERIODS = 512;
    localparam int MESSAGE_LIMIT = 20;

    string case_name;
    string stimulus_path;
    string expect_path;

    // Bench settings from the stimulus file
    int     gated = 0;
    longint ring_half = 550;
    longint raw_delay = 400;
    longint flip_delay = 10000;
    longint end_time = 0;
    int     stream[];

    // Stimulus events
    longint event_time[$];
    int     event_code[$];
    int     event_value[$];

    // Expected outputs
    longint expect_time[$];
    int     expect_output[$];
    int     expect_value[$];
    int     expect_flag[$];
    int     expect_current[OUTPUTS] = '{-1, -1, -1, -1};
    int     expect_seen[OUTPUTS] = '{0, 0, 0, 0};
    int     timeout_fall = 0;
    longint release_time[$];
    int     release_bit[$];
    int     release_index = 0;

    // Results
    int failures = 0;
    int unknowns = 0;
    int checks = 0;
    int releases = 0;
    int messages = 0;
    int loaded = 0;

    logic       clk_source = 1'b0;
    logic       ring = 1'b0;
    logic       rst_n;
    logic       en;
    logic       raw = 1'b0;
    logic [3:0] dec;
    logic       clk;
    logic       en_core;
    logic       bit_out;
    logic       valid;
    logic       alarm;

    // Gate the clock as the core does
    assign clk = gated ? (clk_source & en_core) : clk_source;

    trng_ctrl dut (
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

    function automatic logic output_value(input int index);
        case (index)
            0: return en_core;
            1: return valid;
            2: return bit_out;
            default: return alarm;
        endcase
    endfunction

    function automatic string output_name(input int index);
        case (index)
            0: return "en_core";
            1: return "valid";
            2: return "bit_out";
            default: return "alarm";
        endcase
    endfunction

    task automatic fail(input string what);
        failures++;
        if (messages < MESSAGE_LIMIT)
            $display("mismatch at %0t [%s] %s", $time, case_name, what);
        messages++;
    endtask

    // Read the stimulus file
    task automatic read_stimulus();
        int    file;
        int    count;
        int    value;
        longint time_value;
        int    code;
        string word;
        file = $fopen(stimulus_path, "r");
        if (file == 0) begin
            $display("ERROR cannot open %s", stimulus_path);
            $finish;
        end
        while ($fscanf(file, "%s", word) == 1) begin
            if (word == "gated") void'($fscanf(file, "%d", gated));
            else if (word == "ring_half") void'($fscanf(file, "%d", ring_half));
            else if (word == "raw_delay") void'($fscanf(file, "%d", raw_delay));
            else if (word == "flip_delay") void'($fscanf(file, "%d", flip_delay));
            else if (word == "end") void'($fscanf(file, "%d", end_time));
            else if (word == "bits") begin
                void'($fscanf(file, "%d", count));
                stream = new[count];
                for (int index = 0; index < count; index++) begin
                    if ($fscanf(file, "%d", value) != 1) begin
                        $display("ERROR %s: raw stream short", stimulus_path);
                        $finish;
                    end
                    stream[index] = value;
                end
            end else if (word == "events") begin
                void'($fscanf(file, "%d", count));
                for (int index = 0; index < count; index++) begin
                    if ($fscanf(file, "%d %d %d", time_value, code, value) != 3) begin
                        $display("ERROR %s: event list short", stimulus_path);
                        $finish;
                    end
                    event_time.push_back(time_value);
                    event_code.push_back(code);
                    event_value.push_back(value);
                end
                loaded++;
            end else begin
                $display("ERROR %s: unknown word %s", stimulus_path, word);
                $finish;
            end
        end
        $fclose(file);
    endtask

    // Read the expected outputs
    task automatic read_expected();
        int     file;
        int     count;
        int     index;
        int     value;
        int     flag;
        longint time_value;
        string  word;
        file = $fopen(expect_path, "r");
        if (file == 0) begin
            $display("ERROR cannot open %s", expect_path);
            $finish;
        end
        while ($fscanf(file, "%s", word) == 1) begin
            if (word == "transitions") begin
                void'($fscanf(file, "%d", count));
                for (int entry = 0; entry < count; entry++) begin
                    if ($fscanf(file, "%d %d %d %d", time_value, index, value, flag) != 4) begin
                        $display("ERROR %s: transition list short", expect_path);
                        $finish;
                    end
                    if (index < 0 || index >= OUTPUTS) begin
                        $display("ERROR %s: output %0d", expect_path, index);
                        $finish;
                    end
                    expect_time.push_back(time_value);
                    expect_output.push_back(index);
                    expect_value.push_back(value);
                    expect_flag.push_back(flag);
                end
                loaded++;
            end else if (word == "releases") begin
                void'($fscanf(file, "%d", count));
                for (int entry = 0; entry < count; entry++) begin
                    if ($fscanf(file, "%d %d", time_value, value) != 2) begin
                        $display("ERROR %s: release list short", expect_path);
                        $finish;
                    end
                    release_time.push_back(time_value);
                    release_bit.push_back(value);
                end
                loaded++;
            end else begin
                $display("ERROR %s: unknown word %s", expect_path, word);
                $finish;
            end
        end
        $fclose(file);
    endtask

    // Compare every output 1 fs after a change
    // Icarus 13 returns 1 from $isunknown on any concatenation, so test each
    // output by itself.
    task automatic compare_all();
        logic actual;
        int   expected;
        checks++;
        for (int index = 0; index < OUTPUTS; index++) begin
            actual = output_value(index);
            if (actual !== 1'b0 && actual !== 1'b1) begin
                unknowns++;
                fail($sformatf("%s is %b", output_name(index), actual));
            end else begin
                expected = expect_current[index];
                if (expected < 0 || actual !== expected[0])
                    fail($sformatf("%s is %b, expected %0d", output_name(index), actual, expected));
            end
        end
    endtask

    task automatic compare_later();
        fork
            begin
                #0.001;
                compare_all();
            end
        join_none
    endtask

    // Watch each output for changes and zero-width glitches
    longint last_change[OUTPUTS] = '{-1, -1, -1, -1};
    logic   last_level[OUTPUTS];

    task automatic watch(input int index);
        logic level;
        level = output_value(index);
        if (last_change[index] == $time)
            fail($sformatf("%s changes twice at one instant", output_name(index)));
        else if (last_change[index] >= 0 && level === last_level[index])
            fail($sformatf("%s has a zero-width glitch", output_name(index)));
        last_change[index] = $time;
        last_level[index] = level;
        compare_later();
    endtask

    always @(en_core) watch(0);
    always @(valid) watch(1);
    always @(bit_out) watch(2);
    always @(alarm) watch(3);

    // Check en_core falls with clk low
    // Only a timeout may stop the core with its clock high.
    always @(negedge en_core) begin
        if ($time > 0) begin
            fork
                begin
                    logic level;
                    level = clk_source;
                    #0.001;
                    if (level === 1'b1 && !timeout_fall) fail("en_core fell while clk was high");
                end
            join_none
        end
    end

    // Bound the fall of en_core after en falls
    int enable_rises = 0;

    always @(posedge en) enable_rises++;

    always @(negedge en) begin
        if ($time > 0) begin
            fork
                begin
                    int rises;
                    rises = enable_rises;
                    #(2 * ring_half * TIMEOUT_PERIODS);
                    if (enable_rises == rises && rst_n === 1'b1 && en_core !== 1'b0)
                        fail($sformatf("en_core still high %0d ring periods after en fell",
                                       TIMEOUT_PERIODS));
                end
            join_none
        end
    end

    // Run the ring while the core is on
    int ring_generation = 0;

    task automatic run_ring(input int generation);
        ring = 1'b0;
        while (generation == ring_generation && en_core === 1'b1) begin
            #(ring_half);
            if (generation == ring_generation && en_core === 1'b1) ring = 1'b1;
            #(ring_half);
            if (generation == ring_generation) ring = 1'b0;
        end
    endtask

    always @(posedge en_core) begin
        ring_generation++;
        fork
            run_ring(ring_generation);
        join_none
    end

    always @(negedge en_core) ring = 1'b0;

    // Drive raw like the sampler
    // A new sample appears shortly after each rising edge, and raw flips
    // 10 ns after each falling edge, so that only a sample taken on the
    // falling edge is the one that the reference releases.
    int rising_count = 0;

    task automatic present_sample();
        int index;
        index = rising_count;
        rising_count++;
        #(raw_delay);
        raw = (index < stream.size()) ? (stream[index] != 0) : 1'b0;
    endtask

    task automatic flip_sample();
        #(flip_delay);
        raw = ~raw;
    endtask

    always @(posedge clk) begin
        fork
            present_sample();
        join_none
        fork
            begin
                #0.001;
                if (valid === 1'b1) begin
                    releases++;
                    if (release_index >= release_time.size())
                        fail($sformatf("release of %b not expected", bit_out));
                    else if (release_time[release_index] != $time ||
                             release_bit[release_index] != bit_out)
                        fail($sformatf("release of %b, expected %0d at %0d ps",
                                       bit_out, release_bit[release_index],
                                       release_time[release_index]));
                    release_index++;
                end
            end
        join_none
    end

    always @(negedge clk) begin
        fork
            flip_sample();
        join_none
    end

    // Step through the expected transitions
    task automatic walk_expected();
        for (int entry = 0; entry < expect_time.size(); entry++) begin
            if (expect_time[entry] > $time) #(expect_time[entry] - $time);
            expect_current[expect_output[entry]] = expect_value[entry];
            expect_seen[expect_output[entry]]++;
            if (expect_output[entry] == 0) timeout_fall = expect_flag[entry];
            compare_later();
        end
    endtask

    initial begin
        $timeformat(-12, 0, " ps", 0);
        if (!$value$plusargs("case=%s", case_name)) case_name = "unnamed";
        if (!$value$plusargs("stimulus=%s", stimulus_path) ||
            !$value$plusargs("expect=%s", expect_path)) begin
            $display("ERROR give +stimulus=FILE and +expect=FILE");
            $finish;
        end
        read_stimulus();
        read_expected();
        if (loaded != 3) begin
            $display("ERROR %s: %0d of 3 sections read", case_name, loaded);
            $finish;
        end
        $display("case %s: %0d events, %0d raw bits, %0d releases expected", case_name,
                 event_time.size(), stream.size(), release_time.size());

        fork
            walk_expected();
        join_none

        // Apply the events
        // Apply clk at once and the other inputs through the nonblocking
        // region, so an input that changes with a clock edge follows it.
        for (int entry = 0; entry < event_time.size(); entry++) begin
            int value;
            if (event_time[entry] > $time) #(event_time[entry] - $time);
            value = event_value[entry];
            case (event_code[entry])
                0: clk_source = value[0];
                1: en <= value[0];
                2: rst_n <= value[0];
                default: dec <= value[3:0];
            endcase
        end
        if (end_time > $time) #(end_time - $time);
        #2;

        // Account for what never came
        for (int index = 0; index < OUTPUTS; index++)
            if (expect_seen[index] == 0) fail({"no expected ", output_name(index)});
        if (release_index < release_time.size())
            fail($sformatf("%0d expected releases missing", release_time.size() - release_index));
        $display("CASE RESULT %s failures=%0d unknowns=%0d releases=%0d checks=%0d",
                 case_name, failures, unknowns, releases, checks);
        $finish;
    end

endmodule

// BIST controller testbench

`timescale 1ns/1ps

module tb_lds_bist;

    localparam real PERIOD    = 12.0;
    localparam real HIGH_TIME = 7.0;
    localparam int  WORDS     = 16;
    localparam int  ACCESSES  = 160;

    typedef enum int {GOOD, STUCK_AT_0, STUCK_AT_1, SILENT, LATE} memory_mode_t;

    // Faulty cell
    localparam logic [3:0] FAULT_WORD = 4'd5;
    localparam int         FAULT_BIT  = 3;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic [15:0] q_hi = 16'hffff;
    logic [15:0] q_lo = 16'h0000;
    logic        ce;
    logic        we;
    logic [3:0]  addr;
    logic [15:0] d;
    logic        done;
    logic        fail;
    logic [10:0] errors;

    lds_bist dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .q_hi   (q_hi),
        .q_lo   (q_lo),
        .ce     (ce),
        .we     (we),
        .addr   (addr),
        .d      (d),
        .done   (done),
        .fail   (fail),
        .errors (errors)
    );

    // Generate the clock
    always begin
        clk = 1'b1;
        #(HIGH_TIME);
        clk = 1'b0;
        #(PERIOD - HIGH_TIME);
    end

    // Model the macro
    memory_mode_t mode = GOOD;
    real          access_time = 1.0;
    logic [15:0]  memory [WORDS];
    logic         read_valid = 1'b0;
    logic [15:0]  read_data = 16'h0000;
    logic         late_valid = 1'b0;
    logic [15:0]  late_data = 16'h0000;

    function automatic logic [15:0] cell_read(input logic [3:0] word);
        logic [15:0] data;
        data = memory[word];
        if (word == FAULT_WORD && mode == STUCK_AT_0) data[FAULT_BIT] = 1'b0;
        if (word == FAULT_WORD && mode == STUCK_AT_1) data[FAULT_BIT] = 1'b1;
        return data;
    endfunction

    always @(posedge clk) begin
        late_valid <= read_valid;
        late_data  <= read_data;
        read_valid <= ce && !we;
        read_data  <= cell_read(addr);
        if (ce && we) memory[addr] <= d;
    end

    always @(posedge clk) begin
        #(access_time);
        if (mode == LATE) begin
            if (late_valid) begin
                q_hi = late_data;
                q_lo = late_data;
            end
        end else if (mode != SILENT && read_valid) begin
            q_hi = read_data;
            q_lo = read_data;
        end
    end

    // Build the reference March C- sequence
    logic        expected_we   [ACCESSES];
    logic [3:0]  expected_addr [ACCESSES];
    logic [15:0] expected_d    [ACCESSES];

    task automatic add_access(inout int index, input logic write,
                              input int word, input logic value);
        logic [15:0] background;
        expected_we[index]   = write;
        expected_addr[index] = 4'(word);
        background           = word[0] ? 16'haaaa : 16'h5555;
        expected_d[index]    = write ? (value ? ~background : background) : {16{word[0]}};
        index++;
    endtask

    task automatic build_reference();
        int index = 0;
        for (int w = 0; w < WORDS; w++) add_access(index, 1'b1, w, 1'b0);
        for (int w = 0; w < WORDS; w++) begin
            add_access(index, 1'b0, w, 1'b0);
            add_access(index, 1'b1, w, 1'b1);
        end
        for (int w = 0; w < WORDS; w++) begin
            add_access(index, 1'b0, w, 1'b1);
            add_access(index, 1'b1, w, 1'b0);
        end
        for (int w = WORDS - 1; w >= 0; w--) begin
            add_access(index, 1'b0, w, 1'b0);
            add_access(index, 1'b1, w, 1'b1);
        end
        for (int w = WORDS - 1; w >= 0; w--) begin
            add_access(index, 1'b0, w, 1'b1);
            add_access(index, 1'b1, w, 1'b0);
        end
        for (int w = 0; w < WORDS; w++) add_access(index, 1'b0, w, 1'b0);
    endtask

    // Check that outputs change only at falling edges
    int  failures = 0;
    bit  logging = 1'b0;
    real last_fall = 0.0;

    always @(negedge clk) last_fall = $realtime;

    always @(ce, we, addr, d, done, fail, errors) begin
        if (rst_n && logging && (clk !== 1'b0 || $realtime - last_fall > 0.001)) begin
            $display("ERROR: outputs changed at %0.3f ns, away from a falling edge", $realtime);
            failures++;
        end
    end

    // Check every access at the rising edge
    int access_count = 0;
    int sequence_errors = 0;

    always @(posedge clk) begin
        if (logging && ce === 1'b1) begin
            if (access_count >= ACCESSES) begin
                sequence_errors++;
            end else if (we !== expected_we[access_count] ||
                         addr !== expected_addr[access_count] ||
                         d !== expected_d[access_count]) begin
                if (sequence_errors < 5)
                    $display("ERROR: access %0d is we=%b addr=%0d d=%h, expected we=%b addr=%0d d=%h",
                             access_count, we, addr, d, expected_we[access_count],
                             expected_addr[access_count], expected_d[access_count]);
                sequence_errors++;
            end
            access_count++;
        end else if (logging && access_count > 0 && access_count < ACCESSES) begin
            $display("ERROR: idle cycle after access %0d", access_count);
            sequence_errors++;
        end
    end

    // Apply reset for two cycles and release it during the high phase
    task automatic apply_reset();
        @(posedge clk);
        #1 rst_n = 1'b0;
        logging = 1'b0;
        access_count = 0;
        sequence_errors = 0;
        q_hi = 16'hffff;
        q_lo = 16'h0000;
        read_valid = 1'b0;
        late_valid = 1'b0;
        #0.1;
        if (ce !== 1'b0 || we !== 1'b0 || errors !== 11'd1280 || done !== 1'b0 || fail !== 1'b0) begin
            $display("ERROR: reset state ce=%b we=%b errors=%0d done=%b fail=%b",
                     ce, we, errors, done, fail);
            failures++;
        end
        repeat (2) @(posedge clk);
        #2 rst_n = 1'b1;
        logging = 1'b1;
    endtask

    task automatic check(input string name, input int want, input int got);
        if (want != got) begin
            $display("ERROR: %s is %0d, expected %0d", name, got, want);
            failures++;
        end
    endtask

    task automatic run_case(input string name, input memory_mode_t case_mode,
                            input real case_access_time, input int want_errors);
        int cycles = 0;
        int start_failures = failures;
        string verdict;
        $display("case %s: running", name);
        mode = case_mode;
        access_time = case_access_time;
        apply_reset();

        while (done !== 1'b1 && cycles < 200) begin
            @(posedge clk);
            cycles++;
        end
        repeat (4) @(posedge clk);

        check({name, ": done"}, 1, int'(done));
        check({name, ": cycles to done"}, ACCESSES + 2, cycles);
        check({name, ": accesses"}, ACCESSES, access_count);
        check({name, ": sequence errors"}, 0, sequence_errors);
        check({name, ": ce after done"}, 0, int'(ce));
        check({name, ": errors"}, want_errors, int'(errors));
        check({name, ": fail"}, int'(want_errors != 0), int'(fail));
        verdict = failures == start_failures ? "ok" : "FAILED";
        $display("case %s: errors = %0d, fail = %b, %s", name, errors, fail, verdict);
    endtask

    // Reset in the middle of the pattern
    task automatic run_interrupted();
        int start_failures = failures;
        string verdict;
        $display("case reset during the pattern: running");
        mode = GOOD;
        access_time = 1.0;
        apply_reset();
        repeat (60) @(posedge clk);
        #3 rst_n = 1'b0;
        logging = 1'b0;
        #0.1;
        check("interrupted: ce", 0, int'(ce));
        check("interrupted: we", 0, int'(we));
        check("interrupted: errors", 1280, int'(errors));
        check("interrupted: done", 0, int'(done));
        verdict = failures == start_failures ? "ok" : "FAILED";
        $display("case reset during the pattern: %s", verdict);
    endtask

    initial begin
        build_reference();
        for (int w = 0; w < WORDS; w++) memory[w] = 16'h5a5a;

        // Word 5 holds aaaa as its 0 data, so bit 3 is 1 in the three r0 reads and 0 in
        // the two r1 reads: stuck at 0 fails three reads, stuck at 1 fails two
        run_case("good memory", GOOD, 1.0, 0);
        run_case("good memory, slow access", GOOD, PERIOD - 1.0, 0);
        run_case("stuck-at-0 cell", STUCK_AT_0, 1.0, 3);
        run_case("stuck-at-1 cell", STUCK_AT_1, 1.0, 2);
        run_case("silent memory", SILENT, 1.0, 1280);

        // Q shows the previous read, which is the neighbouring word and so the
        // other stripe: 16 bits wrong on every read, but for the first read of
        // elements 2 and 4, whose stale word happens to match (80 x 16 - 2 x 16)
        run_case("late memory", LATE, 1.0, 1248);

        run_interrupted();
        run_case("good memory after interruption", GOOD, 1.0, 0);

        if (failures != 0) begin
            $display("bist testbench: %0d check(s) FAILED", failures);
            $fatal(1, "bist testbench failed");
        end
        $display("bist testbench: all cases passed");
        $finish;
    end

    // Stop a hung run
    initial begin
        #1ms;
        $fatal(1, "bist testbench: time-out");
    end

endmodule

// March C- BIST controller

module lds_bist (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:0] q_hi,
    input  logic [15:0] q_lo,
    output logic        ce,
    output logic        we,
    output logic [3:0]  addr,
    output logic [15:0] d,
    output logic        done,
    output logic        fail,
    output logic [10:0] errors
);

    localparam logic [2:0]  LAST_ELEMENT = 3'd5;
    localparam logic [10:0] BIT_READS    = 11'd1280;

    // Pattern position
    logic [2:0] element;
    logic [3:0] word;
    logic       second_step;
    logic       issuing;

    // Launched operation
    logic [15:0] expected;
    logic        last_launched;

    // Read pipeline
    logic        read_pending;
    logic [15:0] expected_pending;
    logic        last_pending;
    logic [4:0] good_count;
    logic       last_checked;

    // Decode the operation
    logic paired;
    logic descending;
    logic is_read;
    logic data_bit;
    logic final_operation;
    logic [3:0]  target;
    logic [15:0] background;
    logic [15:0] word_data;

    always_comb begin
        paired          = (element >= 3'd1) && (element <= 3'd4);
        descending      = (element == 3'd3) || (element == 3'd4);
        is_read         = (element == LAST_ELEMENT) || (paired && !second_step);
        data_bit        = paired && (((element == 3'd2) || (element == 3'd4)) != second_step);
        final_operation = (element == LAST_ELEMENT) && (word == 4'd15);
        target          = descending ? ~word : word;
        background      = target[0] ? 16'hAAAA : 16'h5555;
        word_data       = data_bit ? ~background : background;
    end

    // Launch on the falling edge
    // Rows hold alternating column stripes, so every read sees both data, and
    // a read drives D with all zeros or all ones, so D changes on every access.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            element       <= 3'd0;
            word          <= 4'd0;
            second_step   <= 1'b0;
            issuing       <= 1'b1;
            ce            <= 1'b0;
            we            <= 1'b0;
            addr          <= 4'd0;
            d             <= 16'd0;
            expected      <= 16'd0;
            last_launched <= 1'b0;
        end else if (issuing) begin
            ce            <= 1'b1;
            we            <= !is_read;
            addr          <= target;
            d             <= is_read ? {16{target[0]}} : word_data;
            expected      <= word_data;
            last_launched <= final_operation;

            if (paired && !second_step) begin
                second_step <= 1'b1;
            end else begin
                second_step <= 1'b0;
                word        <= word + 4'd1;
                if (word == 4'd15) begin
                    element <= element + 3'd1;
                end
                if (final_operation) begin
                    issuing <= 1'b0;
                end
            end
        end else begin
            ce            <= 1'b0;
            we            <= 1'b0;
            last_launched <= 1'b0;
        end
    end

    // Count the good bits
    logic [15:0] good_bits;
    logic [4:0]  good_sum;

    always_comb begin
        good_bits = (q_hi ~^ expected_pending) & (q_lo ~^ expected_pending);
        good_sum  = 5'd0;
        for (int i = 0; i < 16; i++) begin
            good_sum = good_sum + {4'd0, good_bits[i]};
        end
    end

    // Sample on the rising edge
    // Q of the read that the macro captures at rising edge k settles only by
    // edge k+1, so the read flag and expected bit are held one rising edge.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            read_pending     <= 1'b0;
            expected_pending <= 16'd0;
            last_pending     <= 1'b0;
            good_count       <= 5'd0;
            last_checked     <= 1'b0;
        end else begin
            read_pending     <= ce && !we;
            expected_pending <= expected;
            last_pending     <= last_launched;
            good_count       <= read_pending ? good_sum : 5'd0;
            last_checked     <= last_pending;
        end
    end

    // Count and report on the falling edge
    logic [10:0] errors_next;

    assign errors_next = errors - {6'd0, good_count};

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            errors <= BIT_READS;
            done   <= 1'b0;
            fail   <= 1'b0;
        end else if (!done) begin
            errors <= errors_next;
            if (last_checked) begin
                done <= 1'b1;
                fail <= errors_next != 11'd0;
            end
        end
    end

endmodule

// Wake-code correlator

`timescale 1ns / 1ns

module correlator #(
    parameter int CODE_BITS = 8
) (
    input  logic                 clk,
    input  logic                 rst_n,
    input  logic                 det,
    input  logic [CODE_BITS-1:0] code,
    input  logic                 wake_clr,
    output logic                 wake
);

    // det falls later after the field than it rises, so a high run of det lasts its bits plus
    // the lag difference and a low run its bits minus it. Runs are cut into bits at boundaries
    // midway for lag differences of 0 to 88 us and bit rates within 2%, centred on 44 us. The
    // one- and two-bit boundaries have room to sit at 10 us, which keeps weak fields, whose det
    // rises late, inside them. Counts are in samples of 8.192 to a bit (32768 Hz / 4000 bit/s).
    localparam int LAG = 1442;         // 44 us in thousandths of a sample
    localparam int WEAK_LAG = 328;     // 10 us

    // First count past n - 1/2 bits plus the lag
    function automatic int high_samples(input int bits);
        return (4096 * (2 * bits - 1) + ((bits <= 2) ? WEAK_LAG : LAG) + 1000) / 1000;
    endfunction

    function automatic int low_samples(input int bits);
        return (4096 * (2 * bits - 1) - ((bits <= 2) ? WEAK_LAG : LAG) + 1000) / 1000;
    endfunction

    // Rise to rise, where the lag cancels
    function automatic int gap_samples(input int bits);
        return (4096 * (2 * bits - 1) + 1000) / 1000;
    endfunction

    // A high run's last bit waits for the low run after it. A strong field stretches the high
    // run by up to a bit and leaves a lone off bit under 6 samples, so a shorter low run is
    // settled from the rise-to-rise span, and a longer one releases the bit.
    localparam int CONFIRM = 6;

    // Release decided bits no closer than 8 samples, just under a bit, so a match lasts about a bit
    localparam int PACE = 8;
    localparam int QUEUE = 4;

    localparam int RUN_MAX = high_samples(CODE_BITS + 1);
    localparam int RUN_BITS = $clog2(RUN_MAX + 1);
    localparam int BIT_COUNT_BITS = $clog2(CODE_BITS + 2);
    localparam int QUEUE_BITS = $clog2(QUEUE + 1);
    localparam int PACE_BITS = $clog2(PACE + 1);
    localparam int HOLD = 64;
    localparam int HOLD_BITS = $clog2(HOLD + 1);

    logic [1:0]                 reset_sync;
    logic                       core_rst_n;
    logic [1:0]                 det_sync;
    logic [1:0]                 clr_sync;

    logic                       level;
    logic [RUN_BITS-1:0]        run;
    logic [RUN_BITS-1:0]        gap;
    logic [BIT_COUNT_BITS-1:0]  ones;
    logic [BIT_COUNT_BITS-1:0]  zeros;
    logic                       held;
    logic [QUEUE-1:0]           queue;
    logic [QUEUE_BITS-1:0]      queued;
    logic [PACE_BITS-1:0]       spacing;
    logic [CODE_BITS-1:0]       bits;
    logic [BIT_COUNT_BITS-1:0]  filled;

    logic [RUN_BITS-1:0]        high_limit [1:CODE_BITS+1];
    logic [RUN_BITS-1:0]        low_limit [2:CODE_BITS];
    logic [CODE_BITS+1:2]       gap_reached;

    logic                       sample;
    logic                       edge_seen;
    logic                       rise;
    logic [RUN_BITS-1:0]        count;
    logic [RUN_BITS-1:0]        next_run;
    logic [RUN_BITS-1:0]        next_gap;
    logic [BIT_COUNT_BITS-1:0]  next_ones;
    logic [BIT_COUNT_BITS-1:0]  next_zeros;
    logic                       next_held;
    logic [2:0]                 push_count;
    logic [2:0]                 push_bits;
    logic                       release_bit;
    logic [QUEUE-1:0]           next_queue;
    logic [QUEUE_BITS-1:0]      next_queued;

    logic                       match;
    logic                       match_last;
    logic [HOLD_BITS-1:0]       hold;
    logic                       armed;
    logic                       set_event;
    logic                       pending;

    // Release reset on a clock edge
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign core_rst_n = reset_sync[1];

    // Synchronize det and wake_clr
    always_ff @(posedge clk or negedge core_rst_n) begin
        if (!core_rst_n) begin
            det_sync <= 2'b00;
            clr_sync <= 2'b00;
        end else begin
            det_sync <= {det_sync[0], det};
            clr_sync <= {clr_sync[0], wake_clr};
        end
    end

    assign sample = det_sync[1];

    // Tabulate the boundaries
    for (genvar index = 1; index <= CODE_BITS + 1; index++) begin : g_high
        assign high_limit[index] = RUN_BITS'(high_samples(index));
    end

    for (genvar index = 2; index <= CODE_BITS; index++) begin : g_low
        assign low_limit[index] = RUN_BITS'(low_samples(index));
    end

    for (genvar index = 2; index <= CODE_BITS + 1; index++) begin : g_gap
        assign gap_reached[index] = (gap >= RUN_BITS'(gap_samples(index)));
    end

    // Decide the bits of each run of det
    always_comb begin
        int span;
        int kept;

        span = 0;
        kept = 0;
        edge_seen = (sample != level);
        rise = edge_seen && sample;
        count = edge_seen ? RUN_BITS'(1) : (run == RUN_BITS'(RUN_MAX)) ? run : run + 1'b1;
        next_run = count;
        next_gap = rise ? RUN_BITS'(1) : (gap == RUN_BITS'(RUN_MAX)) ? gap : gap + 1'b1;
        next_ones = ones;
        next_zeros = zeros;
        next_held = held;
        push_count = 3'd0;
        push_bits = 3'b000;

        if (rise) begin
            // Settle a held high run from the rise-to-rise span, which leaves at least one off bit
            if (held) begin
                span = 1;
                for (int index = 2; index <= CODE_BITS + 1; index++)
                    span += int'(gap_reached[index]);
                kept = int'(ones) - 1;
                if (int'(ones) <= span - 1) begin
                    push_bits[0] = 1'b1;
                    push_count = 3'd1;
                    kept++;
                end
                if (span - kept >= 2) begin
                    push_count = push_count + 3'd2;
                end else begin
                    push_count = push_count + 3'd1;
                end
            end else if (zeros == '0) begin
                push_count = 3'd1;
            end
            next_ones = '0;
            next_held = 1'b0;
        end else if (edge_seen) begin
            // Hold the last bit of the high run that ends
            next_held = (ones != '0);
            next_zeros = '0;
        end else if (level) begin
            // Count a high run one bit behind, holding its last bit
            if (int'(ones) < CODE_BITS + 1 && count == high_limit[int'(ones) + 1]) begin
                next_ones = ones + 1'b1;
                if (ones != '0) begin
                    push_bits[0] = 1'b1;
                    push_count = 3'd1;
                end
            end
        end else if (zeros == '0) begin
            // Release the held bit with the low run's first
            if (count == RUN_BITS'(CONFIRM)) begin
                if (held) begin
                    push_bits[0] = 1'b1;
                    push_count = 3'd2;
                end else begin
                    push_count = 3'd1;
                end
                next_held = 1'b0;
                next_zeros = BIT_COUNT_BITS'(1);
            end
        end else if (int'(zeros) < CODE_BITS && count == low_limit[int'(zeros) + 1]) begin
            // Count the rest of a low run
            push_count = 3'd1;
            next_zeros = zeros + 1'b1;
        end
    end

    // Queue decided bits, oldest at bit 0, and release them at most every PACE samples
    assign release_bit = (queued != '0) && (spacing >= PACE_BITS'(PACE));

    always_comb begin
        next_queue = queue;
        next_queued = queued;
        if (release_bit) begin
            next_queue = queue >> 1;
            next_queued = queued - 1'b1;
        end
        for (int index = 0; index < 3; index++) begin
            if (index < int'(push_count) && int'(next_queued) < QUEUE) begin
                for (int position = 0; position < QUEUE; position++)
                    if (position == int'(next_queued))
                        next_queue[position] = push_bits[index];
                next_queued = next_queued + 1'b1;
            end
        end
    end

    always_ff @(posedge clk or negedge core_rst_n) begin
        if (!core_rst_n) begin
            level <= 1'b0;
            run <= '0;
            gap <= RUN_BITS'(RUN_MAX);
            ones <= '0;
            zeros <= '0;
            held <= 1'b0;
            queue <= '0;
            queued <= '0;
            spacing <= PACE_BITS'(PACE);
            bits <= '0;
            filled <= '0;
        end else begin
            level <= sample;
            run <= next_run;
            gap <= next_gap;
            ones <= next_ones;
            zeros <= next_zeros;
            held <= next_held;
            queue <= next_queue;
            queued <= next_queued;
            if (release_bit) begin
                bits <= {bits[CODE_BITS-2:0], queue[0]};
                spacing <= PACE_BITS'(1);
                if (int'(filled) < CODE_BITS)
                    filled <= filled + 1'b1;
            end else if (spacing < PACE_BITS'(PACE)) begin
                spacing <= spacing + 1'b1;
            end
        end
    end

    // Match once the register holds only bits decided since reset
    assign match = (bits == code) && (|code);
    assign armed = (hold == '0) && (int'(filled) == CODE_BITS);
    assign set_event = match && !match_last && armed;

    // Hold off repeated matches of one frame
    always_ff @(posedge clk or negedge core_rst_n) begin
        if (!core_rst_n) begin
            match_last <= 1'b0;
            hold <= '0;
        end else begin
            match_last <= match;
            if (set_event)
                hold <= HOLD_BITS'(HOLD);
            else if (hold != '0)
                hold <= hold - 1'b1;
        end
    end

    // Set, clear and keep a match that arrives during a clear
    always_ff @(posedge clk or negedge core_rst_n) begin
        if (!core_rst_n) begin
            wake <= 1'b0;
            pending <= 1'b0;
        end else begin
            wake <= !clr_sync[1] && (wake || pending || set_event);
            pending <= clr_sync[1] && (pending || set_event);
        end
    end

endmodule

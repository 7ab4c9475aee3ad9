// Correlator frame sweep

`timescale 1ns / 1ps

// One lane sends every code its own frame and each one-bit neighbour, at one clock phase, one
// bit rate and one det lag, each frame after a reset and the fill of the register.
module frames_lane #(
    parameter int      LANE = 0,
    parameter realtime PHASE = 0.0,
    parameter realtime BIT_TIME = 250_000.0,
    parameter realtime RISE_LAG = 0.0,
    parameter realtime FALL_LAG = 0.0
) (
    output int own_misses,
    output int false_wakes,
    output int frames,
    output bit done
);

    localparam realtime CLOCK_PERIOD = 1.0e9 / 32768.0;
    localparam realtime IDLE_TIME = 2_500_000.0;
    localparam realtime LATENCY_LIMIT = 2_000_000.0;
    localparam int      REPORTS = 3;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       det = 1'b0;
    logic [7:0] code = 8'h01;
    logic       wake;

    int         rises = 0;
    realtime    first_rise = 0.0;
    realtime    frame_start = 0.0;
    realtime    frame_end = 0.0;
    int         reports = 0;

    correlator dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .det      (det),
        .code     (code),
        .wake_clr (1'b0),
        .wake     (wake)
    );

    initial begin
        #(PHASE);
        forever #(CLOCK_PERIOD / 2.0) clk = !clk;
    end

    always @(posedge wake) begin
        if (rises == 0)
            first_rise = $realtime;
        rises++;
    end

    // A window of idle, frame and idle holds the code
    function automatic bit holds_code(input logic [7:0] frame, input logic [7:0] wanted);
        logic [23:0] stream;
        stream = {8'h00, frame, 8'h00};
        for (int shift = 0; shift <= 16; shift++)
            if (stream[shift +: 8] == wanted)
                return 1'b1;
        return 1'b0;
    endfunction

    // Reset, fill the register with idle, then clear the counts
    task automatic restart();
        det = 1'b0;
        rst_n = 1'b0;
        #(2.3 * CLOCK_PERIOD);
        rst_n = 1'b1;
        #(IDLE_TIME);
        rises = 0;
    endtask

    // Send a frame MSB first, det rising RISE_LAG after the field comes on and falling FALL_LAG after it goes off
    task automatic send(input logic [7:0] frame);
        realtime start;
        int      first;
        int      last;
        start = $realtime;
        frame_start = start;
        frame_end = start + 8.0 * BIT_TIME;
        first = 7;
        while (first >= 0) begin
            if (!frame[first]) begin
                first--;
                continue;
            end
            last = first;
            while (last > 0 && frame[last - 1])
                last--;
            #(start + (7 - first) * BIT_TIME + RISE_LAG - $realtime);
            det = 1'b1;
            #(start + (8 - last) * BIT_TIME + FALL_LAG - $realtime);
            det = 1'b0;
            first = last - 1;
        end
        #(frame_end + IDLE_TIME - $realtime);
    endtask

    task automatic note(input string text);
        if (reports < REPORTS)
            $display("frames_tb: lane %0d (phase %0.2f, bit %0.1f us, lags %0.0f/%0.0f us): %s", LANE,
                     PHASE / CLOCK_PERIOD, BIT_TIME / 1000.0, RISE_LAG / 1000.0, FALL_LAG / 1000.0, text);
        reports++;
    endtask

    initial begin
        logic [7:0] neighbour;
        own_misses = 0;
        false_wakes = 0;
        frames = 0;
        done = 1'b0;
        for (int value = 1; value < 256; value++) begin
            code = value[7:0];

            // Own frame wakes once within one frame
            restart();
            send(code);
            frames++;
            if (rises != 1 || first_rise < frame_start || first_rise - frame_end > LATENCY_LIMIT) begin
                own_misses++;
                note($sformatf("code 0x%02h, own frame, %0d rises, first %0.1f us after the frame", code, rises,
                               (first_rise - frame_end) / 1000.0));
            end

            // One-bit neighbours that hold the code in no window do not wake
            for (int position = 0; position < 8; position++) begin
                neighbour = code ^ (8'h01 << position);
                if (holds_code(neighbour, code))
                    continue;
                restart();
                send(neighbour);
                frames++;
                if (rises != 0) begin
                    false_wakes++;
                    note($sformatf("code 0x%02h, frame 0x%02h, %0d rises", code, neighbour, rises));
                end
            end
        end
        done = 1'b1;
    end

endmodule

module frames_tb;

    localparam realtime CLOCK_PERIOD = 1.0e9 / 32768.0;
    localparam int PHASES = 4;
    localparam int RATES = 3;
    localparam int LAGS = 6;
    localparam int LANES = PHASES * RATES * LAGS;

    // det lags of the receiver at 10 mV, the ends of their ranges over the corners and crossings
    function automatic realtime rise_lag(input int index);
        case (index)
            0: return 0.0;
            1, 2: return 62_000.0;
            3, 4: return 79_000.0;
            default: return 80_000.0;
        endcase
    endfunction

    function automatic realtime fall_lag(input int index);
        case (index)
            0: return 0.0;
            1, 3: return 98_000.0;
            2, 4: return 150_000.0;
            default: return 135_000.0;
        endcase
    endfunction

    // Nominal bit time, then 2% fast and 2% slow
    function automatic realtime bit_time(input int index);
        case (index)
            0: return 250_000.0;
            1: return 250_000.0 / 1.02;
            default: return 250_000.0 / 0.98;
        endcase
    endfunction

    int own_misses [LANES];
    int false_wakes [LANES];
    int frames [LANES];
    bit done [LANES];

    for (genvar lane = 0; lane < LANES; lane++) begin : g_lane
        localparam int PHASE_INDEX = lane % PHASES;
        localparam int RATE_INDEX = (lane / PHASES) % RATES;
        localparam int LAG_INDEX = lane / (PHASES * RATES);
        frames_lane #(
            .LANE     (lane),
            .PHASE    ((PHASE_INDEX + 0.37) * CLOCK_PERIOD / PHASES),
            .BIT_TIME (bit_time(RATE_INDEX)),
            .RISE_LAG (rise_lag(LAG_INDEX)),
            .FALL_LAG (fall_lag(LAG_INDEX))
        ) lane_run (
            .own_misses  (own_misses[lane]),
            .false_wakes (false_wakes[lane]),
            .frames      (frames[lane]),
            .done        (done[lane])
        );
    end

    function automatic int finished();
        int count;
        count = 0;
        for (int lane = 0; lane < LANES; lane++)
            count += done[lane];
        return count;
    endfunction

    // Stop a hung run without a count
    initial begin
        #(100.0e9);
        $fatal(1, "frames_tb: time-out at 100 s of simulated time");
    end

    initial begin
        int total_own;
        int total_false;
        int total_frames;
        $display("frames_tb: start, %0d lanes", LANES);
        while (finished() < LANES)
            #(1.0e6);
        total_own = 0;
        total_false = 0;
        total_frames = 0;
        for (int lane = 0; lane < LANES; lane++) begin
            total_own += own_misses[lane];
            total_false += false_wakes[lane];
            total_frames += frames[lane];
        end
        $display("frames_tb: %0d frames in %0d lanes", total_frames, LANES);
        $display("own_misses = %0d", total_own);
        $display("false_wakes = %0d", total_false);
        $finish;
    end

endmodule

// Correlator testbench

`timescale 1ns / 1ps

module correlator_tb;

    localparam realtime CLOCK_PERIOD = 1.0e9 / 32768.0;
    localparam realtime BIT_TIME = 250_000.0;
    localparam realtime IDLE_TIME = 3_000_000.0;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        det = 1'b0;
    logic        wake_clr = 1'b0;
    logic [7:0]  code = 8'h35;
    logic [15:0] long_code = 16'h35C9;
    logic        wake;
    logic        long_wake;

    int          long_rises = 0;
    realtime     long_first_rise = 0.0;
    realtime     frame_end = 0.0;
    int unsigned seed = 32'd20240611;

    correlator dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .det      (det),
        .code     (code),
        .wake_clr (wake_clr),
        .wake     (wake)
    );

    correlator #(
        .CODE_BITS(16)
    ) long_dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .det      (det),
        .code     (long_code),
        .wake_clr (wake_clr),
        .wake     (long_wake)
    );

    always #(CLOCK_PERIOD / 2.0) clk = !clk;

    // Stop a hung run
    initial begin
        #(1.0e9);
        $fatal(1, "correlator_tb: time-out at 1 s of simulated time");
    end

    `include "wake_checks.svh"

    always @(posedge long_wake) begin
        if (long_rises == 0)
            long_first_rise = $realtime;
        long_rises++;
    end

    task automatic clear_counts();
        rises = 0;
        long_rises = 0;
    endtask

    // Reset off the clock grid, then let the register fill
    task automatic restart(input realtime offset);
        det = 1'b0;
        wake_clr = 1'b0;
        rst_n = 1'b0;
        #(2.0 * CLOCK_PERIOD + offset);
        rst_n = 1'b1;
        #(IDLE_TIME);
        clear_counts();
    endtask

    // Send bits MSB first, bit 1 as det high
    task automatic send(input logic [31:0] bits, input int count, input realtime bit_time);
        for (int i = count - 1; i >= 0; i--) begin
            det = bits[i];
            #(bit_time);
        end
        det = 1'b0;
        frame_end = $realtime;
    endtask

    // Send bits that are correct only in a window around each bit centre
    task automatic send_windowed(input logic [31:0] bits, input int count, input realtime window);
        for (int i = count - 1; i >= 0; i--) begin
            det = !bits[i];
            #((BIT_TIME - window) / 2.0);
            det = bits[i];
            #(window);
            det = !bits[i];
            #((BIT_TIME - window) / 2.0);
        end
        det = 1'b0;
        frame_end = $realtime;
    endtask

    function automatic string latency_text(input realtime rise_time);
        if (rises == 0)
            return "no rise";
        return $sformatf("latency %0.1f us", (rise_time - frame_end) / 1000.0);
    endfunction

    // Wait for wake with a limit
    task automatic wait_for_wake(input realtime limit);
        fork
            wait (wake === 1'b1);
            #(limit);
        join_any
        disable fork;
    endtask

    // Assert the clear until wake falls, for at least four clock periods
    task automatic pmic_clear(output realtime fall_delay);
        realtime start;
        start = $realtime;
        wake_clr = 1'b1;
        fork
            wait (wake === 1'b0);
            #(10.0 * CLOCK_PERIOD);
        join_any
        disable fork;
        fall_delay = $realtime - start;
        if ($realtime - start < 4.0 * CLOCK_PERIOD)
            #(4.0 * CLOCK_PERIOD - ($realtime - start) + 1234.5);
        wake_clr = 1'b0;
    endtask

    // Code at nominal and off bit rates, several clock phases
    task automatic rate_case(input real rate_error, input realtime phase);
        realtime bit_time;
        code = 8'h35;
        restart(phase);
        bit_time = BIT_TIME / (1.0 + rate_error);
        send(32'h35, 8, bit_time);
        #(2_500_000.0);
        report($sformatf("wake_rate%+0.0f%%_phase%0.2f", rate_error * 100.0, phase / CLOCK_PERIOD),
               rises == 1 && first_rise - frame_end < 8.0 * bit_time && wake === 1'b1,
               $sformatf("%0d rise, %s", rises, latency_text(first_rise)));
    endtask

    initial begin
        realtime fall_delay;
        realtime clear_at;
        realtime skew;
        realtime offsets[5];
        real rates[3];
        bit match_seen;
        int saved_rises;

        $display("correlator_tb: start");

        // Nominal and off-rate frames
        rates = '{0.0, 0.02, -0.02};
        for (int r = 0; r < 3; r++) begin
            for (int p = 0; p < 4; p++) begin
                rate_case(rates[r], p * CLOCK_PERIOD / 4.0 + 1000.0);
            end
        end

        // Clean det only 60 us around each bit centre
        for (int p = 0; p < 8; p++) begin
            code = 8'h35;
            restart(p * CLOCK_PERIOD / 8.0 + 700.0);
            send_windowed(32'h35, 8, 60_000.0);
            #(2_500_000.0);
            report($sformatf("narrow_window_phase%0.2f", p / 8.0 + 700.0 / CLOCK_PERIOD),
                   rises == 1 && wake === 1'b1,
                   $sformatf("det inverted outside 60 us per bit, %0d rise, %s", rises, latency_text(first_rise)));
        end

        // Reversed bit order
        code = 8'h35;
        restart(3000.0);
        send(32'hAC, 8, BIT_TIME);
        #(2_500_000.0);
        report("reversed_frame_no_wake", rises == 0 && wake === 1'b0,
               $sformatf("code 0x35, frame 0xAC, %0d rises", rises));

        code = 8'hAC;
        restart(5000.0);
        send(32'hAC, 8, BIT_TIME);
        #(2_500_000.0);
        report("code_0xAC_wakes", rises == 1,
               $sformatf("code 0xAC, frame 0xAC, %0d rise, %s", rises, latency_text(first_rise)));

        restart(7000.0);
        send(32'h35, 8, BIT_TIME);
        #(2_500_000.0);
        report("code_0xAC_ignores_0x35", rises == 0 && wake === 1'b0,
               $sformatf("code 0xAC, frame 0x35, %0d rises", rises));

        // Code 0x00 against silence, a zero frame and random bits
        code = 8'h00;
        restart(2000.0);
        #(10_000_000.0);
        send(32'h00, 8, BIT_TIME);
        send(32'hFF, 8, BIT_TIME);
        for (int i = 0; i < 160; i++) begin
            det = $urandom(seed) % 2;
            seed = seed + 1;
            #(BIT_TIME);
        end
        det = 1'b0;
        #(5_000_000.0);
        report("code_0x00_never_wakes", rises == 0 && wake === 1'b0,
               $sformatf("silence, 0x00, 0xFF and 160 random bits, %0d rises", rises));

        // Clear during the match that set wake
        code = 8'h35;
        restart(4000.0);
        fork
            send(32'h35, 8, BIT_TIME);
            begin
                match_seen = 1'b0;
                wait_for_wake(4_000_000.0);
                #(3_217.0);
                fork
                    pmic_clear(fall_delay);
                    begin
                        wait (dut.clr_sync[1] === 1'b1);
                        match_seen = dut.match;
                    end
                join
            end
        join
        #(2_500_000.0);
        report("clear_during_match", rises == 1 && wake === 1'b0 && match_seen,
               $sformatf("%0d rise, match high at clear %0b, wake %0b", rises, match_seen, wake));

        // Steady match only sets wake once
        code = 8'hFF;
        restart(4200.0);
        det = 1'b1;
        wait_for_wake(4_000_000.0);
        #(2_345.0);
        pmic_clear(fall_delay);
        #(10_000_000.0);
        det = 1'b0;
        report("steady_match_sets_once", rises == 1 && wake === 1'b0,
               $sformatf("code 0xFF, det high for 10 ms after a clear, %0d rise", rises));

        // Repeating pattern that matches again 16 samples later
        code = 8'h55;
        restart(6000.0);
        fork
            send(32'h555, 12, BIT_TIME);
            begin
                wait_for_wake(4_000_000.0);
                #(1_000.0);
                pmic_clear(fall_delay);
            end
        join
        #(2_500_000.0);
        report("hold_after_set", rises == 1 && wake === 1'b0,
               $sformatf("code 0x55, bits 0101 0101 0101 with a clear after the first match, %0d rise", rises));

        // Clear at several points of a second frame
        code = 8'h35;
        offsets = '{-300_000.0, 100_000.0, 800_000.0, 1_500_000.0, 1_700_000.0};
        for (int i = 0; i < 5; i++) begin
            restart(1500.0 + 2000.0 * i);
            send(32'h35, 8, BIT_TIME);
            #(1_000_000.0);
            saved_rises = rises;
            fork
                begin
                    #(500_000.0);
                    send(32'h35, 8, BIT_TIME);
                end
                begin
                    #(500_000.0 + offsets[i]);
                    if (i == 4) begin
                        // Span the match, so it lands while the clear is high
                        wake_clr = 1'b1;
                        #(1_000_000.0);
                        wake_clr = 1'b0;
                    end else begin
                        pmic_clear(fall_delay);
                    end
                    clear_at = $realtime;
                end
            join
            #(2_500_000.0);
            report($sformatf("clear_in_second_frame_at%+0.0fus", offsets[i] / 1000.0),
                   saved_rises == 1 && rises == 2 && wake === 1'b1 && last_rise > clear_at,
                   $sformatf("rises %0d then %0d, clear released %0.1f us before the second rise, %s",
                             saved_rises, rises, (last_rise - clear_at) / 1000.0, latency_text(last_rise)));
        end

        // Reset in the leading zeros of a frame, then a whole frame
        code = 8'h35;
        restart(2500.0);
        fork
            send(32'h35, 8, BIT_TIME);
            begin
                #(300_000.0);
                rst_n = 1'b0;
                #(50_000.0);
                rst_n = 1'b1;
            end
        join
        #(2_500_000.0);
        saved_rises = rises;
        send(32'h35, 8, BIT_TIME);
        #(2_500_000.0);
        report("reset_mid_frame", saved_rises == 0 && rises == 1 && wake === 1'b1,
               $sformatf("cut frame %0d rises, next frame %0d rise, %s", saved_rises, rises - saved_rises,
                         latency_text(first_rise)));

        // Reset while wake is set
        #(1_000_000.0);
        fork
            send(32'h35, 8, BIT_TIME);
            begin
                #(400_000.0);
                rst_n = 1'b0;
                #(1.0);
                match_seen = (wake === 1'b0);
                #(20_000.0);
                rst_n = 1'b1;
            end
        join
        #(2_500_000.0);
        report("reset_clears_wake", match_seen && rises == 1 && wake === 1'b0,
               $sformatf("wake low 1 ns into reset %0b, %0d rises in all", match_seen, rises));

        // Clear asynchronous to the clock
        for (int i = 0; i < 6; i++) begin
            code = 8'h35;
            restart(800.0 * i);
            send(32'h35, 8, BIT_TIME);
            #(1_000_000.0);
            skew = ($urandom(seed) % 30_000) + 0.37;
            seed = seed + 7;
            #(skew);
            pmic_clear(fall_delay);
            #(3_000_000.0);
            report($sformatf("async_clear_%0d", i),
                   rises == 1 && wake === 1'b0 && fall_delay > 2.0 * CLOCK_PERIOD && fall_delay <= 3.0 * CLOCK_PERIOD + 10.0,
                   $sformatf("skew %0.1f us, wake fell %0.2f clock periods after the clear", skew / 1000.0,
                             fall_delay / CLOCK_PERIOD));
        end

        // 16-bit code
        restart(3500.0);
        send(32'h35C9, 16, BIT_TIME);
        #(2_500_000.0);
        report("code16_wakes", long_rises == 1 && long_first_rise - frame_end < 16.0 * BIT_TIME,
               $sformatf("code 0x35C9, %0d rise, latency %0.1f us", long_rises,
                         (long_first_rise - frame_end) / 1000.0));

        restart(4500.0);
        send(32'h93AC, 16, BIT_TIME);
        #(2_500_000.0);
        report("code16_reversed_no_wake", long_rises == 0,
               $sformatf("code 0x35C9, frame 0x93AC, %0d rises", long_rises));

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "correlator_tb: %0d cases failed", failed);
        $finish;
    end

endmodule

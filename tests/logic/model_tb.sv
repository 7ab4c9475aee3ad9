// Receiver model testbench

`timescale 1ns / 1ps

// Take the parameter file as a macro, because Icarus passes only a literal to a string parameter
`ifndef MODEL_PARAMETERS
`define MODEL_PARAMETERS "model/params_tt.txt"
`endif

module model_tb;

    localparam string PARAMETERS = `MODEL_PARAMETERS;

    localparam realtime CLOCK_PERIOD = 1.0e9 / 32768.0;
    localparam realtime BIT_TIME = 250_000.0;
    localparam realtime SETTLE_TIME = 2_500_000.0;
    localparam realtime LATENCY_LIMIT = 2_000_000.0;
    localparam realtime TIME_LIMIT = 2.0e9;
    localparam logic [7:0] WAKE_CODE = 8'h35;

    real        vdda = 1.2;
    real        ibias = 50.0e-9;
    real        amplitude = 0.0;
    real        lcp;
    real        lcn;
    real        iemon;
    logic [2:0] trim = 3'd0;
    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       wake_clr = 1'b0;
    logic [7:0] code = WAKE_CODE;
    logic       det;
    logic       wake;

    int         falls = 0;
    int         det_edges = 0;
    realtime    last_fall = 0.0;
    realtime    frame_start = 0.0;
    realtime    frame_end = 0.0;

    rubberwake_tank tank (.*);

    rubberwake_model #(
        .PARAMETERS (`MODEL_PARAMETERS)
    ) receiver (.*);

    always #(CLOCK_PERIOD / 2.0) clk = !clk;

    // Stop a hung run without a count
    initial begin
        #(TIME_LIMIT);
        $fatal(1, "model_tb: time-out at %0.1f ms of simulated time", TIME_LIMIT / 1.0e6);
    end

    `include "wake_checks.svh"

    // Count falls of wake and edges of det
    always @(negedge wake) begin
        last_fall = $realtime;
        falls++;
    end

    always @(det) det_edges++;

    function automatic string latency_text();
        if (rises == 0)
            return "no rise";
        return $sformatf("%0d rise, latency %0.1f us", rises, (first_rise - frame_end) / 1000.0);
    endfunction

    function automatic bit in_time();
        return rises > 0 && first_rise > frame_start && first_rise - frame_end <= LATENCY_LIMIT;
    endfunction

    // Read the typical trim code from the parameter file
    task automatic read_trim();
        integer handle;
        string  line;
        string  name;
        int     value;
        int     found;
        handle = $fopen(PARAMETERS, "r");
        if (handle == 0)
            $fatal(1, "model_tb: cannot open %s", PARAMETERS);
        found = 0;
        while ($fgets(line, handle) != 0) begin
            name = "";
            if ($sscanf(line, "%s %d", name, value) == 2 && name == "trim_code") begin
                found++;
                if (value < 0 || value > 7)
                    $fatal(1, "model_tb: trim_code %0d in %s is not a code", value, PARAMETERS);
                trim = value[2:0];
            end
        end
        $fclose(handle);
        if (found != 1)
            $fatal(1, "model_tb: %0d trim_code lines in %s, exactly 1 needed", found, PARAMETERS);
    endtask

    // Reset off the clock grid with the field off, then let the register fill
    task automatic restart(input realtime offset);
        amplitude = 0.0;
        wake_clr = 1'b0;
        rst_n = 1'b0;
        #(2.0 * CLOCK_PERIOD + offset);
        rst_n = 1'b1;
        #(SETTLE_TIME);
        rises = 0;
        falls = 0;
        det_edges = 0;
    endtask

    // Start a frame at a phase after a rising clock edge
    task automatic align(input realtime phase);
        @(posedge clk);
        #(phase);
    endtask

    // Send bits MSB first, a 1 as the field on at the given peak
    task automatic send(input logic [7:0] bits, input realtime bit_time, input real peak);
        frame_start = $realtime;
        for (int index = 7; index >= 0; index--) begin
            amplitude = bits[index] ? peak : 0.0;
            #(bit_time);
        end
        amplitude = 0.0;
        frame_end = $realtime;
    endtask

    // Wake the receiver once with one frame
    task automatic frame_case(input string name, input real peak, input realtime bit_time,
                              input realtime phase);
        code = WAKE_CODE;
        restart(phase * 0.37);
        align(phase);
        send(WAKE_CODE, bit_time, peak);
        #(SETTLE_TIME);
        report(name, rises == 1 && in_time() && wake === 1'b1,
               $sformatf("%s, %0d det edges", latency_text(), det_edges));
    endtask

    // Send frames that must not wake
    task automatic quiet_case(input string name, input logic [7:0] set_code,
                              input logic [7:0] sent, input real peak);
        code = set_code;
        restart(1234.5);
        align(4321.0);
        send(sent, BIT_TIME, peak);
        #(SETTLE_TIME);
        report(name, rises == 0 && wake === 1'b0,
               $sformatf("code %h, sent %h at %0.0f mV, %0d rise, %0d det edges",
                         set_code, sent, peak * 1.0e3, rises, det_edges));
    endtask

    // Clear the first frame's wake while a second frame arrives, from assert_at to release_at after its start
    task automatic clear_case(input int point, input realtime assert_at, input realtime release_at,
                              input realtime phase);
        realtime second_start;
        realtime asserted;
        realtime released;
        int      rises_before;
        bit      set_before;
        bit      fell_while_held;

        code = WAKE_CODE;
        restart(phase);
        align(phase);
        send(WAKE_CODE, BIT_TIME, 10.0e-3);
        #(1_000_000.0);
        set_before = (wake === 1'b1 && rises == 1);
        second_start = $realtime + 500_000.0 + phase;
        rises_before = rises;
        fell_while_held = 1'b0;
        fork
            begin
                #(second_start - $realtime);
                send(WAKE_CODE, BIT_TIME, 10.0e-3);
            end
            begin
                #(second_start + assert_at - $realtime);
                wake_clr = 1'b1;
                asserted = $realtime;
                fork
                    wait (wake === 1'b0);
                    #(10.0 * CLOCK_PERIOD);
                join_any
                disable fork;
                fell_while_held = (wake === 1'b0 && wake_clr === 1'b1);
                if ($realtime < second_start + release_at)
                    #(second_start + release_at - $realtime);
                wake_clr = 1'b0;
                released = $realtime;
            end
        join
        #(SETTLE_TIME);
        report($sformatf("clear_point%0d", point),
               set_before && fell_while_held && rises - rises_before == 1
                   && last_rise > asserted && wake === 1'b1,
               $sformatf("clear from %0.1f to %0.1f us of the second frame, first wake %0d, fell %0.1f us after the clear, %0d rise after it at %0.1f us",
                         (asserted - second_start) / 1000.0, (released - second_start) / 1000.0,
                         set_before, (last_fall - asserted) / 1000.0, rises - rises_before,
                         (last_rise - second_start) / 1000.0));
    endtask

    // Reset during a frame, then send a whole frame
    task automatic reset_case(input int point, input realtime reset_at);
        int broken_rises;
        code = WAKE_CODE;
        restart(777.0);
        align(2468.0);
        fork
            send(WAKE_CODE, BIT_TIME, 10.0e-3);
            begin
                #(reset_at);
                rst_n = 1'b0;
                #(2.3 * CLOCK_PERIOD);
                rst_n = 1'b1;
            end
        join
        #(SETTLE_TIME);
        broken_rises = rises;
        rises = 0;
        align(1357.0);
        send(WAKE_CODE, BIT_TIME, 10.0e-3);
        #(SETTLE_TIME);
        report($sformatf("reset_point%0d", point),
               broken_rises == 0 && rises == 1 && in_time() && wake === 1'b1,
               $sformatf("reset at %0.1f us of the frame, %0d rise from it, next frame %s",
                         reset_at / 1000.0, broken_rises, latency_text()));
    endtask

    initial begin
        real rates[2];
        $display("model_tb: start, parameters %s", PARAMETERS);
        read_trim();
        $display("model_tb: trim code %0d", trim);

        // Typical frame
        frame_case("wake_10mv", 10.0e-3, BIT_TIME, 3000.0);

        // Frames that must not wake
        quiet_case("no_wake_3mv", WAKE_CODE, WAKE_CODE, 3.0e-3);
        quiet_case("reversed_code", WAKE_CODE, 8'hAC, 10.0e-3);
        quiet_case("code_zero_frame", 8'h00, WAKE_CODE, 10.0e-3);
        quiet_case("code_zero_alternate", 8'h00, 8'hAA, 10.0e-3);
        quiet_case("code_zero_field_on", 8'h00, 8'hFF, 10.0e-3);
        quiet_case("code_zero_silence", 8'h00, 8'h00, 10.0e-3);

        // Bit rates off by 2% at four phases
        rates = '{0.02, -0.02};
        foreach (rates[r])
            for (int phase = 0; phase < 4; phase++)
                frame_case($sformatf("rate%+0.0f%%_phase%0d", rates[r] * 100.0, phase), 10.0e-3,
                           BIT_TIME / (1.0 + rates[r]), (phase + 0.1) * CLOCK_PERIOD / 4.0);

        // Clears at points of a second frame
        clear_case(0, -400_300.0, -250_000.0, 1_700.0);
        clear_case(1, 300_700.0, 700_000.0, 9_100.0);
        clear_case(2, 1_100_900.0, 1_500_000.0, 17_300.0);
        clear_case(3, 1_500_200.0, 2_600_000.0, 23_900.0);
        clear_case(4, 1_750_400.0, 2_700_000.0, 28_700.0);

        // Resets inside a frame
        reset_case(0, 500_000.0 + 3_100.0);
        reset_case(1, 1_125_000.0);

        // Strong field
        frame_case("wake_100mv", 100.0e-3, BIT_TIME, 11_000.0);

        $display("model_tb: %0d passed, %0d failed", passed, failed);
        $display("failures = %0d", failed);
        $finish;
    end

endmodule

// Model runs for the model bench

`timescale 1ns / 1ps

module model_tb;

    parameter real TEMPERATURE = 27.0;

    string   parameters;
    string   mode;
    real     vdda = 1.2;
    real     amplitude_mv = 0.0;
    real     ramp_low_mv = 2.0;
    real     ramp_high_mv = 8.0;
    real     ramp_ms = 60.0;
    real     loading = 1.0;
    real     phase_us = 0.0;
    int      trim_code = 0;

    real     amplitude = 0.0;
    real     lcp, lcn;
    real     iemon;
    real     ibias = 50.0e-9;
    logic    clk = 1'b0;
    logic    rst_n = 1'b0;
    logic    wake_clr = 1'b0;
    logic    det, wake;
    logic [2:0] trim;

    rubberwake_tank tank (
        .amplitude (amplitude),
        .lcp       (lcp),
        .lcn       (lcn)
    );

    rubberwake_model #(
        .PARAMETERS  ("params.txt"),
        .TEMPERATURE (TEMPERATURE)
    ) receiver (
        .vdda     (vdda),
        .lcp      (lcp),
        .lcn      (lcn),
        .ibias    (ibias),
        .trim     (trim),
        .clk      (clk),
        .rst_n    (rst_n),
        .code     (8'h35),
        .wake_clr (wake_clr),
        .iemon    (iemon),
        .det      (det),
        .wake     (wake)
    );

    always #(1.0e9 / 32768.0 / 2.0) clk = !clk;

    // Read the run's settings
    initial begin
        if (!$value$plusargs("mode=%s", mode))
            $fatal(1, "model_tb: +mode=steady or +mode=ramp is missing");
        if (!$value$plusargs("vdd=%f", vdda))
            $fatal(1, "model_tb: +vdd is missing");
        if (!$value$plusargs("trim=%d", trim_code))
            $fatal(1, "model_tb: +trim is missing");
        trim = trim_code[2:0];
        if ($value$plusargs("ibias=%f", ibias))
            $display("model_tb: ibias %.4g A", ibias);
        if ($value$plusargs("ramp_low_mv=%f", ramp_low_mv))
            $display("model_tb: ramp from %.3f mV", ramp_low_mv);
        if ($value$plusargs("ramp_high_mv=%f", ramp_high_mv))
            $display("model_tb: ramp to %.3f mV", ramp_high_mv);
        if ($value$plusargs("loading=%f", loading))
            $display("model_tb: tank loading %.4f", loading);
    end

    // Average the energy over whole carrier cycles of a steady field
    real sum = 0.0;
    int  samples = 0;

    initial begin
        #1;
        if (mode == "steady") begin
            if (!$value$plusargs("amplitude_mv=%f", amplitude_mv))
                $fatal(1, "model_tb: +amplitude_mv is missing");
            amplitude = amplitude_mv * 1.0e-3 * loading;
            #(1_100_000.0);
            repeat (4000) begin
                #(100.0);
                sum = sum + iemon;
                samples++;
            end
            $display("energy_a = %.6e", sum / samples);
            $finish;
        end else if (mode == "ramp") begin
            ramp();
        end else if (mode == "frame") begin
            frame();
        end else begin
            $fatal(1, "model_tb: unknown mode %s", mode);
        end
    end

    // Raise the field slowly and note the amplitude at which det rises
    task automatic ramp;
        real step_mv;
        int  steps;
        steps = int'(ramp_ms * 1000.0);
        step_mv = (ramp_high_mv - ramp_low_mv) / steps;
        amplitude = ramp_low_mv * 1.0e-3 * loading;
        #(500_000.0);
        if (det)
            $fatal(1, "model_tb: det is high at %.3f mV, below the ramp", ramp_low_mv);
        for (int index = 0; index <= steps; index++) begin
            amplitude = (ramp_low_mv + index * step_mv) * 1.0e-3 * loading;
            #(1000.0);
            if (det) begin
                $display("threshold_mv = %.5f", ramp_low_mv + index * step_mv);
                $finish;
            end
        end
        $fatal(1, "model_tb: det never rose up to %.3f mV", ramp_high_mv);
    endtask

    // Send the code 0x35 at 4 kbit/s, bit 7 first, and time wake from the end of the last bit
    int      wakes = 0;
    realtime frame_end = 0.0;
    realtime first_wake = 0.0;

    always @(posedge wake) begin
        if (wakes == 0)
            first_wake = $realtime;
        wakes++;
    end

    task automatic frame;
        logic [7:0] pattern;
        if (!$value$plusargs("amplitude_mv=%f", amplitude_mv))
            $fatal(1, "model_tb: +amplitude_mv is missing");
        if (!$value$plusargs("phase_us=%f", phase_us))
            $fatal(1, "model_tb: +phase_us is missing");
        pattern = 8'h35;
        #(50_000.0);
        rst_n = 1'b1;
        #(2_000_000.0 + phase_us * 1000.0);
        for (int index = 7; index >= 0; index--) begin
            amplitude = pattern[index] ? amplitude_mv * 1.0e-3 * loading : 0.0;
            #(250_000.0);
        end
        amplitude = 0.0;
        frame_end = $realtime;
        #(2_000_000.0);
        $display("wakes = %0d", wakes);
        if (wakes > 0)
            $display("latency_us = %.3f", (first_wake - frame_end) / 1000.0);
        else
            $display("latency_us = 1e9");
        $finish;
    endtask

endmodule

// Testbench counts and wake edges

    int      passed = 0;
    int      failed = 0;
    int      rises = 0;
    realtime first_rise = 0.0;
    realtime last_rise = 0.0;

    // Count rising edges of wake
    always @(posedge wake) begin
        if (rises == 0)
            first_rise = $realtime;
        last_rise = $realtime;
        rises++;
    end

    task automatic report(input string name, input bit ok, input string detail);
        if (ok) begin
            passed++;
            $display("PASS %s: %s", name, detail);
        end else begin
            failed++;
            $display("FAIL %s: %s", name, detail);
        end
    endtask

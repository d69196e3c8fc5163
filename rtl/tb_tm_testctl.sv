// tm_testctl testbench
`timescale 1ns/1ps

module tb_tm_testctl;

    localparam real TCLK_HALF   = 12.20703125;
    localparam real DRIVE_HALF  = 400.0;
    localparam int  WAIT_CYCLES = 2048;
    localparam int  WINDOW      = 1024;
    localparam int  START_DELAY = 4;
    localparam int  SYNC_STAGES = 2;
    localparam int  MIN_CYCLES  = WAIT_CYCLES + START_DELAY + WINDOW;
    localparam int  MAX_CYCLES  = MIN_CYCLES + 34 + 8;

    // Exact window edges
    // Edges are counted from the first TCLK rise after TSTROBE, and from the one that first samples
    // DRVQ high. The strobe and drive synchronisers cancel in FIRST_RISE, the drive and XOR ones in
    // FIRST_SAMPLE, and TDONE follows the last counted XORQ sample by SYNC_STAGES edges.
    localparam int  FIRST_RISE   = WAIT_CYCLES + 1;
    localparam int  FIRST_SAMPLE = START_DELAY + 1;
    localparam int  DONE_AFTER   = SYNC_STAGES + START_DELAY + WINDOW;

    logic       tclk = 1'b0;
    logic       rstn;
    logic       tstrobe;
    logic       drvq;
    logic       drive_free = 1'b0;
    logic       sense = 1'b0;
    logic       xorq;
    logic [7:0] tphase;
    logic       tdone;

    logic clock_on = 1'b0;
    logic drive_on = 1'b1;
    real  lag_deg = 100.0;

    logic pattern_on = 1'b0;
    logic pattern_drive = 1'b0;
    logic pattern_xor = 1'b0;

    int failures = 0;
    int unknown_outputs = 0;
    int checks = 0;

    tm_testctl dut (
        .tclk(tclk),
        .rstn(rstn),
        .tstrobe(tstrobe),
        .xorq(xorq),
        .drvq(drvq),
        .tphase(tphase),
        .tdone(tdone)
    );

    // Generate the test clock
    // The clock always parks low, so a stop never leaves a short pulse.
    always begin
        wait (clock_on);
        tclk = 1'b1;
        #(TCLK_HALF);
        tclk = 1'b0;
        #(TCLK_HALF);
    end

    // Generate drive and lagging sense
    initial begin
        #(137.3);
        forever begin
            if (drive_on) begin
                drive_free = 1'b1;
                #(DRIVE_HALF);
                drive_free = 1'b0;
                #(DRIVE_HALF);
            end else begin
                drive_free = 1'b0;
                #(DRIVE_HALF);
            end
        end
    end

    always @(drive_free)
        sense <= #(lag_deg / 180.0 * DRIVE_HALF) drive_free;

    // Select free-running or patterned detector outputs
    assign drvq = pattern_on ? pattern_drive : drive_free;
    assign xorq = pattern_on ? pattern_xor : (drive_free ^ sense);

    // Count unknown outputs once reset has been applied
    logic reset_seen = 1'b0;

    always @(negedge rstn)
        reset_seen <= 1'b1;

    always @(tclk or tphase or tdone) begin
        #0.001;
        if (reset_seen && ((^{tphase, tdone}) === 1'bx)) begin
            unknown_outputs++;
            if (unknown_outputs <= 5)
                $display("  unknown output at %0.3f ns: tphase %b tdone %b", $realtime, tphase, tdone);
        end
    end

    // Check helpers
    task automatic fail(input string message);
        failures++;
        $display("  FAIL: %s (at %0.1f ns)", message, $realtime);
    endtask

    task automatic expect_bit(input string label, input logic actual, input logic wanted);
        checks++;
        if (actual !== wanted)
            fail($sformatf("%s is %b, expected %b", label, actual, wanted));
    endtask

    task automatic expect_known(input string label);
        checks++;
        if ((^{tphase, tdone}) === 1'bx) begin
            unknown_outputs++;
            fail($sformatf("%s: outputs unknown, tphase %b tdone %b", label, tphase, tdone));
        end
    endtask

    task automatic cycles(input int n);
        clock_on = 1'b1;
        repeat (n) @(posedge tclk);
    endtask

    task automatic stop_clock();
        clock_on = 1'b0;
        @(negedge tclk);
        #(3 * TCLK_HALF);
    endtask

    function automatic int ideal_code(input real lag);
        real count;
        int  code;
        count = WINDOW * lag / 180.0;
        code = $floor((count + 2.0) / 4.0);
        return (code > 255) ? 255 : code;
    endfunction

    // Wait for tdone and check the time taken and the code
    task automatic wait_done(input string label, input real lag, input int min_cycles);
        int n;
        int wanted;
        n = 0;
        clock_on = 1'b1;
        while (tdone !== 1'b1 && n < MAX_CYCLES + 100) begin
            @(posedge tclk);
            n++;
        end
        #1;
        wanted = ideal_code(lag);
        checks++;
        if (tdone !== 1'b1) begin
            fail($sformatf("%s: tdone never rose", label));
        end else begin
            if (n < min_cycles)
                fail($sformatf("%s: tdone after %0d cycles, at least %0d expected", label, n, min_cycles));
            if (n > MAX_CYCLES)
                fail($sformatf("%s: tdone after %0d cycles, at most %0d expected", label, n, MAX_CYCLES));
            if (((^tphase) === 1'bx) || (int'(tphase) - wanted > 1) || (wanted - int'(tphase) > 1))
                fail($sformatf("%s: tphase %0d, expected %0d +-1", label, tphase, wanted));
            $display("  %s: lag %0.1f deg, tphase %0d (ideal %0d), tdone after %0d cycles",
                     label, lag, tphase, wanted, n);
        end
    endtask

    task automatic strobe_measure(input string label, input real lag);
        lag_deg = lag;
        tstrobe = 1'b0;
        cycles(8);
        expect_bit({label, " tdone before strobe"}, tdone, 1'b0);
        tstrobe = 1'b1;
        wait_done(label, lag, MIN_CYCLES);
    endtask

    // XOR pattern by window cycle, with a block inside and single cycles at or just past the ends
    function automatic logic pattern_bit(input int index, input int block_first, input int block_last,
                                         input logic ends_inside);
        if (index >= block_first && index <= block_last)
            return 1'b1;
        if (ends_inside)
            return (index == 0) || (index == WINDOW - 1);
        return (index == -1) || (index == WINDOW);
    endfunction

    // Run one strobe with DRVQ and XORQ driven on the falling TCLK edge
    // DRVQ rises first at early_rise (0 for none) and falls 100 cycles later, then rises for good at rise.
    task automatic pattern_measure(input string label, input int early_rise, input int rise,
                                   input int block_first, input int block_last, input logic ends_inside);
        int count;
        int wanted_code;
        int wanted_edge;
        int edge_count;
        int done_edge;
        int next;

        count = 0;
        for (int i = 0; i < WINDOW; i++)
            count += pattern_bit(i, block_first, block_last, ends_inside);
        wanted_code = (count + 2) >> 2;
        if (wanted_code > 255)
            wanted_code = 255;
        wanted_edge = rise + DONE_AFTER;

        pattern_drive = 1'b0;
        pattern_xor = 1'b0;
        pattern_on = 1'b1;
        tstrobe = 1'b0;
        cycles(8);
        @(negedge tclk);
        tstrobe = 1'b1;

        edge_count = 0;
        done_edge = 0;
        while (done_edge == 0 && edge_count < wanted_edge + 100) begin
            next = edge_count + 1;
            pattern_drive = (next >= rise) ||
                            (early_rise > 0 && next >= early_rise && next < early_rise + 100);
            pattern_xor = pattern_bit(next - rise - FIRST_SAMPLE, block_first, block_last, ends_inside);
            @(posedge tclk);
            edge_count++;
            #1;
            if (tdone === 1'b1)
                done_edge = edge_count;
            @(negedge tclk);
        end

        checks++;
        if (done_edge == 0)
            fail($sformatf("%s: tdone never rose, expected on edge %0d", label, wanted_edge));
        else if (done_edge != wanted_edge)
            fail($sformatf("%s: tdone on edge %0d, expected %0d", label, done_edge, wanted_edge));
        checks++;
        if (tphase !== 8'(wanted_code))
            fail($sformatf("%s: tphase %0d, expected %0d from count %0d", label, tphase, wanted_code, count));
        $display("  %s: drive rise on edge %0d, tdone on edge %0d (expected %0d), count %0d, tphase %0d (expected %0d)",
                 label, rise, done_edge, wanted_edge, count, tphase, wanted_code);

        pattern_on = 1'b0;
    endtask

    real sweep[] = '{0.0, 10.0, 45.0, 90.0, 100.0, 135.0, 170.0, 179.0, 180.0};
    int  code_before;
    real code_error;

    initial begin
        $display("tm_testctl testbench");

        // Assert reset with the clock stopped
        $display("case reset with tclk stopped");
        rstn = 1'bx;
        tstrobe = 1'b0;
        #5;
        rstn = 1'b0;
        #20;
        expect_known("reset, tclk stopped");
        expect_bit("tdone in reset, tclk stopped", tdone, 1'b0);
        tstrobe = 1'b1;
        #200;
        expect_known("reset, strobe high, tclk stopped");
        expect_bit("tdone in reset with strobe high", tdone, 1'b0);

        $display("case reset with tclk running");
        cycles(50);
        expect_known("reset, tclk running");
        expect_bit("tdone in reset, tclk running", tdone, 1'b0);
        tstrobe = 1'b0;
        rstn = 1'b1;
        cycles(50);
        expect_known("after reset, tclk running");
        expect_bit("tdone after reset, strobe low", tdone, 1'b0);
        stop_clock();
        expect_known("after reset, tclk stopped");

        // Sweep the phase
        $display("case phase sweep");
        foreach (sweep[i])
            strobe_measure($sformatf("sweep %0.1f deg", sweep[i]), sweep[i]);

        // Check the rounding on a fine sweep
        // One reading cannot tell the rounding from sampling, so the mean error
        // over many lags is checked instead, where a missing half-step shows as -0.5 code.
        $display("case rounding over a fine sweep");
        code_error = 0.0;
        for (int i = 0; i < 24; i++) begin
            strobe_measure($sformatf("fine %0.2f deg", 20.0 + 6.37 * i), 20.0 + 6.37 * i);
            code_error += tphase - 256.0 * (20.0 + 6.37 * i) / 180.0;
        end
        code_error /= 24.0;
        $display("  mean code error %0.3f", code_error);
        checks++;
        if (code_error > 0.25 || code_error < -0.25)
            fail($sformatf("mean code error %0.3f exceeds 0.25 code", code_error));

        // Hold the result while the clock runs and while it stops
        $display("case result hold");
        code_before = tphase;
        cycles(3000);
        expect_bit("tdone held with tclk running", tdone, 1'b1);
        checks++;
        if (tphase !== 8'(code_before))
            fail("tphase changed during the hold");
        stop_clock();
        #2000;
        expect_bit("tdone held with tclk stopped", tdone, 1'b1);

        // Drop and raise the strobe with the clock stopped
        $display("case strobe cycled with tclk stopped");
        strobe_measure("before the stop", 100.0);
        stop_clock();
        tstrobe = 1'b0;
        #1;
        expect_bit("tdone after strobe fell, tclk stopped", tdone, 1'b0);
        expect_known("strobe low, tclk stopped");
        #500;
        lag_deg = 45.0;
        tstrobe = 1'b1;
        #1000;
        expect_bit("tdone after strobe rose, tclk stopped", tdone, 1'b0);
        wait_done("after the stop", 45.0, MIN_CYCLES);

        // Lower the strobe with the clock running
        $display("case strobe fell with tclk running");
        cycles(10);
        tstrobe = 1'b0;
        #1;
        expect_bit("tdone right after strobe fell", tdone, 1'b0);
        cycles(10);
        expect_bit("tdone with strobe low", tdone, 1'b0);

        // Drop the strobe during the wait
        $display("case strobe dropped during the wait, tclk running");
        lag_deg = 135.0;
        tstrobe = 1'b1;
        cycles(1500);
        tstrobe = 1'b0;
        cycles(3);
        tstrobe = 1'b1;
        wait_done("restarted wait", 135.0, MIN_CYCLES);

        $display("case strobe dropped during the wait, tclk stopped");
        tstrobe = 1'b0;
        cycles(8);
        tstrobe = 1'b1;
        cycles(2000);
        stop_clock();
        tstrobe = 1'b0;
        #300;
        tstrobe = 1'b1;
        #300;
        wait_done("restarted wait after stop", 135.0, MIN_CYCLES);

        // Drop the strobe during the count window
        $display("case strobe dropped during the count");
        tstrobe = 1'b0;
        cycles(8);
        lag_deg = 10.0;
        tstrobe = 1'b1;
        cycles(WAIT_CYCLES + 40 + 500);
        expect_bit("tdone during the count", tdone, 1'b0);
        tstrobe = 1'b0;
        cycles(2);
        tstrobe = 1'b1;
        wait_done("restarted count", 10.0, MIN_CYCLES);

        // Hold the count while no drive edges arrive
        $display("case no drive");
        drive_on = 1'b0;
        tstrobe = 1'b0;
        cycles(8);
        tstrobe = 1'b1;
        cycles(2 * MAX_CYCLES);
        expect_bit("tdone without drive", tdone, 1'b0);
        drive_on = 1'b1;
        wait_done("drive resumed", 10.0, WINDOW);

        // Reset in the middle of a hold, with the clock stopped
        $display("case reset during the hold, tclk stopped");
        strobe_measure("before reset", 170.0);
        stop_clock();
        rstn = 1'b0;
        #1;
        expect_bit("tdone after reset, tclk stopped", tdone, 1'b0);
        expect_known("reset during hold, tclk stopped");
        #500;
        rstn = 1'b1;
        #500;
        expect_bit("tdone after reset release, tclk stopped", tdone, 1'b0);
        wait_done("after reset", 170.0, MIN_CYCLES);

        // Check the exact window on known patterns
        // The first pattern loses a count if the window is short or shifted, and the second gains
        // one if it is long or shifted. Their counts sit next to a rounding step, so the code moves.
        $display("case exact window");
        pattern_measure("first drive rise taken, ends inside", 0, FIRST_RISE, 228, 795, 1'b1);
        pattern_measure("drive rise in the wait ignored, ends outside", FIRST_RISE - 1, FIRST_RISE + 151,
                        300, 480, 1'b0);

        $display("checks run: %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    // Stop a hung run
    initial begin
        #20ms;
        $display("FAIL: testbench timed out");
        $display("failures = %0d", failures + 1);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule

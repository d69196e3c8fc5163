`timescale 1ns/1ps
// Test-mode bench wrapper around the test controller, for ngspice's d_cosim.
// TPHASE and TDONE are recorded here, inside the co-simulation: the time when TDONE rises, and
// TPHASE at the next TCLK edge, when it no longer shares an edge with TDONE's own update.
// d_cosim gets one constant output only: any output that changed during the run made
// ngspice back up its time step, and the Icarus shim then logged 'time reversal'.
module testmode_ctl (
    input  logic tclk,
    input  logic rstn,
    input  logic tstrobe,
    input  logic xorq,
    input  logic drvq,
    output logic idle
);
    logic [7:0] tphase;
    logic       tdone;
    integer     record;
    logic       recorded = 1'b0;

    tm_testctl controller (
        .tclk(tclk), .rstn(rstn), .tstrobe(tstrobe), .xorq(xorq), .drvq(drvq),
        .tphase(tphase), .tdone(tdone)
    );

    assign idle = 1'b0;

    initial record = $fopen("testmode_ctl.txt", "w");

    always @(posedge tdone) begin
        $fdisplay(record, "tdone_us %0.6f", $realtime / 1000.0);
        $fflush(record);
    end

    // Read one TCLK after the edge that set TDONE, so the read does not depend on the order of
    // that edge's non-blocking updates.
    always @(posedge tclk) begin
        if (tdone && !recorded) begin
            recorded <= 1'b1;
            $fdisplay(record, "tphase %0d", tphase);
            $fflush(record);
        end
    end
endmodule

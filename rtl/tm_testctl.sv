// tm_testctl test controller
`timescale 1ns/1ps

module tm_testctl (
    input  logic       tclk,
    input  logic       rstn,
    input  logic       tstrobe,
    input  logic       xorq,
    input  logic       drvq,
    output logic [7:0] tphase,
    output logic       tdone
);

    localparam int WAIT_CYCLES  = 2048;
    localparam int START_DELAY  = 4;
    localparam int WINDOW       = 1024;

    typedef enum logic [2:0] {
        WAIT  = 3'd0,
        ARM   = 3'd1,
        DELAY = 3'd2,
        COUNT = 3'd3,
        HOLD  = 3'd4
    } state_t;

    // Synchronise the release of reset and strobe
    // A low strobe clears this pair at once, with or without tclk, so a new
    // strobe always restarts the whole measurement from the wait.
    logic run_arstn;
    logic [1:0] run_sync;
    logic run_n;

    assign run_arstn = rstn & tstrobe;

    always_ff @(posedge tclk or negedge run_arstn) begin
        if (!run_arstn)
            run_sync <= 2'b00;
        else
            run_sync <= {run_sync[0], 1'b1};
    end

    assign run_n = run_sync[1];

    // Synchronise the detector outputs
    logic [1:0] xor_sync;
    logic [1:0] drive_sync;
    logic       drive_last;
    logic       xor_s;
    logic       drive_rise;

    always_ff @(posedge tclk or negedge rstn) begin
        if (!rstn) begin
            xor_sync   <= 2'b00;
            drive_sync <= 2'b00;
            drive_last <= 1'b1;
        end else begin
            xor_sync   <= {xor_sync[0], xorq};
            drive_sync <= {drive_sync[0], drvq};
            drive_last <= drive_sync[1];
        end
    end

    assign xor_s      = xor_sync[1];
    assign drive_rise = drive_sync[1] & ~drive_last;

    // Saturate the rounded code
    logic [10:0] count;
    logic [10:0] count_next;
    logic [11:0] rounded;
    logic [7:0]  code;

    assign count_next = count + {10'd0, xor_s};
    assign rounded    = ({1'b0, count_next} + 12'd2) >> 2;
    assign code       = (rounded > 12'd255) ? 8'd255 : rounded[7:0];

    // Sequence the wait, start and count window
    state_t      state;
    logic [10:0] timer;

    always_ff @(posedge tclk or negedge run_n) begin
        if (!run_n) begin
            state  <= WAIT;
            timer  <= '0;
            count  <= '0;
            tphase <= '0;
            tdone  <= 1'b0;
        end else begin
            case (state)
                WAIT: begin
                    if (timer == 11'(WAIT_CYCLES - 1)) begin
                        timer <= '0;
                        state <= ARM;
                    end else begin
                        timer <= timer + 11'd1;
                    end
                end

                ARM: begin
                    if (drive_rise)
                        state <= DELAY;
                end

                DELAY: begin
                    if (timer == 11'(START_DELAY - 1)) begin
                        timer <= '0;
                        count <= '0;
                        state <= COUNT;
                    end else begin
                        timer <= timer + 11'd1;
                    end
                end

                COUNT: begin
                    count <= count_next;
                    if (timer == 11'(WINDOW - 1)) begin
                        tphase <= code;
                        tdone  <= 1'b1;
                        state  <= HOLD;
                    end else begin
                        timer <= timer + 11'd1;
                    end
                end

                default: begin
                    state <= HOLD;
                end
            endcase
        end
    end

endmodule

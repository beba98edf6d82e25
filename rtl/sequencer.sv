// =============================================================================
// sequencer.sv    conversion and test-mode phase sequencer
// =============================================================================

`timescale 1ns / 1ps

module sequencer #(
    parameter int RESET_CYCLES = 5010
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       clk_s,
    input  logic       mode,
    input  logic       start,
    input  logic [3:0] ts,
    input  logic [9:0] th,
    output logic       trk_n,
    output logic       rst,
    output logic       tmx
);

    localparam int COUNT_BITS = $clog2(RESET_CYCLES + 1) > 10 ? $clog2(RESET_CYCLES + 1) : 10;

    // RESET counts RESET_CYCLES - 2 down to 0 before ARM, so a shorter reset would wrap.
    if (RESET_CYCLES < 2) begin : g_reset_cycles
        $error("sequencer: RESET_CYCLES must be at least 2");
    end

    // Each output is a state bit ({counting reset, trk, rst, tmx}), so no decode can glitch a
    // phase on a state change.
    // ARM is the last reset cycle, with trk already high. rst then falls while trk is high,
    // so no skew between the two level-shifted edges in phasegen can open a hold phase (p2 is
    // not trk and not rst) between reset and track.
    typedef enum logic [3:0] {
        IDLE  = 4'b0010,
        RESET = 4'b1010,
        ARM   = 4'b0110,
        TRACK = 4'b0101,
        HOLD  = 4'b0001
    } state_t;

    state_t                state;
    logic [COUNT_BITS-1:0] count;
    logic [3:0]            track_cycles;
    logic [9:0]            hold_cycles;
    logic [2:0]            start_sync;
    logic                  start_edge;
    logic                  codes_valid;

    // start synchroniser and edge
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) start_sync <= '0;
        else        start_sync <= {start_sync[1:0], start};
    end

    assign start_edge  = start_sync[1] && !start_sync[2];
    assign codes_valid = ts >= 4'd1 && ts <= 4'd10 && th >= 10'd8 && th <= 10'd512;

    // measurement state
    // The count is loaded with the phase length less one, so every phase lasts exactly its
    // number of clk cycles; RESET is loaded with two less, since ARM is the last reset cycle.
    // A start outside IDLE or with codes out of range is ignored. Both codes are latched with
    // the start, so codes that change during a measurement never reach it.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            count        <= '0;
            track_cycles <= '0;
            hold_cycles  <= '0;
        end else if (!mode) begin
            state <= IDLE;
            count <= '0;
        end else begin
            case (state)
                IDLE: begin
                    if (start_edge && codes_valid) begin
                        state        <= RESET;
                        count        <= COUNT_BITS'(RESET_CYCLES - 2);
                        track_cycles <= ts;
                        hold_cycles  <= th;
                    end
                end
                RESET: begin
                    if (count == 0) state <= ARM;
                    else            count <= count - 1'b1;
                end
                ARM: begin
                    state <= TRACK;
                    count <= COUNT_BITS'(track_cycles) - 1'b1;
                end
                TRACK: begin
                    if (count == 0) begin
                        state <= HOLD;
                        count <= COUNT_BITS'(hold_cycles) - 1'b1;
                    end else begin
                        count <= count - 1'b1;
                    end
                end
                HOLD: begin
                    if (count == 0) state <= IDLE;
                    else            count <= count - 1'b1;
                end
            endcase
        end
    end

    // phase outputs
    // In conversion mode trk_n is clk_s inverted, so the sampling edge passes no register.
    // In test mode the array sits in reset whenever no measurement is tracking or holding.
    // Track is active low so that all outputs at 0 mean track with no reset, a defined charge
    // state. d_cosim holds every output at 0 through the DC operating point.
    assign trk_n = mode ? !state[2] : !clk_s;
    assign rst = mode & state[1];
    assign tmx = mode & state[0];

endmodule

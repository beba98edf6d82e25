// =============================================================================
// tester.sv    tester's clock and the sequencer in test mode
// =============================================================================

`timescale 1ns / 1ps

module tester #(
    parameter int  RESET_CYCLES = 5010,
    parameter real PERIOD       = 100.0
) (
    output logic trk,
    output logic rst,
    output logic tmx
);

    logic       clk   = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic [3:0] ts    = 4'd1;
    logic [9:0] th    = 10'd8;
    logic       trk_n;

    // clk_s stays low through test mode, as the SAR interface requires.
    sequencer #(.RESET_CYCLES(RESET_CYCLES)) seq (
        .clk(clk), .rst_n(rst_n), .clk_s(1'b0), .mode(1'b1), .start(start),
        .ts(ts), .th(th), .trk_n(trk_n), .rst(rst), .tmx(tmx)
    );

    assign trk = !trk_n;

    // 10 MHz clock
    initial begin
        #(PERIOD / 2);
        forever begin
            clk = 1'b1;
            #(PERIOD / 2);
            clk = 1'b0;
            #(PERIOD / 2);
        end
    end

    initial #(3 * PERIOD) rst_n = 1'b1;

    // One measurement: the codes, then start held for five cycles
    task automatic measure(input int ts_cycles, input int th_cycles);
        wait (rst_n === 1'b1);
        ts = 4'(ts_cycles);
        th = 10'(th_cycles);
        #(3 * PERIOD) start = 1'b1;
        #(5 * PERIOD) start = 1'b0;
    endtask

endmodule

// =============================================================================
// testmode_tb.sv    one tester measurement on the model
// =============================================================================

`timescale 1ns / 1ps

module testmode_tb;

    localparam real VCM = 1.2;

    // -------------------------------------------------------------------------
    // Product sequencer in test mode
    // -------------------------------------------------------------------------
    logic trk, rst, tmx;

    tester bench (.trk(trk), .rst(rst), .tmx(tmx));

    // -------------------------------------------------------------------------
    // Model and tester
    // -------------------------------------------------------------------------
    real level;
    real vinp, vinn;
    real vcm = VCM;
    real outp, outn, atp, atn;

    th_model dut (
        .vinp(vinp), .vinn(vinn), .vcm(vcm), .trk(trk), .rst(rst), .tmx(tmx),
        .outp(outp), .outn(outn), .atp(atp), .atn(atn)
    );

    // -------------------------------------------------------------------------
    // Measurement
    // -------------------------------------------------------------------------
    int  ts_cycles, th_cycles;
    real reset_start, track_start, sample_time, hold_end;

    // The longest measurement is 513 us; a sequencer that never leaves a phase stops here.
    initial #1_000_000 $fatal(1, "testmode_tb: no measurement within 1 ms");

    initial begin
        if (!$value$plusargs("ts_cycles=%d", ts_cycles)) $fatal(1, "testmode_tb: no +ts_cycles");
        if (!$value$plusargs("th_cycles=%d", th_cycles)) $fatal(1, "testmode_tb: no +th_cycles");
        if (!$value$plusargs("level_v=%f", level)) $fatal(1, "testmode_tb: no +level_v");
        vinp = VCM + level / 2;
        vinn = VCM - level / 2;

        // In test mode the array sits in reset until a measurement tracks, so the reset is
        // counted from the start's rising edge.
        fork
            bench.measure(ts_cycles, th_cycles);
            @(posedge bench.start) reset_start = $realtime;
        join_none
        @(negedge rst) track_start = $realtime;
        @(negedge trk) sample_time = $realtime;
        @(negedge tmx) hold_end = $realtime;
        dut.update();

        $display("reset_us = %.4f", (track_start - reset_start) * 1.0e-3);
        $display("ts_ns = %.2f", sample_time - track_start);
        $display("th_us = %.4f", (hold_end - sample_time) * 1.0e-3);
        $display("read_us = %.4f", (hold_end - sample_time) * 1.0e-3);
        $display("sampled_v = %.6f", vinp - vinn);
        $display("held_v = %.6f", atp - atn);
        $finish;
    end

endmodule

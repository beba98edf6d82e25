// =============================================================================
// grid_tb.sv    tester grid of test-mode holds on the model
// =============================================================================

`timescale 1ns / 1ps

module grid_tb;

    localparam real VCM    = 1.2;
    localparam real SWING  = 0.45;
    localparam real PERIOD = 100.0;

    // -------------------------------------------------------------------------
    // Product sequencer in test mode
    // -------------------------------------------------------------------------
    logic trk, rst, tmx;

    tester bench (.trk(trk), .rst(rst), .tmx(tmx));

    // -------------------------------------------------------------------------
    // One model a level
    // -------------------------------------------------------------------------
    real vinp_pos = VCM + SWING, vinn_pos = VCM - SWING;
    real vinp_neg = VCM - SWING, vinn_neg = VCM + SWING;
    real vcm      = VCM;
    real outp_pos, outn_pos, atp_pos, atn_pos;
    real outp_neg, outn_neg, atp_neg, atn_neg;

    th_model pos (
        .vinp(vinp_pos), .vinn(vinn_pos), .vcm(vcm), .trk(trk), .rst(rst), .tmx(tmx),
        .outp(outp_pos), .outn(outn_pos), .atp(atp_pos), .atn(atn_pos)
    );

    th_model neg (
        .vinp(vinp_neg), .vinn(vinn_neg), .vcm(vcm), .trk(trk), .rst(rst), .tmx(tmx),
        .outp(outp_neg), .outn(outn_neg), .atp(atp_neg), .atn(atn_neg)
    );

    // -------------------------------------------------------------------------
    // Grid
    // -------------------------------------------------------------------------
    // Each point is one measurement: the full reset, ts of track and th of hold. The tester
    // pins keep the end of the hold on their 10 pF once tmx falls, and are read then.
    int  ts_cycles [4] = '{1, 2, 5, 10};
    int  th_cycles [7] = '{8, 16, 32, 64, 128, 256, 512};
    real sample_time, hold_time, track_start;
    int  out;
    string path;

    always @(negedge rst) if (trk === 1'b1) track_start = $realtime;

    // The whole grid takes 14.5 ms, and a sequencer that stops holding would run for ever.
    initial #20_000_000 $fatal(1, "grid_tb: grid not done within 20 ms");

    initial begin
        if (!$value$plusargs("readings=%s", path)) $fatal(1, "grid_tb: no +readings=PATH");
        out = $fopen(path, "w");
        if (out == 0) $fatal(1, "grid_tb: can't write %s", path);
        $fdisplay(out, "level_v,ts_s,th_s,error_v");

        foreach (ts_cycles[i]) begin
            foreach (th_cycles[j]) begin
                bench.measure(ts_cycles[i], th_cycles[j]);

                do @(negedge trk); while (rst !== 1'b0);
                sample_time = $realtime;
                if (sample_time - track_start != ts_cycles[i] * PERIOD) begin
                    $fatal(1, "grid_tb: track of %0.1f ns for ts %0d",
                           sample_time - track_start, ts_cycles[i]);
                end
                @(negedge tmx);
                hold_time = $realtime - sample_time;
                #1;
                if (hold_time != th_cycles[j] * PERIOD) begin
                    $fatal(1, "grid_tb: hold of %0.1f ns for th %0d", hold_time, th_cycles[j]);
                end
                $fdisplay(out, "%.6g,%.6g,%.6g,%.9e", vinp_pos - vinn_pos,
                          ts_cycles[i] * PERIOD * 1.0e-9, hold_time * 1.0e-9,
                          atp_pos - atn_pos - (vinp_pos - vinn_pos));
                $fdisplay(out, "%.6g,%.6g,%.6g,%.9e", vinp_neg - vinn_neg,
                          ts_cycles[i] * PERIOD * 1.0e-9, hold_time * 1.0e-9,
                          atp_neg - atn_neg - (vinp_neg - vinn_neg));
            end
        end
        $fclose(out);
        $finish;
    end

endmodule

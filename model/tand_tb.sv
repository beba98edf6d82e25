// =============================================================================
// tand_tb.sv    tan d bench's sequence around the model
// =============================================================================

`timescale 1ns / 1ps

module tand_tb #(
    parameter int RESET_CYCLES = 4
);

    localparam real VCM   = 1.2;
    localparam real SWING = 0.45;

    // -------------------------------------------------------------------------
    // Sequencer, as in the tan d deck
    // -------------------------------------------------------------------------
    logic trk, rst, tmx;

    tester #(.RESET_CYCLES(RESET_CYCLES)) bench (.trk(trk), .rst(rst), .tmx(tmx));

    initial bench.measure(1, 130);

    // -------------------------------------------------------------------------
    // One model a level
    // -------------------------------------------------------------------------
    real vinp_pos = VCM, vinn_pos = VCM;
    real vinp_neg = VCM, vinn_neg = VCM;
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

    initial begin
        #300;
        vinp_pos = VCM + SWING;
        vinn_pos = VCM - SWING;
        vinp_neg = VCM - SWING;
        vinn_neg = VCM + SWING;
    end

    // -------------------------------------------------------------------------
    // Reads after the sampling instant
    // -------------------------------------------------------------------------
    real reads_us [3] = '{0.8, 3.2, 12.8};
    real sample_time, sampled_pos, sampled_neg, ts_s;
    real track_start = 0.0;
    int  out;
    string path;

    // A sequencer that never holds would leave the clock running for ever.
    initial #50_000 $fatal(1, "tand_tb: no complete hold within 50 us");

    // Track starts when rst falls with trk already high.
    always @(negedge rst) if (trk === 1'b1) track_start = $realtime;

    initial begin
        if (!$value$plusargs("readings=%s", path)) path = "model_reads.csv";
        out = $fopen(path, "w");
        if (out == 0) $fatal(1, "tand_tb: can't write %s", path);
        $fdisplay(out, "level_v,ts_s,th_s,error_v");

        do @(negedge trk); while (rst !== 1'b0);
        sample_time = $realtime;
        ts_s        = (sample_time - track_start) * 1.0e-9;
        sampled_pos = vinp_pos - vinn_pos;
        sampled_neg = vinp_neg - vinn_neg;

        foreach (reads_us[k]) begin
            #(sample_time + reads_us[k] * 1.0e3 - $realtime);
            if (rst !== 1'b0 || tmx !== 1'b1)
                $fatal(1, "tand_tb: hold ended before %0.1f us", reads_us[k]);
            pos.update();
            neg.update();
            $fdisplay(out, "%.6g,%.6g,%.6g,%.9e", sampled_pos, ts_s, reads_us[k] * 1.0e-6,
                      atp_pos - atn_pos - sampled_pos);
            $fdisplay(out, "%.6g,%.6g,%.6g,%.9e", sampled_neg, ts_s, reads_us[k] * 1.0e-6,
                      atp_neg - atn_neg - sampled_neg);
        end
        $fclose(out);
        $finish;
    end

endmodule

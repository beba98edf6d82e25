// =============================================================================
// reset_tb.sv    sequencer reset test for unknown outputs
// =============================================================================

`timescale 1ns / 1ps

module reset_tb;

    localparam real CLK_NS       = 100.0;
    localparam int  RESET_CYCLES = 5010;
    localparam int  UNITS        = 8;
    localparam int  SHOWN        = 40;

    // -------------------------------------------------------------------------
    // Sequencers
    // -------------------------------------------------------------------------
    // Unit bit 0 is mode, and bits 1 and 2 invert clk_s and start, so every unit powers up
    // with its own combination of the single-bit inputs.
    logic             clk   = 1'b0;
    logic             rst_n = 1'bx;
    logic             clk_s = 1'b0;
    logic             start = 1'b0;
    logic [3:0]       ts    = 4'd0;
    logic [9:0]       th    = 10'd0;
    logic [UNITS-1:0] mode, clk_s_unit, start_unit;
    logic [UNITS-1:0] trk_n, rst, tmx;

    for (genvar unit = 0; unit < UNITS; unit++) begin : g_unit
        assign mode[unit]       = 1'((unit >> 0) & 1);
        assign clk_s_unit[unit] = clk_s ^ 1'((unit >> 1) & 1);
        assign start_unit[unit] = start ^ 1'((unit >> 2) & 1);

        sequencer dut (
            .clk(clk), .rst_n(rst_n), .clk_s(clk_s_unit[unit]), .mode(mode[unit]),
            .start(start_unit[unit]), .ts(ts), .th(th),
            .trk_n(trk_n[unit]), .rst(rst[unit]), .tmx(tmx[unit])
        );
    end

    always #(CLK_NS / 2.0) clk = !clk;

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------
    int failures = 0;
    int checks   = 0;
    bit watching = 1'b0;

    task automatic check(input bit good, input string message);
        checks++;
        if (!good) begin
            failures++;
            if (failures <= SHOWN) $display("FAIL at %0.1f ns: %s", $realtime, message);
        end
    endtask

    task automatic check_known(input string where);
        for (int unit = 0; unit < UNITS; unit++) begin
            check((^{trk_n[unit], rst[unit], tmx[unit]}) !== 1'bx,
                  $sformatf("unit %0d outputs %b%b%b %s", unit, trk_n[unit], rst[unit],
                            tmx[unit], where));
        end
    endtask

    // In reset, test mode holds the array in reset and conversion mode passes clk_s.
    task automatic check_reset_values(input string where);
        for (int unit = 0; unit < UNITS; unit++) begin
            if (mode[unit]) begin
                check(trk_n[unit] === 1'b1 && rst[unit] === 1'b1 && tmx[unit] === 1'b0,
                      $sformatf("unit %0d not in the test-mode reset %s", unit, where));
            end else begin
                check(trk_n[unit] === !clk_s_unit[unit] && rst[unit] === 1'b0
                      && tmx[unit] === 1'b0,
                      $sformatf("unit %0d not in conversion mode %s", unit, where));
            end
        end
    endtask

    // Once rst_n has been asserted, every output change and every clk edge is checked.
    always @(trk_n or rst or tmx) begin
        #0;
        if (watching) check_known("after reset");
    end

    always @(posedge clk or negedge clk) if (watching) check_known("after reset");

    // -------------------------------------------------------------------------
    // Stimulus
    // -------------------------------------------------------------------------
    task automatic sweep_codes(input real step_ns);
        for (int track_code = 0; track_code < 16; track_code++) begin
            for (int hold_code = 0; hold_code < 1024; hold_code++) begin
                ts = 4'(track_code);
                th = 10'(hold_code);
                start = hold_code % 4 == 1;
                clk_s = hold_code % 8 >= 4;
                #(step_ns);
            end
        end
        start = 1'b0;
        clk_s = 1'b0;
    endtask

    task automatic measure_and_reset(input int track_code, input int hold_code,
                                     input int cycles, input string where);
        ts = 4'(track_code);
        th = 10'(hold_code);
        @(posedge clk);
        #7 start = 1'b1;
        repeat (4) @(posedge clk);
        #7 start = 1'b0;
        repeat (cycles - 4) @(posedge clk);
        #37 rst_n = 1'b0;
        #1;
        check_known(where);
        check_reset_values(where);
        repeat (3) @(posedge clk);
        #29 rst_n = 1'b1;
        repeat (5) @(posedge clk);
        #1;
        check_reset_values({"after release ", where});
    endtask

    initial begin
        // power-up, then reset asserted with every code applied
        #100 rst_n = 1'b0;
        #1;
        watching = 1'b1;
        check_known("as rst_n is asserted");
        check_reset_values("as rst_n is asserted");
        sweep_codes(1.0);
        check_reset_values("after the codes in reset");

        // released, every code on the running clock with starts
        #213 rst_n = 1'b1;
        repeat (3) @(posedge clk);
        #1;
        check_reset_values("after release");
        sweep_codes(CLK_NS);

        // asserted again in the reset, track and hold of a measurement
        repeat (RESET_CYCLES + 20) @(posedge clk);
        measure_and_reset(3, 8, 2000, "in a measurement's reset");
        measure_and_reset(10, 20, RESET_CYCLES + 6, "in track");
        measure_and_reset(1, 512, RESET_CYCLES + 100, "in hold");
        repeat (20) @(posedge clk);

        $display("reset_tb: %0d checks on %0d units", checks, UNITS);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule

// =============================================================================
// sequencer_tb.sv    self-checking sequencer testbench around the model
// =============================================================================

`timescale 1ns / 1ps

module sequencer_tb;

    localparam real CLK_NS       = 100.0;
    localparam real CLK_S_HIGH   = 450.0;
    localparam real CLK_S_LOW    = 550.0;
    localparam int  RESET_CYCLES = 5010;
    localparam real RESET_MIN_NS = 500.0e3;
    localparam real VCM          = 1.2;
    localparam real PRESET_V     = 1.0e-3;
    localparam real HELD_V       = 5.0e-3;
    localparam real LIMIT_NS     = 40.0e6;

    // The start is taken on the third clk edge after it rises (two synchroniser stages and
    // the edge register), and the reset runs RESET_CYCLES from there.
    localparam int  START_CYCLES = 3;

    // -------------------------------------------------------------------------
    // Sequencer and model
    // -------------------------------------------------------------------------
    logic       clk   = 1'b0;
    logic       rst_n = 1'b0;
    logic       clk_s = 1'b0;
    logic       mode  = 1'b0;
    logic       start = 1'b0;
    logic [3:0] ts    = 4'd1;
    logic [9:0] th    = 10'd8;
    logic       trk_n, rst, tmx, trk;

    real vinp = VCM;
    real vinn = VCM;
    real vcm  = VCM;
    real outp, outn, atp, atn;

    sequencer dut (
        .clk(clk), .rst_n(rst_n), .clk_s(clk_s), .mode(mode), .start(start),
        .ts(ts), .th(th), .trk_n(trk_n), .rst(rst), .tmx(tmx)
    );

    // The kit inverter of th_top
    assign trk = !trk_n;

    th_model model (
        .vinp(vinp), .vinn(vinn), .vcm(vcm), .trk(trk), .rst(rst), .tmx(tmx),
        .outp(outp), .outn(outn), .atp(atp), .atn(atn)
    );

    // -------------------------------------------------------------------------
    // Clocks
    // -------------------------------------------------------------------------
    always #(CLK_NS / 2.0) clk = !clk;

    // clk_s runs only in conversion mode, and stays low in test mode. Its edges fall 23 ns
    // after a clk edge, because the two clocks are unrelated.
    bit clk_s_run = 1'b0;

    initial begin
        #23;
        forever begin
            if (clk_s_run) begin
                clk_s = 1'b1;
                #(CLK_S_HIGH);
                clk_s = 1'b0;
                #(CLK_S_LOW);
            end else begin
                #(CLK_NS);
            end
        end
    end

    // -------------------------------------------------------------------------
    // Failures
    // -------------------------------------------------------------------------
    int failures = 0;
    int checks   = 0;

    task automatic check(input bit good, input string message);
        checks++;
        if (!good) begin
            failures++;
            $display("FAIL at %0.1f ns: %s", $realtime, message);
        end
    endtask

    // -------------------------------------------------------------------------
    // Output edges
    // -------------------------------------------------------------------------
    // Index 0 is trk, 1 rst and 2 tmx.
    realtime last_change [3] = '{-1.0e9, -1.0e9, -1.0e9};
    realtime last_clk  = -1.0e9;
    realtime last_mode = -1.0e9;
    realtime last_rst_n = -1.0e9;
    realtime rst_rise  = 0.0;
    realtime rst_fall  = -1.0;
    realtime trk_fall  = -1.0;
    realtime tmx_rise  = -1.0;
    realtime tmx_fall  = -1.0;
    int      tracks    = 0;
    realtime shortest_reset = 1.0e12;
    real     largest_held_error = 0.0;

    always @(posedge clk)  last_clk   = $realtime;
    always @(mode)         last_mode  = $realtime;
    always @(rst_n)        last_rst_n = $realtime;

    always @(posedge rst) rst_rise = $realtime;
    always @(negedge rst) rst_fall = $realtime;
    always @(negedge trk) trk_fall = $realtime;
    always @(posedge tmx) tmx_rise = $realtime;
    always @(negedge tmx) tmx_fall = $realtime;

    // A track is rst falling with trk high, in test mode.
    always @(negedge rst) if (mode === 1'b1 && trk === 1'b1) tracks++;

    // An output changes at most once at a time and never pulses for less than a clk cycle.
    // In test mode it moves only on a clk edge or with mode or rst_n. trk follows clk_s in
    // conversion mode and is exempt there. The edge check waits one delta, so that the
    // times of mode and rst_n changes at this instant are recorded first.
    task automatic output_changed(input int index, input string name);
        realtime now;
        now = $realtime;
        check(now != last_change[index], {name, " changed twice at one time"});
        if (!(index == 0 && mode === 1'b0) && now != last_change[index]) begin
            check(now - last_change[index] >= CLK_NS,
                  $sformatf("%s pulsed for %0.3f ns", name, now - last_change[index]));
        end
        last_change[index] = now;
        fork
            begin
                #0;
                if (mode === 1'b1 && last_mode != now && last_rst_n != now) begin
                    check(last_clk == now, {name, " changed away from a clk edge in test mode"});
                end
            end
        join_none
    endtask

    always @(trk) output_changed(0, "trk");
    always @(rst) output_changed(1, "rst");
    always @(tmx) output_changed(2, "tmx");

    // tmx is asserted exactly while the model tracks or holds.
    always @(posedge clk) begin
        #1;
        if (mode === 1'b1) begin
            check(tmx === (rst === 1'b0), "tmx asserted outside track and hold, or missing in them");
        end else begin
            check(rst === 1'b0 && tmx === 1'b0, "rst or tmx asserted in conversion mode");
        end
    end

    // -------------------------------------------------------------------------
    // Stimulus helpers
    // -------------------------------------------------------------------------
    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
        #13;
    endtask

    // Start rises 1 ns after a clk edge and falls three cycles later.
    task automatic pulse_start(output realtime edge_time);
        @(posedge clk);
        edge_time = $realtime;
        #1 start = 1'b1;
        repeat (3) @(posedge clk);
        #1 start = 1'b0;
    endtask

    function automatic real max_abs(input real largest, input real value);
        return value > largest ? value : -value > largest ? -value : largest;
    endfunction

    task automatic set_level(input real differential);
        vinp = VCM + differential / 2.0;
        vinn = VCM - differential / 2.0;
    endtask

    // Waits on clk edges until the edge's time moves past since, or the limit runs out.
    localparam int RST_FALL = 0;
    localparam int TRK_FALL = 1;
    localparam int TMX_FALL = 2;

    task automatic wait_for(input int edge_index, input realtime since, input int limit,
                            output realtime seen);
        string names [3] = '{"rst fall", "trk fall", "tmx fall"};
        realtime latest;
        int count;
        count = 0;
        seen  = -1.0;
        while (count < limit && seen < 0.0) begin
            @(posedge clk);
            #1;
            latest = edge_index == RST_FALL ? rst_fall
                   : edge_index == TRK_FALL ? trk_fall : tmx_fall;
            if (latest > since) seen = latest;
            count++;
        end
        check(seen >= 0.0, $sformatf("no %s within %0d cycles", names[edge_index], limit));
    endtask

    // -------------------------------------------------------------------------
    // One test-mode measurement
    // -------------------------------------------------------------------------
    // Starts with ts and th, checks the reset, track and hold lengths and the tester pins,
    // and returns at the end of hold. The reset length is counted from the clk edge before
    // the start.
    task automatic measure(input int track_code, input int hold_code, input real level);
        realtime edge_time, track_start, hold_start, hold_end, reset_ns;
        real     cycles_seen;
        int      tracks_before;

        ts = 4'(track_code);
        th = 10'(hold_code);
        set_level(level);
        tracks_before = tracks;
        pulse_start(edge_time);

        // reset
        wait_for(RST_FALL, edge_time, START_CYCLES + RESET_CYCLES + 4, track_start);
        if (track_start < 0.0) return;
        cycles_seen = (track_start - edge_time) / CLK_NS;
        check(cycles_seen == START_CYCLES + RESET_CYCLES,
              $sformatf("reset ended %0.2f cycles after the start edge, expected %0d",
                        cycles_seen, START_CYCLES + RESET_CYCLES));
        reset_ns = track_start - rst_rise;
        if (reset_ns < shortest_reset) shortest_reset = reset_ns;
        check(reset_ns >= RESET_MIN_NS,
              $sformatf("reset lasted %0.3f us, under 500 us", reset_ns / 1.0e3));
        check(trk === 1'b1 && tmx === 1'b1 && tmx_rise == track_start,
              "trk and tmx not both asserted as track starts");
        check(tracks == tracks_before + 1, "not exactly one track for one start");

        // track, with the tester pins preset to vcm
        @(negedge clk);
        while (trk === 1'b1 && $realtime - track_start < 11 * CLK_NS) begin
            model.update();
            check(atp >= VCM - PRESET_V && atp <= VCM + PRESET_V
                  && atn >= VCM - PRESET_V && atn <= VCM + PRESET_V,
                  $sformatf("tester pins at %0.4f and %0.4f V in track, not preset to vcm",
                            atp, atn));
            @(negedge clk);
        end
        wait_for(TRK_FALL, track_start, 12, hold_start);
        if (hold_start < 0.0) return;
        cycles_seen = (hold_start - track_start) / CLK_NS;
        check(cycles_seen == track_code,
              $sformatf("track lasted %0.2f cycles for ts %0d", cycles_seen, track_code));

        // hold, read half a cycle before it ends
        #(hold_start + (hold_code - 0.5) * CLK_NS - $realtime);
        model.update();
        largest_held_error = max_abs(largest_held_error, atp - vinp);
        largest_held_error = max_abs(largest_held_error, atn - vinn);
        check(tmx === 1'b1 && trk === 1'b0 && rst === 1'b0, "hold ended early");
        check(atp >= vinp - HELD_V && atp <= vinp + HELD_V
              && atn >= vinn - HELD_V && atn <= vinn + HELD_V,
              $sformatf("tester pins at %0.4f and %0.4f V in hold, inputs %0.4f and %0.4f V",
                        atp, atn, vinp, vinn));
        wait_for(TMX_FALL, hold_start, 2, hold_end);
        if (hold_end < 0.0) return;
        cycles_seen = (hold_end - hold_start) / CLK_NS;
        check(cycles_seen == hold_code,
              $sformatf("hold lasted %0.2f cycles for th %0d", cycles_seen, hold_code));
        check(rst_rise == hold_end && trk === 1'b0, "reset not back at the end of hold");
    endtask

    // A start that must be ignored, followed by a valid one whose reset must be counted
    // from its own edge.
    task automatic ignored(input int track_code, input int hold_code);
        realtime edge_time;
        ts = 4'(track_code);
        th = 10'(hold_code);
        pulse_start(edge_time);
        cycles(10);
        check(rst === 1'b1 && trk === 1'b0, "start with codes out of range left the reset");
        measure(3, 10, 0.3);
    endtask

    // Checks that the sequencer sits in its test-mode reset and starts nothing by itself.
    task automatic idle_after(input string where);
        int tracks_before;
        tracks_before = tracks;
        cycles(START_CYCLES + RESET_CYCLES + 20);
        check(tracks == tracks_before && rst === 1'b1 && trk === 1'b0 && tmx === 1'b0,
              {"sequencer not idle in reset after ", where});
    endtask

    // -------------------------------------------------------------------------
    // Conversion mode
    // -------------------------------------------------------------------------
    always @(clk_s) begin
        #0.01;
        if (mode === 1'b0 && rst_n === 1'b1) begin
            check(trk === clk_s, "trk not following clk_s in conversion mode");
        end
    end

    task automatic conversion(input int periods);
        realtime edge_time;
        cycles(2);
        mode = 1'b0;
        clk_s_run = 1'b1;
        repeat (periods) @(negedge clk_s);
        ts = 4'd4;
        th = 10'd20;
        pulse_start(edge_time);
        repeat (2) @(negedge clk_s);
        clk_s_run = 1'b0;
        wait (clk_s === 1'b0);
        cycles(2);
    endtask

    // -------------------------------------------------------------------------
    // Mode change in a measurement
    // -------------------------------------------------------------------------
    // phase_cycles counts from the start edge, and the mode falls 13 ns after a clk edge.
    // phase_outputs ({trk, rst, tmx}) shows that the measurement is in the intended phase.
    task automatic leave_test_mode(input int track_code, input int hold_code,
                                   input int phase_cycles, input logic [2:0] phase_outputs,
                                   input bit run_clk_s, input string where);
        realtime edge_time;
        ts = 4'(track_code);
        th = 10'(hold_code);
        pulse_start(edge_time);
        repeat (phase_cycles - 4) @(posedge clk);
        #13;
        check({trk, rst, tmx} === phase_outputs, {"measurement not in its ", where});
        mode = 1'b0;
        #1;
        check(rst === 1'b0 && tmx === 1'b0 && trk === clk_s,
              {"outputs not in conversion mode at once after a mode change in ", where});
        clk_s_run = run_clk_s;
        cycles(30);
        clk_s_run = 1'b0;
        wait (clk_s === 1'b0);
        cycles(1);
        mode = 1'b1;
        #1;
        check(rst === 1'b1 && trk === 1'b0 && tmx === 1'b0,
              {"test mode not back in reset after a mode change in ", where});
        idle_after({"a mode change in ", where});
        measure(track_code, hold_code, -0.3);
    endtask

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------
    initial begin
        realtime edge_time;
        int      tracks_before;

        // reset release in conversion mode
        #(2.5 * CLK_NS) rst_n = 1'b1;
        conversion(4);

        // codes at the ends of their ranges and inside, each reset from a fresh rst edge
        #7 mode = 1'b1;
        measure(1, 8, 0.3);
        measure(10, 512, -0.3);
        measure(1, 512, 0.6);
        measure(10, 8, -0.6);
        measure(2, 9, 0.9);
        measure(5, 100, -0.9);
        measure(9, 511, 0.45);

        // starts with codes out of range
        ignored(0, 100);
        ignored(11, 100);
        ignored(15, 100);
        ignored(4, 7);
        ignored(4, 0);
        ignored(4, 513);
        ignored(4, 1023);

        // starts during a measurement, with other codes, ignored
        fork
            measure(10, 40, 0.3);
            begin
                cycles(100);
                ts = 4'd7;
                th = 10'd200;
                pulse_start(edge_time);
                wait (rst === 1'b0);
                cycles(3);
                ts = 4'd0;
                th = 10'd1000;
                pulse_start(edge_time);
                wait (trk === 1'b0);
                cycles(10);
                ts = 4'd2;
                th = 10'd9;
                pulse_start(edge_time);
            end
        join
        cycles(5);
        measure(6, 30, -0.3);

        // a start held high begins one measurement
        ts = 4'd2;
        th = 10'd8;
        @(posedge clk);
        #1 start = 1'b1;
        tracks_before = tracks;
        cycles(2 * (START_CYCLES + RESET_CYCLES) + 100);
        check(tracks == tracks_before + 1,
              "a start held high did not begin exactly one measurement");
        start = 1'b0;
        cycles(5);

        // a start in conversion mode does not carry into test mode
        conversion(3);
        mode = 1'b1;
        idle_after("a start in conversion mode");
        measure(3, 12, 0.3);

        // mode changes in reset, track and hold
        leave_test_mode(5, 50, 2000, 3'b010, 1'b1, "reset");
        leave_test_mode(8, 50, START_CYCLES + RESET_CYCLES + 4, 3'b101, 1'b0, "track");
        leave_test_mode(2, 300, START_CYCLES + RESET_CYCLES + 100, 3'b001, 1'b1, "hold");

        // back to conversion mode at the end
        conversion(3);

        $display("sequencer_tb: %0d checks, %0d measurements, shortest reset %0.3f us, largest tester-pin error in hold %0.3f mV",
                 checks, tracks, shortest_reset / 1.0e3, largest_held_error * 1.0e3);
        $display("failures = %0d", failures);
        $finish;
    end

    // A bench that hangs ends as a failure.
    initial begin
        #(LIMIT_NS);
        failures++;
        $display("FAIL at %0.1f ns: the sequence did not finish", $realtime);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule

// =============================================================================
// th_model.sv    real-number model of the analog track-and-hold
// =============================================================================

`timescale 1ns / 1ps

module th_model #(
    parameter real cs_f          = 1.003e-12,  // main capacitance per side
    parameter real branch_f      = 1.758e-15,  // each absorption branch, lumped per side
    parameter real slew_v_per_ns = 4.38e-3,    // differential output slew rate
    parameter real tau_ns        = 31.2,       // differential settling time constant
    parameter real offset_v      = 12.8e-6,    // differential held offset
    parameter real gain_error    = -216.0e-6,  // held error per volt of differential input
    parameter real leak_v_per_us = 0.0         // differential droop rate in hold
) (
    input  real  vinp,
    input  real  vinn,
    input  real  vcm,
    input  logic trk,
    input  logic rst,
    input  logic tmx,
    output real  outp,
    output real  outn,
    output real  atp,
    output real  atn
);

    localparam int BRANCHES = 5;
    localparam int RESET    = 0;
    localparam int TRACK    = 1;
    localparam int HOLD     = 2;

    // -------------------------------------------------------------------------
    // Parameters in use
    // -------------------------------------------------------------------------
    // Each parameter can be overridden at run time by a plusarg of its own name, so one
    // compiled model serves every corner.
    real cs;
    real branch;
    real slew;
    real tau;
    real offset;
    real gain;
    real leak;

    real branch_tau [BRANCHES] = '{10.0, 100.0, 1.0e3, 1.0e4, 1.0e5};

    // -------------------------------------------------------------------------
    // State
    // -------------------------------------------------------------------------
    // vc is bottom plate less top plate of each side's Cs, and the branch voltages are
    // across the series R-C branches beside it.
    real vc_p, vc_n;
    real branch_p [BRANCHES];
    real branch_n [BRANCHES];
    real charge_p, charge_n;

    int  phase;
    real last_time;
    real hold_start;
    real settle_start;
    bit  ready;
    bit  mux_closed;

    // -------------------------------------------------------------------------
    // Run-time parameters
    // -------------------------------------------------------------------------
    function automatic real plusarg(input string name, input real value);
        real given;
        if ($value$plusargs({name, "=%f"}, given)) return given;
        return value;
    endfunction

    initial begin
        cs     = plusarg("cs_f", cs_f);
        branch = plusarg("branch_f", branch_f);
        slew   = plusarg("slew_v_per_ns", slew_v_per_ns);
        tau    = plusarg("tau_ns", tau_ns);
        offset = plusarg("offset_v", offset_v);
        gain   = plusarg("gain_error", gain_error);
        leak   = plusarg("leak_v_per_us", leak_v_per_us);

        vc_p = 0.0;
        vc_n = 0.0;
        for (int k = 0; k < BRANCHES; k++) begin
            branch_p[k] = 0.0;
            branch_n[k] = 0.0;
        end
        charge_p     = 0.0;
        charge_n     = 0.0;
        phase        = RESET;
        last_time    = $realtime;
        hold_start   = 0.0;
        settle_start = 0.0;
        outp         = vcm;
        outn         = vcm;
        atp          = vcm;
        atn          = vcm;
        mux_closed   = 1'b0;
        ready        = 1'b1;
        update();
    end

    // -------------------------------------------------------------------------
    // Equations
    // -------------------------------------------------------------------------
    // An unknown phase input counts as reset, the state in which both plates sit on vcm.
    function automatic int phase_of(input logic track, input logic reset);
        if (reset !== 1'b0 || $isunknown(track)) return RESET;
        return track ? TRACK : HOLD;
    endfunction

    function automatic real branch_charge(input bit negative);
        real sum = 0.0;
        for (int k = 0; k < BRANCHES; k++)
            sum += branch * (negative ? branch_n[k] : branch_p[k]);
        return sum;
    endfunction

    // Held differential value with the amplifier's static error and the droop
    function automatic real held(input real now);
        return (1.0 + gain) * (vc_p - vc_n) + offset + leak * (now - hold_start) * 1.0e-3;
    endfunction

    // Error left from the step off the vcm preset: slewing until the remaining error is
    // slew * tau, where the slope of the one-pole tail equals the slew rate, then that tail.
    function automatic real settle_error(input real step, input real elapsed);
        real size, knee, slewing;
        size = step < 0.0 ? -step : step;
        knee = slew * tau;
        if (size <= knee) return step * $exp(-elapsed / tau);
        slewing = (size - knee) / slew;
        if (elapsed < slewing) return (step < 0.0 ? -1.0 : 1.0) * (size - slew * elapsed);
        return (step < 0.0 ? -1.0 : 1.0) * knee * $exp(-(elapsed - slewing) / tau);
    endfunction

    // Plates set by the switches: both on vcm in reset, the input across Cs in track
    task automatic drive_plates(input int state);
        case (state)
            RESET: begin
                vc_p = 0.0;
                vc_n = 0.0;
            end
            TRACK: begin
                vc_p = vinp - vcm;
                vc_n = vinn - vcm;
            end
            default: ;
        endcase
    endtask

    // Advances the branches and the plate voltages over dt in the phase held until now
    task automatic advance(input real dt);
        real decay;
        drive_plates(phase);
        for (int k = 0; k < BRANCHES; k++) begin
            decay = 1.0 - $exp(-dt / branch_tau[k]);
            branch_p[k] += (vc_p - branch_p[k]) * decay;
            branch_n[k] += (vc_n - branch_n[k]) * decay;
        end
        if (phase == HOLD) begin
            vc_p = (charge_p - branch_charge(1'b0)) / cs;
            vc_n = (charge_n - branch_charge(1'b1)) / cs;
        end
    endtask

    // -------------------------------------------------------------------------
    // Update on every input change and on every read
    // -------------------------------------------------------------------------
    // Held output, and vcm outside hold, where po (p1 or prst) closes the output reset
    task automatic drive(input real now);
        real diff;
        if (phase == HOLD) begin
            diff = held(now) - settle_error(settle_start, now - hold_start);
            outp = vcm + 0.5 * diff;
            outn = vcm - 0.5 * diff;
        end else begin
            outp = vcm;
            outn = vcm;
        end
    endtask

    // The tester pins take the output as it was just before this instant whenever the mux was
    // closed until now, so a phase edge in the same time step as the fall of tmx, in either
    // order, leaves the value at the end of hold on the tester's 10 pF.
    task automatic update();
        real now;
        int  next;
        if (!ready) return;
        now = $realtime;
        if (now > last_time) advance(now - last_time);
        last_time = now;

        drive(now);
        if (mux_closed) begin
            atp = outp;
            atn = outn;
        end

        next = phase_of(trk, rst);
        drive_plates(next);
        if (next == HOLD && phase != HOLD) begin
            charge_p     = cs * vc_p + branch_charge(1'b0);
            charge_n     = cs * vc_n + branch_charge(1'b1);
            hold_start   = now;
            settle_start = held(now);
        end
        phase = next;

        drive(now);
        mux_closed = tmx === 1'b1;
        if (mux_closed) begin
            atp = outp;
            atn = outn;
        end
    endtask

    always @(vinp or vinn or vcm or trk or rst or tmx) update();

endmodule

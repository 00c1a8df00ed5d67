// =============================================================================
// por.sv  Real-number model of the power-on reset
// =============================================================================

`timescale 1ns / 1ps

// The defaults are a tt fit (model/fit.py on the decks in model/decks) of
// the blocks before the detector was drawn. model/por_CORNER.svh holds the
// fit of each corner from the drawn blocks, tt included, and overrides
// them through an include in the parameter list, as model/ramp_tb.sv does.
// With model/por_tt.svh the detector's response of 1.65 us outlasts a 1 us
// dip, which the model then ignores, so the defaults keep the earlier fit.
//
// Time stepping: the model is event driven with no fixed step. Between two
// events the supply is constant, so vcap is advanced by the exact solution
// of its equation (a straight charge or an exponential discharge). An event
// is a change of vdd or the next predicted crossing or timer expiry. A flat
// supply therefore costs nothing, a 1 s ramp costs as many events as its
// driver writes, and a 1 us dip is seen at every update of vdd.

module por #(
    // detector por_bod, model/decks/bod.sp: slow ramps for the thresholds,
    // a dip to 0.70 V with 1 us edges for the response. The response is
    // inertial, so a shorter excursion is ignored. A 0.1 us step gave
    // 1.28 us at tt and missed a dip that the transistors assert
    // (bench/dip.sp, 0.8 us under 0.78 V); the 1 us edges give 1.14 us.
    parameter real v_fall     = 0.8863,     // V, bod_n set below
    parameter real v_hys      = 0.0388,     // V, cleared above v_fall + v_hys
    parameter real t_assert   = 1.135e-6,   // s, trip crossed to bod_n set
    parameter real t_release  = 1.077e-6,   // s, release crossed to bod_n clear

    // generator por_bias, model/decks/bias.sp: current at three supplies
    parameter real gen_v1     = 1.08,       // V
    parameter real gen_i1     = 0.4576e-6,  // A
    parameter real gen_v2     = 1.20,
    parameter real gen_i2     = 0.6041e-6,
    parameter real gen_v3     = 1.32,
    parameter real gen_i3     = 0.7657e-6,

    // mirrors of por_core, 10:1 each by design. model/decks/core.sp
    // measures only their product (generator over charging current), and
    // the fit puts what differs from 100 on the PMOS ratio.
    parameter real ratio_nmos = 10.0,
    parameter real ratio_pmos = 9.568,

    // delay capacitor of por_core, model/decks/core.sp: charging current
    // over charge rate
    parameter real c_delay    = 10.17e-12,  // F

    // trigger of por_core, model/decks/core.sp: vcap swept by a source
    parameter real share_high = 0.6326,     // sch_n falls at vcap > share_high * vdd
    parameter real share_low  = 0.2986,     // sch_n rises at vcap < share_low * vdd

    // switch of por_core, model/decks/core.sp: vcap from 0.6 to 0.15 vdd
    // in tau_switch ln 4
    parameter real tau_switch = 0.0765e-6,  // s

    // clear timer of por_out: 384 fF of MIM discharged to vdd / 2 by one
    // NMOS mirror unit; the fit scales it with the delay capacitor
    parameter real c_clear    = 391e-15,    // F

    // lowest supply at which the output stage of por_out drives por_n, not
    // fitted but the specification's 0.5 V. The logic loses its state
    // below it, so a collapse restarts the whole reset.
    parameter real v_on       = 0.5         // V
) (
    input  real  vdd,
    output logic por_n = 1'b0
);

    // -------------------------------------------------------------------------
    // State
    // -------------------------------------------------------------------------

    real  vcap      = 0.0;     // V
    real  t_last    = 0.0;     // s, time of the last update
    logic bod_n     = 1'b1;
    logic sch_n     = 1'b1;
    logic hold      = 1'b1;
    logic dis       = 1'b1;

    logic bod_target = 1'b1;   // detector decision not yet seen at bod_n
    real  bod_due    = 0.0;
    logic timing     = 1'b0;   // clear timer counting
    real  clear_due  = 0.0;
    real  wait_ns    = 1.0e12;

    // -------------------------------------------------------------------------
    // Equations
    // -------------------------------------------------------------------------

    // generator current: the parabola through the three fitted points,
    // continued above the highest with its slope there, held at its vertex
    // value below a vertex and never below zero. The PMOS runs in triode,
    // so the current bends up with the supply; straight lines through the
    // points read 12 % low at 0.90 V at tt, the parabola 2 % (a run of
    // bias.sp moved to 0.90, 0.95 and 1.0 V).
    function automatic real i_gen(input real supply);
        real slope_low, slope_high, curve, vertex, level, current;
        slope_low  = (gen_i2 - gen_i1) / (gen_v2 - gen_v1);
        slope_high = (gen_i3 - gen_i2) / (gen_v3 - gen_v2);
        curve      = (slope_high - slope_low) / (gen_v3 - gen_v1);
        level      = supply;
        if (curve > 0.0) begin
            vertex = 0.5 * (gen_v1 + gen_v2) - slope_low / (2.0 * curve);
            if (level < vertex) level = vertex;
        end
        if (level > gen_v3)
            current = gen_i3 + (slope_low + curve * (2.0 * gen_v3 - gen_v1 - gen_v2)) * (level - gen_v3);
        else
            current = gen_i1 + slope_low * (level - gen_v1) + curve * (level - gen_v1) * (level - gen_v2);
        return current > 0.0 ? current : 0.0;
    endfunction

    // charging current through the two mirrors
    function automatic real i_charge(input real supply);
        return i_gen(supply) / (ratio_nmos * ratio_pmos);
    endfunction

    // clear timer: c_clear from vdd to vdd / 2 at one master unit's current
    function automatic real t_clear(input real supply);
        real unit_current;
        unit_current = i_gen(supply) / ratio_nmos;
        return unit_current > 0.0 ? c_clear * 0.5 * supply / unit_current : 1.0e3;
    endfunction

    // -------------------------------------------------------------------------
    // Update at one event
    // -------------------------------------------------------------------------

    task automatic update;
        real now, elapsed, supply, rate, earliest, remaining;
        logic target, running, changed;
        integer pass;

        now     = $realtime * 1.0e-9;
        elapsed = now - t_last;
        t_last  = now;
        supply  = vdd > 0.0 ? vdd : 0.0;

        // C dvcap/dt = i_charge(vdd) while dis is low; vcap = vcap0 exp(-t/tau)
        // while dis is high. The PMOS drain junction holds vcap below vdd.
        if (elapsed > 0.0) begin
            if (dis)
                vcap = vcap * $exp(-elapsed / tau_switch);
            else
                vcap = vcap + i_charge(supply) / c_delay * elapsed;
        end
        if (vcap > supply) vcap = supply;

        // collapse: the logic loses its state
        if (supply < v_on) begin
            bod_n      = 1'b1;
            bod_target = 1'b1;
            hold       = 1'b1;
        end

        // settle the logic; a clear or a trigger flip can set off another
        pass = 0;
        do begin
            changed = 1'b0;

            // detector with hysteresis and an inertial response time
            if (supply < v_fall)
                target = 1'b1;
            else if (supply > v_fall + v_hys)
                target = 1'b0;
            else
                target = bod_n;
            if (target == bod_n)
                bod_target = bod_n;
            else if (target != bod_target) begin
                bod_target = target;
                bod_due    = now + (target ? t_assert : t_release);
            end
            if (bod_target != bod_n && now >= bod_due) begin
                bod_n   = bod_target;
                changed = 1'b1;
            end

            // Schmitt trigger, thresholds as shares of vdd
            if (sch_n && vcap > share_high * supply) begin
                sch_n   = 1'b0;
                changed = 1'b1;
            end else if (!sch_n && vcap < share_low * supply) begin
                sch_n   = 1'b1;
                changed = 1'b1;
            end

            // clear timer, runs while vcap is empty and the supply good,
            // and restarts from zero otherwise
            running = sch_n && !bod_n;
            if (running && !timing) begin
                timing    = 1'b1;
                clear_due = now + t_clear(supply);
            end else if (!running)
                timing = 1'b0;

            // hold latch: set by bod_n, cleared by the timer
            if (bod_n && !hold) begin
                hold    = 1'b1;
                changed = 1'b1;
            end else if (hold && timing && now >= clear_due) begin
                hold    = 1'b0;
                changed = 1'b1;
            end

            dis  = bod_n | hold;
            pass = pass + 1;
        end while (changed && pass < 8);

        // por_n = NOR(dis, sch_n), driven low below v_on
        por_n = (supply >= v_on) && !(dis || sch_n);

        // next predicted event, rounded up past the crossing
        earliest = 1.0e3;
        if (bod_target != bod_n) begin
            remaining = bod_due - now;
            if (remaining < earliest) earliest = remaining;
        end
        if (timing && hold) begin
            remaining = clear_due - now;
            if (remaining < earliest) earliest = remaining;
        end
        rate = i_charge(supply) / c_delay;
        if (!dis && sch_n && rate > 0.0) begin
            remaining = (share_high * supply - vcap) / rate;
            if (remaining < earliest) earliest = remaining;
        end
        if (dis && !sch_n && vcap > 0.0 && share_low * supply > 0.0) begin
            remaining = tau_switch * $ln(vcap / (share_low * supply));
            if (remaining < earliest) earliest = remaining;
        end
        if (earliest < 0.0) earliest = 0.0;
        wait_ns = earliest * 1.0e9 + 0.001;
    endtask

    // -------------------------------------------------------------------------
    // Event loop: a change of vdd or the predicted event, whichever is first
    // -------------------------------------------------------------------------

    initial update();

    always begin
        fork
            @(vdd);
            #(wait_ns);
        join_any
        disable fork;
        update();
    end

endmodule

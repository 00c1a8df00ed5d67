// =============================================================================
// tb_por.sv  Self-checking testbench of the reset model, tt parameters
// =============================================================================

`timescale 1ns / 1ps

module tb_por;

    real    vdd = 0.0;
    logic   por_n;
    integer checks   = 0;
    integer failures = 0;

    por dut (.vdd(vdd), .por_n(por_n));

    localparam real WIDTH_MIN = 0.3e-3;
    localparam real WIDTH_MAX = 5e-3;

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------

    task automatic check(input logic good, input string what);
        checks = checks + 1;
        if (good !== 1'b1) begin
            failures = failures + 1;
            $display("FAIL at %0.3f us: %s", $realtime * 1e-3, what);
        end
    endtask

    // an unknown por_n at any time is a failure, from time zero on
    initial begin
        #0;
        check(!$isunknown(por_n), "por_n unknown at time zero");
    end

    always @(por_n)
        if ($isunknown(por_n)) check(1'b0, "por_n unknown");

    // -------------------------------------------------------------------------
    // Edges of por_n
    // -------------------------------------------------------------------------

    integer rises = 0;
    integer falls = 0;
    real    t_rise = -1.0;
    real    t_fall = -1.0;

    function automatic real now_s;
        return $realtime * 1e-9;
    endfunction

    always @(posedge por_n) begin
        rises  = rises + 1;
        t_rise = now_s();
    end

    always @(negedge por_n) begin
        falls  = falls + 1;
        t_fall = now_s();
    end

    // -------------------------------------------------------------------------
    // Supply
    // -------------------------------------------------------------------------

    // release level of the model's detector, for the assertion check
    real release_level;
    initial release_level = dut.v_fall + dut.v_hys;

    // straight segment; por_n must be low wherever the supply has not yet
    // passed the release level since the last power-down
    logic released = 1'b0;

    task automatic step_to(input real level);
        vdd = level;
        if (vdd > release_level) released = 1'b1;
        if (!released && vdd >= 0.5 && por_n !== 1'b0) begin
            check(1'b0, "por_n high below the release level");
            released = 1'b1;
        end
    endtask

    task automatic slope(input real level, input real duration, input integer points);
        real start_level;
        integer index;
        start_level = vdd;
        for (index = 1; index <= points; index = index + 1) begin
            #(duration * 1e9 / points);
            step_to(start_level + (level - start_level) * index / points);
        end
    endtask

    task automatic power_down;
        slope(0.0, 10e-6, 100);
        #100_000;
        released = 1'b0;
        check(por_n === 1'b0, "por_n low at zero supply");
    endtask

    // time at which the supply crosses level while moving to target
    real t_cross;
    task automatic slope_cross(input real target, input real duration, input real level);
        real start_level;
        integer index, points;
        start_level = vdd;
        points = 2000;
        t_cross = -1.0;
        for (index = 1; index <= points; index = index + 1) begin
            #(duration * 1e9 / points);
            step_to(start_level + (target - start_level) * index / points);
            if (t_cross < 0.0 && (start_level - level) * (vdd - level) <= 0.0)
                t_cross = now_s();
        end
    endtask

    // -------------------------------------------------------------------------
    // Scenarios
    // -------------------------------------------------------------------------

    real width_full = 1e-3;

    // power-up on a ramp: one release, 0.3 to 5 ms after the rising crossing
    task automatic power_up(input real ramp, input real supply, output real width);
        real t_start;
        integer rises_before;
        power_down();
        rises_before = rises;
        t_start = now_s();
        slope_cross(supply, ramp, release_level);
        wait (rises > rises_before || now_s() > t_start + ramp + 10e-3);
        #1_000;
        width = t_rise - t_cross;
        check(rises == rises_before + 1, $sformatf("one release on the %g s ramp", ramp));
        check(width >= WIDTH_MIN && width <= WIDTH_MAX,
              $sformatf("width %0.4f ms on the %g s ramp", width * 1e3, ramp));
        #3_000_000;
        check(rises == rises_before + 1 && por_n === 1'b1,
              $sformatf("reset held released after the %g s ramp", ramp));
    endtask

    // dip below the trip: asserted within the dip, by the time the supply
    // is back above the floor (or above 0.5 V for a deeper dip), and the
    // full width from the release level on recovery
    task automatic dip_after_release(input real length, input real low);
        real slew, bottom, back, t_below, t_back, t_end, width;
        integer rises_before, falls_before;
        slew   = 1e-6;
        bottom = length - 2.0 * slew * 0.08 / (1.2 - low);
        back   = (low + 0.08 > 0.5) ? low + 0.08 : 0.5;
        rises_before = rises;
        falls_before = falls;
        slope_cross(low, slew, 0.78);
        t_below = t_cross;
        #(bottom * 1e9);
        slope_cross(back, slew * (back - low) / (1.2 - low), back);
        t_back = now_s();
        check(falls == falls_before + 1 && t_fall >= t_below && t_fall <= t_back && por_n === 1'b0,
              $sformatf("reset asserted within the %g s dip to %g V", length, low));
        slope_cross(1.2, slew * (1.2 - back) / (1.2 - low), release_level);
        t_end = t_cross;
        wait (rises > rises_before || now_s() > t_end + 10e-3);
        width = t_rise - t_end;
        check(rises == rises_before + 1 && width >= WIDTH_MIN && width <= WIDTH_MAX
              && width >= 0.9 * width_full,
              $sformatf("full width %0.4f ms after the dip to %g V", width * 1e3, low));
        #3_000_000;
        check(rises == rises_before + 1 && falls == falls_before + 1,
              "one reset after the dip");
    endtask

    // dip early in the power-up delay: the full width counts from its end
    task automatic dip_in_delay;
        real slew, bottom, t_end, width;
        integer rises_before;
        power_down();
        rises_before = rises;
        slope_cross(1.2, 10e-6, release_level);
        #((0.4e-3 - (now_s() - t_cross)) * 1e9);
        slew   = 1e-6;
        bottom = 1e-6 - 2.0 * slew * 0.08 / (1.2 - 0.70);
        slope_cross(0.70, slew, 0.78);
        #(bottom * 1e9);
        slope_cross(1.2, slew, 0.78);
        t_end = t_cross;
        check(rises == rises_before, "no release during the delay dip");
        wait (rises > rises_before || now_s() > t_end + 10e-3);
        width = t_rise - t_end;
        check(rises == rises_before + 1 && width >= 0.9 * width_full && width <= WIDTH_MAX,
              $sformatf("full width %0.4f ms after the dip in the delay", width * 1e3));
    endtask

    // 60 mVpp, 10 MHz square ripple on 1.08 V with 1 ns edges: no reset
    task automatic ripple;
        real width;
        integer cycle, falls_before;
        power_up(10e-6, 1.08, width);
        falls_before = falls;
        for (cycle = 0; cycle < 200; cycle = cycle + 1) begin
            slope(1.11, 1e-9, 4);
            #49;
            slope(1.05, 1e-9, 4);
            #49;
        end
        slope(1.08, 1e-9, 4);
        #100_000;
        check(falls == falls_before && por_n === 1'b1, "no reset under ripple");
    endtask

    // -------------------------------------------------------------------------
    // Run
    // -------------------------------------------------------------------------

    initial begin
        real width;
        #1_000;

        power_up(10e-6, 1.2, width_full);
        $display("width_10us_ms = %.6g", width_full * 1e3);
        dip_after_release(5e-6, 0.70);
        dip_after_release(5e-6, 0.3);

        power_up(10e-3, 1.2, width);
        $display("width_10ms_ms = %.6g", width * 1e3);

        dip_in_delay();
        ripple();

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule

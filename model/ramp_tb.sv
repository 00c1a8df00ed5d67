// =============================================================================
// ramp_tb.sv  Model reset width on a supply ramp, with an optional dip
// =============================================================================

`timescale 1ns / 1ps

// Plusargs, in volts and seconds: vdd, ramp, and for a dip dip_start,
// dip_len (time at the bottom), dip_low and dip_edge. Built with
// -DPARAMETERS and an include path holding por_parameters.svh, the model
// takes a fit's parameters; without it, the tt defaults.

module ramp_tb;

    real  vdd = 0.0;
    logic por_n;

    por
`ifdef PARAMETERS
    #(
`include "por_parameters.svh"
    )
`endif
    dut (.vdd(vdd), .por_n(por_n));

    // -------------------------------------------------------------------------
    // Scenario
    // -------------------------------------------------------------------------

    real supply    = 1.2;
    real ramp      = 10e-6;
    real dip_start = 0.0;
    real dip_len   = 0.0;
    real dip_low   = 0.70;
    real dip_edge  = 1e-6;
    real tail      = 7e-3;

    // a straight segment from vdd to level in points steps
    task automatic slope(input real level, input real duration);
        real start_level;
        integer index, points;
        start_level = vdd;
        points = 2000;
        for (index = 1; index <= points; index = index + 1) begin
            #(duration * 1e9 / points);
            vdd = start_level + (level - start_level) * index / points;
        end
    endtask

    // -------------------------------------------------------------------------
    // Measurement on the model's own bod_n and por_n
    // -------------------------------------------------------------------------

    real t_bod_fall   = -1.0;  // first fall of bod_n: width reference
    real t_release    = -1.0;
    real t_below      = -1.0;  // dip: supply under the falling trip
    real t_assert     = -1.0;
    real t_recovery   = -1.0;  // last fall of bod_n before the last release
    real t_last_rise  = -1.0;
    real t_fall       = -1.0;
    integer releases  = 0;
    integer runts     = 0;
    integer unknowns  = 0;

    function automatic real now_s;
        return $realtime * 1e-9;
    endfunction

    always @(negedge dut.bod_n) begin
        if (t_bod_fall < 0.0) t_bod_fall = now_s();
        t_recovery = now_s();
    end

    always @(por_n) begin
        if ($isunknown(por_n)) unknowns = unknowns + 1;
        else if (por_n) begin
            releases = releases + 1;
            if (t_release < 0.0) t_release = now_s();
            else if (t_fall >= 0.0 && now_s() - t_fall < 0.3e-3) runts = runts + 1;
            t_last_rise = now_s();
        end else begin
            t_fall = now_s();
            if (t_below >= 0.0 && t_assert < 0.0) t_assert = now_s();
        end
    end

    always @(vdd)
        if (dip_len > 0.0 && t_below < 0.0 && t_release >= 0.0 && vdd < dut.v_fall)
            t_below = now_s();

    // -------------------------------------------------------------------------
    // Run
    // -------------------------------------------------------------------------

    initial begin
        void'($value$plusargs("vdd=%f", supply));
        void'($value$plusargs("ramp=%f", ramp));
        void'($value$plusargs("dip_start=%f", dip_start));
        void'($value$plusargs("dip_len=%f", dip_len));
        void'($value$plusargs("dip_low=%f", dip_low));
        void'($value$plusargs("dip_edge=%f", dip_edge));
        void'($value$plusargs("tail=%f", tail));
        if ($isunknown(por_n)) unknowns = unknowns + 1;

        #1000;
        slope(supply, ramp);
        if (dip_len > 0.0) begin
            #((dip_start - ramp - 1e-6) * 1e9);
            slope(dip_low, dip_edge);
            #(dip_len * 1e9);
            slope(supply, dip_edge);
        end
        #(tail * 1e9);

        if (t_bod_fall < 0.0 || t_release < 0.0) begin
            $display("ramp_tb: no release");
            $finish(1);
        end
        $display("width_ms = %.6g", (t_release - t_bod_fall) * 1e3);
        $display("releases = %0d", releases);
        $display("runts = %0d", runts);
        $display("unknowns = %0d", unknowns);
        if (dip_len > 0.0) begin
            $display("dip_asserted = %0d", t_assert >= 0.0);
            if (t_assert >= 0.0) begin
                $display("dip_assert_us = %.6g", (t_assert - t_below) * 1e6);
                $display("dip_width_ms = %.6g", (t_last_rise - t_recovery) * 1e3);
            end
        end
        $finish;
    end

endmodule

// ----------------------------------------------------------------------------
// tm_counter_bench.sv : self-checking bench of tm_counter around dco_model
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

// tm_counter counts the DIVCLK of dco_model against a 100 MHz TCLK. Each case
// prints one line, `pass NAME: ...` or `fail NAME: expected ..., seen ...`
// with the first check of the case that failed, and the bench ends with
// `failures = N`, the number of failing cases.
//
// The expected count is the model's F_TANK / 32 times the gate, read at run
// time, since the parameters file follows the transistor runs. Each end of
// the gate is resolved to one DIVCLK edge by the synchroniser, so a good
// count lies within one count of that product, and the bench allows 1 count.
// The window is clipped at 8,191, so a product of 8,193 or more must read
// exactly 8,191.
//
// The parameters come from +dco_parameters=PATH. With +saturation the bench
// runs the saturation case alone, on parameters whose high band lies above
// 6.4 GHz at code 0x00. Without it, it runs every other case and then prints
// the frequency of that code as `high band top F Hz`, from which the bench
// script scales the variant. A watchdog ends the run after WATCHDOG_US of
// simulated time. A run with every case passing takes about 540 us, and each
// measurement whose DONE never comes adds at most 42 us.
module tm_counter_bench #(
    parameter int WATCHDOG_US = 2000
);

    localparam real PERIOD    = 10.0;
    localparam int  DIVIDE    = 32;
    localparam int  SHORT     = 16;
    localparam int  LONG      = 4096;
    localparam int  FULL      = 8191;
    localparam real TOLERANCE = 1.0;
    localparam real LATENCY   = 1000.0;
    localparam real SETTLE    = 50.0;
    localparam real REST      = 50.0;
    localparam real HOLD      = 100.0;

    // ------------------------------------------------------------------------
    // Signals
    // ------------------------------------------------------------------------
    logic        tclk;
    logic        rst_n;
    logic        tm_en;
    logic        gate;
    logic        enable;
    logic        band;
    logic [7:0]  code;
    real         vdd;
    real         f_tank;
    logic        divclk;
    logic [12:0] count;
    logic        done;

    int          failures;
    string       case_name;
    bit          case_good;
    string       case_expected;
    string       case_seen;
    string       case_summary;
    real         started_at;

    // ------------------------------------------------------------------------
    // Clock, model and counter
    // ------------------------------------------------------------------------
    initial tclk = 1'b0;
    always #(PERIOD / 2.0) tclk = ~tclk;

    dco_model model (
        .EN     (enable),
        .BAND   (band),
        .CODE   (code),
        .VDD    (vdd),
        .F_TANK (f_tank),
        .DIVCLK (divclk)
    );

    tm_counter counter (
        .TCLK   (tclk),
        .RST_N  (rst_n),
        .TM_EN  (tm_en),
        .GATE   (gate),
        .DIVCLK (divclk),
        .COUNT  (count),
        .DONE   (done)
    );

    // ------------------------------------------------------------------------
    // Watchdog
    // ------------------------------------------------------------------------
    initial begin
        #(WATCHDOG_US * 1000.0);
        $fatal(1, "tm_counter_bench: watchdog at %0d us of simulated time", WATCHDOG_US);
    end

    // ------------------------------------------------------------------------
    // Case records
    // ------------------------------------------------------------------------
    task automatic begin_case(input string name);
        case_name     = name;
        case_good     = 1'b1;
        case_expected = "";
        case_seen     = "";
        case_summary  = "";
    endtask

    // first failed check of a case
    task automatic check(input bit good, input string expected, input string seen);
        if (!good && case_good) begin
            case_good     = 1'b0;
            case_expected = expected;
            case_seen     = seen;
        end
    endtask

    task automatic note(input string text);
        if (case_summary == "")
            case_summary = text;
        else
            case_summary = {case_summary, ", then ", text};
    endtask

    // The case ends with TM_EN low, which must clear COUNT and DONE.
    task automatic end_case;
        tm_en = 1'b0;
        #(REST);
        expect_clear("after TM_EN falls");
        if (case_good)
            $display("pass %s: %s", case_name, case_summary);
        else begin
            failures++;
            $display("fail %s: expected %s, seen %s", case_name, case_expected, case_seen);
        end
    endtask

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------
    task automatic tune(input logic which, input logic [7:0] word);
        band = which;
        code = word;
        #(SETTLE);
        if (!(f_tank > 0.0))
            $fatal(1, "tm_counter_bench: the model gives no frequency at band %0d, code 0x%02h", which, word);
    endtask

    task automatic start(input logic long);
        gate       = long;
        tm_en      = 1'b1;
        started_at = $realtime;
    endtask

    // the latest time after TM_EN at which the gate can have opened
    function automatic real opened_by;
        return 5 * PERIOD + 3 * DIVIDE / f_tank * 1.0e9;
    endfunction

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------
    task automatic expect_clear(input string when);
        check(count === '0 && done === 1'b0,
              $sformatf("COUNT 0 and DONE low %s", when),
              $sformatf("COUNT %0d and DONE %b %s", count, done, when));
    endtask

    // COUNT 0 and DONE low for the whole duration
    task automatic expect_idle(input real duration, input string when);
        real start_time;
        start_time = $realtime;
        while ($realtime - start_time < duration && count === '0 && done === 1'b0)
            #1;
        check(count === '0 && done === 1'b0,
              $sformatf("COUNT 0 and DONE low for %0.0f ns %s", duration, when),
              $sformatf("COUNT %0d and DONE %b after %0.0f ns %s", count, done, $realtime - start_time, when));
    endtask

    // The count of the measurement under way against F_TANK / 32 times the
    // gate, DONE within LATENCY of the gate's end, and both held for HOLD.
    task automatic expect_count(input int cycles);
        real         product;
        real         low;
        real         high;
        real         gate_time;
        real         latency;
        logic [12:0] value;

        gate_time = cycles * PERIOD;
        product   = f_tank / DIVIDE * gate_time * 1.0e-9;
        low       = product - TOLERANCE < FULL ? product - TOLERANCE : FULL;
        high      = product + TOLERANCE < FULL ? product + TOLERANCE : FULL;

        // wait for DONE
        while (done !== 1'b1 && $realtime - started_at < LONG * PERIOD + LATENCY)
            #1;
        latency = $realtime - started_at;
        value   = count;
        check(done === 1'b1,
              $sformatf("DONE within %0.0f ns of TM_EN", gate_time + LATENCY),
              $sformatf("no DONE after %0.0f ns, COUNT %0d", latency, value));
        if (done !== 1'b1)
            return;

        check(!$isunknown(value) && value >= low && value <= high,
              $sformatf("%0.2f to %0.2f counts at %0.6f GHz", low, high, f_tank / 1.0e9),
              $sformatf("%0d counts", value));
        check(latency >= gate_time && latency <= gate_time + LATENCY,
              $sformatf("DONE %0.0f to %0.0f ns after TM_EN", gate_time, gate_time + LATENCY),
              $sformatf("DONE after %0.0f ns", latency));
        #(HOLD);
        check(done === 1'b1 && count === value,
              $sformatf("COUNT %0d and DONE held for %0.0f ns", value, HOLD),
              $sformatf("COUNT %0d and DONE %b", count, done));
        note($sformatf("%0d counts against %0.2f", value, product));
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------
    task automatic edge_case(input string name, input logic long, input logic which, input logic [7:0] word);
        begin_case(name);
        tune(which, word);
        start(long);
        expect_count(long ? LONG : SHORT);
        end_case();
    endtask

    // A 1 ns low pulse clears the first count, and the second measurement
    // reads the new code.
    task automatic repeat_after_pulse;
        begin_case("repeat_after_pulse");
        tune(1'b1, 8'h00);
        start(1'b0);
        expect_count(SHORT);

        tune(1'b1, 8'hFF);
        tm_en = 1'b0;
        #0.5;
        expect_clear("in a 1 ns TM_EN low pulse");
        #0.5;
        start(1'b0);
        expect_count(SHORT);
        end_case();
    endtask

    task automatic abandon_mid_gate;
        begin_case("abandon_mid_gate");
        tune(1'b0, 8'h80);
        start(1'b1);
        expect_idle(LONG * PERIOD / 2, "in the first half of the gate");

        tm_en = 1'b0;
        expect_idle(LONG * PERIOD / 2 + LATENCY, "once TM_EN falls mid-gate");
        tune(1'b0, 8'h40);
        start(1'b1);
        expect_count(LONG);
        end_case();
    endtask

    // GATE flips four TCLK cycles after the gate has opened at the latest,
    // inside the short gate, and the length chosen at the start holds.
    task automatic gate_change(input string name, input logic long);
        begin_case(name);
        tune(1'b0, 8'h80);
        start(long);
        #(opened_by() + 4 * PERIOD);
        gate = ~long;
        expect_count(long ? LONG : SHORT);
        end_case();
    endtask

    task automatic reset_mid_count;
        begin_case("reset_mid_count");
        tune(1'b1, 8'h80);
        start(1'b1);
        #(LONG * PERIOD / 2);

        rst_n = 1'b0;
        #1;
        expect_clear("1 ns after RST_N falls mid-count");
        expect_idle(HOLD, "with RST_N low");
        tm_en = 1'b0;
        #(REST);
        rst_n = 1'b1;
        expect_idle(LONG * PERIOD / 2 + LATENCY, "once RST_N rises");

        start(1'b1);
        expect_count(LONG);
        end_case();
    endtask

    task automatic reset_after_done;
        begin_case("reset_after_done");
        tune(1'b0, 8'h00);
        start(1'b0);
        expect_count(SHORT);

        rst_n = 1'b0;
        #1;
        expect_clear("1 ns after RST_N falls with DONE high");
        tm_en = 1'b0;
        #(REST);
        rst_n = 1'b1;
        #(REST);

        start(1'b0);
        expect_count(SHORT);
        end_case();
    endtask

    // The model's EN low holds DIVCLK low. No gate may open.
    task automatic divclk_stopped;
        begin_case("divclk_stopped");
        tune(1'b1, 8'h80);
        enable = 1'b0;
        #(SETTLE);
        start(1'b0);
        expect_idle(LONG * PERIOD + LATENCY, "with DIVCLK stopped");
        note("COUNT 0 and DONE low for the long gate");
        tm_en  = 1'b0;
        enable = 1'b1;
        end_case();
    endtask

    task automatic divclk_lost;
        begin_case("divclk_lost");
        tune(1'b0, 8'h80);
        start(1'b1);
        #(LONG * PERIOD / 2);

        enable = 1'b0;
        expect_idle(LONG * PERIOD / 2 + LATENCY, "once DIVCLK stops mid-gate");
        tm_en  = 1'b0;
        enable = 1'b1;
        #(REST);

        tune(1'b0, 8'h80);
        start(1'b1);
        expect_count(LONG);
        end_case();
    endtask

    task automatic saturation;
        begin_case("saturation_hi_00");
        tune(1'b1, 8'h00);
        if (f_tank / DIVIDE * LONG * PERIOD * 1.0e-9 < FULL + 2)
            $fatal(1, "tm_counter_bench: %0.6f GHz at band 1, code 0x00 does not saturate the long gate",
                   f_tank / 1.0e9);
        start(1'b1);
        expect_count(LONG);
        end_case();
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    initial begin
        string path;

        if (!$value$plusargs("dco_parameters=%s", path))
            $fatal(1, "tm_counter_bench: no +dco_parameters=PATH");

        failures = 0;
        rst_n    = 1'b0;
        tm_en    = 1'b0;
        gate     = 1'b0;
        enable   = 1'b1;
        band     = 1'b0;
        code     = 8'h00;
        #1;
        vdd = model.vdd_0;
        #(REST);
        rst_n = 1'b1;
        #(REST);

        if ($test$plusargs("saturation"))
            saturation();
        else begin
            // both gates at both ends of both bands
            edge_case("short_lo_00", 1'b0, 1'b0, 8'h00);
            edge_case("short_lo_ff", 1'b0, 1'b0, 8'hFF);
            edge_case("short_hi_00", 1'b0, 1'b1, 8'h00);
            edge_case("short_hi_ff", 1'b0, 1'b1, 8'hFF);
            edge_case("long_lo_00",  1'b1, 1'b0, 8'h00);
            edge_case("long_lo_ff",  1'b1, 1'b0, 8'hFF);
            edge_case("long_hi_00",  1'b1, 1'b1, 8'h00);
            edge_case("long_hi_ff",  1'b1, 1'b1, 8'hFF);

            // special cases
            repeat_after_pulse();
            abandon_mid_gate();
            gate_change("gate_change_short", 1'b0);
            gate_change("gate_change_long",  1'b1);
            reset_mid_count();
            reset_after_done();
            divclk_stopped();
            divclk_lost();

            // top of the high band for the saturation variant
            tune(1'b1, 8'h00);
            $display("high band top %.9e Hz", f_tank);
        end

        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule

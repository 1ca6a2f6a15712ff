// ----------------------------------------------------------------------------
// dco_model_sweep.sv : linearity of dco_model over every code word
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

// Steps through all 256 codes of each band at the parameters' own supply and
// prints, as `name = value` lines, the band's end frequencies, the count of
// reversals and the largest step over the mean step. The frequency falls as
// the code rises, so a rising step is a reversal. With +table it first
// prints every code's frequency in both bands.
module dco_model_sweep;

    localparam int CODES = 256;

    logic       band;
    logic [7:0] code;
    real        vdd;
    real        frequency;
    logic       divided;

    dco_model model (
        .EN     (1'b1),
        .BAND   (band),
        .CODE   (code),
        .VDD    (vdd),
        .F_TANK (frequency),
        .DIVCLK (divided)
    );

    // ------------------------------------------------------------------------
    // Table
    // ------------------------------------------------------------------------
    task automatic print_table;
        real low;
        $display("code  f_lo_GHz   f_hi_GHz");
        for (int word = 0; word < CODES; word++) begin
            code = word[7:0];
            band = 1'b0;
            #1;
            low  = frequency;
            band = 1'b1;
            #1;
            $display("0x%02h  %9.6f  %9.6f", word[7:0], low / 1.0e9, frequency / 1.0e9);
        end
    endtask

    // ------------------------------------------------------------------------
    // One band
    // ------------------------------------------------------------------------
    task automatic sweep(input logic which, input string name);
        real previous;
        real step;
        real largest;
        real total;
        real top;
        int  reversals;
        int  worst;

        reversals = 0;
        largest   = 0.0;
        total     = 0.0;
        worst     = 0;
        band      = which;
        for (int word = 0; word < CODES; word++) begin
            code = word[7:0];
            #1;
            if (!(frequency > 0.0))
                $fatal(1, "dco_model_sweep: no frequency at band %0d, code %0d", which, word);
            if (word == 0)
                top = frequency;
            else begin
                step = frequency - previous;
                if (step > 0.0)
                    reversals++;
                total += step < 0.0 ? -step : step;
                if ((step < 0.0 ? -step : step) > largest) begin
                    largest = step < 0.0 ? -step : step;
                    worst   = word;
                end
            end
            previous = frequency;
        end

        $display("f_%s_top_GHz = %.6f",        name, top / 1.0e9);
        $display("f_%s_bottom_GHz = %.6f",     name, previous / 1.0e9);
        $display("reversals_%s = %0d",         name, reversals);
        $display("step_ratio_%s = %.6f",       name, largest / (total / (CODES - 1)));
        $display("largest_step_code_%s = %0d", name, worst);
    endtask

    // ------------------------------------------------------------------------
    // Both bands
    // ------------------------------------------------------------------------
    initial begin
        #1;
        vdd = model.vdd_0;
        if ($test$plusargs("table"))
            print_table();
        sweep(1'b0, "lo");
        sweep(1'b1, "hi");
        $finish(0);
    end

endmodule

// ----------------------------------------------------------------------------
// dco_model.sv : real-number model of the Morsil tank frequency
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

// The tank resonates where
//     w^2 C = 1/L2                            low band  (BAND = 0)
//     w^2 C = 1/L2 + 1/(L1 - 2/(w^2 Cb))      high band (BAND = 1)
// with C = C_fixed + sum over k of d_k C_k, each band with its own C_fixed
// and C_k. Cb is the DC block on each side of the band switch, in series
// with L1. The parameters come from the model bench's transistor runs, one
// `name value` line each in farads and henries, from the file named by the
// plusarg +dco_parameters=PATH, else by PARAMETERS.
module dco_model #(
    parameter string PARAMETERS = "dco_parameters.txt"
) (
    input  logic       BAND,
    input  logic [7:0] CODE,
    output real        F_TANK
);

    localparam int  BITS       = 8;
    localparam int  ITERATIONS = 200;
    localparam real PI         = 3.14159265358979323846;
    localparam real W_FLOOR    = 2.0 * PI * 0.1e9;
    localparam real W_CEILING  = 2.0 * PI * 50.0e9;

    // ------------------------------------------------------------------------
    // Parameters
    // ------------------------------------------------------------------------
    localparam int COUNT = 5 + 2 * BITS;

    real c_fixed_lo;
    real c_fixed_hi;
    real l2;
    real l1;
    real cb;
    real c_lo [BITS];
    real c_hi [BITS];
    bit  loaded;

    // place of each name in the parameters file's list, or -1
    function automatic int slot(input logic [8 * 16 - 1:0] name);
        case (name)
            "c_fixed_lo": return 0;
            "c_fixed_hi": return 1;
            "l2":         return 2;
            "l1":         return 3;
            "cb":         return 4;
            "c_lo_0":     return 5;
            "c_lo_1":     return 6;
            "c_lo_2":     return 7;
            "c_lo_3":     return 8;
            "c_lo_4":     return 9;
            "c_lo_5":     return 10;
            "c_lo_6":     return 11;
            "c_lo_7":     return 12;
            "c_hi_0":     return 13;
            "c_hi_1":     return 14;
            "c_hi_2":     return 15;
            "c_hi_3":     return 16;
            "c_hi_4":     return 17;
            "c_hi_5":     return 18;
            "c_hi_6":     return 19;
            "c_hi_7":     return 20;
            default:      return -1;
        endcase
    endfunction

    initial begin
        string               path;
        logic [8 * 16 - 1:0] name;
        real                 value;
        real                 given [COUNT];
        bit   [COUNT - 1:0]  seen;
        int                  file;
        int                  index;

        if (!$value$plusargs("dco_parameters=%s", path))
            path = PARAMETERS;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "dco_model: cannot open %s", path);

        // read
        seen = '0;
        while (!$feof(file)) begin
            if ($fscanf(file, "%s %f\n", name, value) != 2)
                $fatal(1, "dco_model: %s: unreadable line after %0d parameters", path, $countones(seen));
            index = slot(name);
            if (index < 0)
                $fatal(1, "dco_model: %s: unknown parameter %0s", path, name);
            if (seen[index])
                $fatal(1, "dco_model: %s: parameter %0s given twice", path, name);
            given[index] = value;
            seen[index]  = 1'b1;
        end
        $fclose(file);
        if (!(&seen))
            $fatal(1, "dco_model: %s holds %0d parameters, %0d needed", path, $countones(seen), COUNT);

        // assign
        c_fixed_lo = given[0];
        c_fixed_hi = given[1];
        l2         = given[2];
        l1         = given[3];
        cb         = given[4];
        for (int k = 0; k < BITS; k++) begin
            c_lo[k] = given[5 + k];
            c_hi[k] = given[5 + BITS + k];
        end
        if (!(c_fixed_lo > 0.0 && c_fixed_hi > 0.0 && l2 > 0.0 && l1 > 0.0 && cb > 0.0))
            $fatal(1, "dco_model: %s: a tank parameter is not positive", path);
        loaded = 1'b1;
    end

    // ------------------------------------------------------------------------
    // Tank equation
    // ------------------------------------------------------------------------
    function automatic real capacitance(input logic band, input logic [7:0] code);
        real total;
        total = band ? c_fixed_hi : c_fixed_lo;
        for (int k = 0; k < BITS; k++)
            if (code[k])
                total += band ? c_hi[k] : c_lo[k];
        return total;
    endfunction

    function automatic real inverse_inductance(input logic band, input real w);
        real inverse;
        inverse = 1.0 / l2;
        if (band)
            inverse += 1.0 / (l1 - 2.0 / (w * w * cb));
        return inverse;
    endfunction

    function automatic real residual(input logic band, input real c, input real w);
        return w * w * c - inverse_inductance(band, w);
    endfunction

    // The residual rises with w above the L1 branch's series mode, where the
    // branch turns inductive, so bisection starts just above that mode.
    function automatic real tank_frequency(input logic band, input logic [7:0] code);
        real c;
        real low;
        real high;
        real middle;

        c    = capacitance(band, code);
        low  = band ? 1.000001 * $sqrt(2.0 / (l1 * cb)) : W_FLOOR;
        high = W_CEILING;
        for (int step = 0; step < ITERATIONS; step++) begin
            middle = 0.5 * (low + high);
            if (residual(band, c, middle) < 0.0)
                low = middle;
            else
                high = middle;
        end
        return 0.5 * (low + high) / (2.0 * PI);
    endfunction

    // ------------------------------------------------------------------------
    // Output
    // ------------------------------------------------------------------------
    always @(BAND or CODE or loaded)
        F_TANK = loaded ? tank_frequency(BAND, CODE) : 0.0;

endmodule

// ----------------------------------------------------------------------------
// dco_model.sv : real-number model of the Morsil oscillator
// ----------------------------------------------------------------------------

`timescale 1ns/1fs

// The tank resonates at w where
//     w^2 C = 1/L2                            low band  (BAND = 0)
//     w^2 C = 1/L2 + 1/(L1 - 2/(w^2 Cb))      high band (BAND = 1)
//     C     = C_fixed + C_large + sum over k of d_k C_k
// each band with its own C_fixed, C_large and C_k. Cb is the DC block on each
// side of the band switch, in series with L1. C_large and the band's scale s
// carry what the small-signal runs miss (the pair's capacitance over a full
// swing, the harmonics), and the supply pushes the whole band:
//     F_TANK = s w / 2 pi (1 + K_push (VDD - VDD_0))
// DIVCLK is F_TANK over 32, as CKDIV, while EN is high. DIVCLK is low while
// EN is low, where CKDIV is high.
//
// The parameters come from the model and agree benches' transistor runs, one
// `name value` line each in SI units, from the file named by the plusarg
// +dco_parameters=PATH, else by PARAMETERS. Lines that start with # are
// comments.
module dco_model #(
    parameter string PARAMETERS = "dco_parameters.txt"
) (
    input  logic       EN,
    input  logic       BAND,
    input  logic [7:0] CODE,
    input  real        VDD,
    output real        F_TANK,
    output logic       DIVCLK
);

    localparam int  BITS       = 8;
    localparam int  DIVIDE     = 32;
    localparam int  ITERATIONS = 200;
    localparam real PI         = 3.14159265358979323846;
    localparam real W_FLOOR    = 2.0 * PI * 0.1e9;
    localparam real W_CEILING  = 2.0 * PI * 50.0e9;

    // ------------------------------------------------------------------------
    // Parameters
    // ------------------------------------------------------------------------
    localparam int COUNT = 11 + 2 * BITS;

    real c_fixed [2];
    real c_large [2];
    real scale   [2];
    real c_bit   [2][BITS];
    real l2;
    real l1;
    real cb;
    real k_push;
    real vdd_0;
    bit  loaded;

    // place of each name in the parameters file's list, or -1
    function automatic int slot(input string name);
        string names [COUNT];
        names[0]  = "c_fixed_lo";
        names[1]  = "c_fixed_hi";
        names[2]  = "l2";
        names[3]  = "l1";
        names[4]  = "cb";
        names[5]  = "c_large_lo";
        names[6]  = "c_large_hi";
        names[7]  = "scale_lo";
        names[8]  = "scale_hi";
        names[9]  = "k_push";
        names[10] = "vdd_0";
        for (int k = 0; k < BITS; k++) begin
            names[11 + k]        = $sformatf("c_lo_%0d", k);
            names[11 + BITS + k] = $sformatf("c_hi_%0d", k);
        end

        for (int index = 0; index < COUNT; index++)
            if (name == names[index])
                return index;
        return -1;
    endfunction

    initial begin
        string             path;
        string             line;
        string             name;
        string             rest;
        real               value;
        real               given [COUNT];
        bit  [COUNT - 1:0] seen;
        int                file;
        int                index;
        int                number;

        if (!$value$plusargs("dco_parameters=%s", path))
            path = PARAMETERS;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "dco_model: cannot open %s", path);

        // read
        seen   = '0;
        number = 0;
        while ($fgets(line, file) != 0) begin
            number++;
            if ($sscanf(line, "%s", name) != 1 || name[0] == "#")
                continue;
            if ($sscanf(line, "%s %f %s", name, value, rest) != 2)
                $fatal(1, "dco_model: %s:%0d: unreadable line", path, number);
            index = slot(name);
            if (index < 0)
                $fatal(1, "dco_model: %s:%0d: unknown parameter %0s", path, number, name);
            if (seen[index])
                $fatal(1, "dco_model: %s:%0d: parameter %0s given twice", path, number, name);
            given[index] = value;
            seen[index]  = 1'b1;
        end
        $fclose(file);
        if (!(&seen))
            $fatal(1, "dco_model: %s holds %0d parameters, %0d needed", path, $countones(seen), COUNT);

        // assign
        c_fixed[0] = given[0];
        c_fixed[1] = given[1];
        l2         = given[2];
        l1         = given[3];
        cb         = given[4];
        c_large[0] = given[5];
        c_large[1] = given[6];
        scale[0]   = given[7];
        scale[1]   = given[8];
        k_push     = given[9];
        vdd_0      = given[10];
        for (int k = 0; k < BITS; k++) begin
            c_bit[0][k] = given[11 + k];
            c_bit[1][k] = given[11 + BITS + k];
        end
        if (!(c_fixed[0] + c_large[0] > 0.0 && c_fixed[1] + c_large[1] > 0.0))
            $fatal(1, "dco_model: %s: a band's fixed capacitance is not positive", path);
        if (!(l2 > 0.0 && l1 > 0.0 && cb > 0.0 && scale[0] > 0.0 && scale[1] > 0.0 && vdd_0 > 0.0))
            $fatal(1, "dco_model: %s: an inductance, block, scale or supply is not positive", path);
        loaded = 1'b1;
    end

    // ------------------------------------------------------------------------
    // Tank equation
    // ------------------------------------------------------------------------
    function automatic real capacitance(input logic band, input logic [7:0] code);
        real total;
        total = c_fixed[band] + c_large[band];
        for (int k = 0; k < BITS; k++)
            if (code[k])
                total += c_bit[band][k];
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
    function automatic real resonance(input logic band, input logic [7:0] code);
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

    function automatic real pushed(input real frequency, input real vdd);
        return frequency * (1.0 + k_push * (vdd - vdd_0));
    endfunction

    // ------------------------------------------------------------------------
    // Tank frequency
    // ------------------------------------------------------------------------
    always @(EN or BAND or CODE or VDD or loaded)
        F_TANK = (loaded && EN) ? pushed(scale[BAND] * resonance(BAND, CODE), VDD) : 0.0;

    // ------------------------------------------------------------------------
    // Divided clock
    // ------------------------------------------------------------------------
    // Each half period of DIVCLK is 16 tank cycles at the frequency of its
    // start. DIVCLK falls at once when EN falls and stays low while EN is low,
    // where the transistors' CKDIV rises once and stays high.
    logic divided = 1'b0;

    always begin
        if (F_TANK > 0.0)
            #(0.5 * DIVIDE / F_TANK * 1.0e9) divided = EN ? ~divided : 1'b0;
        else begin
            divided = 1'b0;
            @(F_TANK);
        end
    end

    assign DIVCLK = EN & divided;

endmodule

// ----------------------------------------------------------------------------
// dco_model_points.sv : dco_model at listed codes of both bands
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

// Reads `kind band code hertz` lines from the file named by +points=PATH and
// prints dco_model's frequency at each band and code as a `band code hertz`
// line, at the parameters' own supply.
module dco_model_points;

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

    initial begin
        string path;
        string line;
        string kind;
        string name;
        int    word;
        real   measured;
        int    file;
        int    number;

        if (!$value$plusargs("points=%s", path))
            $fatal(1, "dco_model_points: no +points=PATH");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "dco_model_points: cannot open %s", path);

        #1;
        vdd    = model.vdd_0;
        number = 0;
        while ($fgets(line, file) != 0) begin
            number++;
            if ($sscanf(line, "%s %s %d %f", kind, name, word, measured) != 4)
                $fatal(1, "dco_model_points: %s:%0d: unreadable line", path, number);
            if (!(name == "lo" || name == "hi") || word < 0 || word > 255)
                $fatal(1, "dco_model_points: %s:%0d: no band or code", path, number);
            band = (name == "hi");
            code = word[7:0];
            #1;
            $display("%s %0d %.6f", name, word, frequency);
        end
        $fclose(file);
        if (number == 0)
            $fatal(1, "dco_model_points: %s holds no point", path);
        $finish(0);
    end

endmodule

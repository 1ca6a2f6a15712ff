// ----------------------------------------------------------------------------
// tm_counter_reset.sv : unknown output bits of tm_counter after reset
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

// Three counters start with every input unknown, as after power-up, and each
// sees RST_N fall with its own clocks.
//
//     running          TCLK and DIVCLK running
//     divclk_stopped   TCLK running, DIVCLK parked low
//     clocks_stopped   both clocks parked low
//
// GATE stays unknown throughout. The bench counts the bits of COUNT and DONE
// that are X or Z with RST_N held low, and again after RST_N rises with
// TM_EN low, prints a line for each, and ends with `reset_unknowns = N`, the
// sum. A watchdog ends the run after WATCHDOG_US of simulated time.
module tm_counter_reset #(
    parameter int WATCHDOG_US = 10
);

    localparam int  COUNTERS     = 3;
    localparam real TCLK_HALF    = 5.0;
    localparam real DIVCLK_HALF  = 6.25;
    localparam real CLOCKS_START = 5.0;
    localparam real RESET_FALL   = 100.0;
    localparam real HELD_CHECK   = 200.0;
    localparam real TM_EN_LOW    = 250.0;
    localparam real RESET_RISE   = 300.0;
    localparam real FREE_CHECK   = 500.0;

    // ------------------------------------------------------------------------
    // Signals
    // ------------------------------------------------------------------------
    logic [COUNTERS - 1:0] tclk;
    logic [COUNTERS - 1:0] divclk;
    logic                  rst_n;
    logic                  tm_en;
    logic                  gate;
    logic [12:0]           count [COUNTERS];
    logic                  done  [COUNTERS];

    string                 names [COUNTERS];
    bit                    tclk_runs   [COUNTERS];
    bit                    divclk_runs [COUNTERS];
    int                    unknowns;

    initial begin
        names       = '{"running", "divclk_stopped", "clocks_stopped"};
        tclk_runs   = '{1'b1, 1'b1, 1'b0};
        divclk_runs = '{1'b1, 1'b0, 1'b0};
    end

    // ------------------------------------------------------------------------
    // Counters and their clocks
    // ------------------------------------------------------------------------
    for (genvar index = 0; index < COUNTERS; index++) begin : counters
        tm_counter counter (
            .TCLK   (tclk[index]),
            .RST_N  (rst_n),
            .TM_EN  (tm_en),
            .GATE   (gate),
            .DIVCLK (divclk[index]),
            .COUNT  (count[index]),
            .DONE   (done[index])
        );

        initial begin
            tclk[index] = 1'bx;
            #(CLOCKS_START);
            tclk[index] = 1'b0;
            if (tclk_runs[index])
                forever #(TCLK_HALF) tclk[index] = ~tclk[index];
        end

        initial begin
            divclk[index] = 1'bx;
            #(CLOCKS_START);
            divclk[index] = 1'b0;
            if (divclk_runs[index])
                forever #(DIVCLK_HALF) divclk[index] = ~divclk[index];
        end
    end

    // ------------------------------------------------------------------------
    // Watchdog
    // ------------------------------------------------------------------------
    initial begin
        #(WATCHDOG_US * 1000.0);
        $fatal(1, "tm_counter_reset: watchdog at %0d us of simulated time", WATCHDOG_US);
    end

    // ------------------------------------------------------------------------
    // Count of unknown output bits
    // ------------------------------------------------------------------------
    task automatic tally(input string when);
        int found;
        for (int index = 0; index < COUNTERS; index++) begin
            found = $countbits({count[index], done[index]}, 1'bx, 1'bz);
            unknowns += found;
            $display("%s, %s: %0d unknown output bits", names[index], when, found);
        end
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    initial begin
        unknowns = 0;
        rst_n    = 1'bx;
        tm_en    = 1'bx;
        gate     = 1'bx;

        #(RESET_FALL);
        rst_n = 1'b0;
        #(HELD_CHECK - RESET_FALL);
        tally("RST_N low");

        #(TM_EN_LOW - HELD_CHECK);
        tm_en = 1'b0;
        #(RESET_RISE - TM_EN_LOW);
        rst_n = 1'b1;
        #(FREE_CHECK - RESET_RISE);
        tally("RST_N high and TM_EN low");

        $display("reset_unknowns = %0d", unknowns);
        $finish(0);
    end

endmodule

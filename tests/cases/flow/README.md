# Flow bench cases

These variants were made by hand from the reports in tests/fixtures/flow. Only the values named below were changed.

| file | made from | change |
|---|---|---|
| timing_slow_hold_worse.rpt | timing_slow.rpt | hold slack 0.2867 to 0.0420 ns, below the fast corner's |
| timing_fast_setup_worse.rpt | timing_fast.rpt | setup slack 1.5834 to 0.3125 ns, below the slow corner's |
| timing_slow_negative.rpt | timing_slow.rpt | setup slack to -0.2500 ns and hold slack to -0.0300 ns |
| timing_slow_garbled.rpt | timing_slow.rpt | worst setup slack written as "0.99 87" |
| timing_fast_truncated.rpt | timing_fast.rpt | the last line, the worst hold slack, cut off |
| route_unfinished.log | route_clean.log | cut inside the last iteration, before the router completes |
| route_garbled.log | route_clean.log | the third iteration's count written as "fifteen" |

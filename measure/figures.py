# ----------------------------------------------------------------------------
# figures.py : divider, count and supply figures from measurements
# ----------------------------------------------------------------------------
"""Figures of the specification computed from measured values.

Frequencies are in Hz, supplies in volts and the gate in seconds. The divider
error is in ppm of the tank frequency, the count error in counts, and the
pushing in MHz/V as a magnitude. slope keeps its sign, so that a sensitivity
such as dVSW/dVDD can be checked for direction as well as size.

The trapezoidal rule at a fixed step h maps a pole at j w onto
j (2/h) tan(w' h / 2), so a tank that resonates at f runs at a lower f' in
the record. trapezoidal_frequency undoes this with f = f' tan(x) / x,
x = pi f' h.

counter_gate replays the synchronisers of tm_counter on the edge times seen
in a record, from the rising TM_EN to DONE, with RST_N already high:

1. The release of the clear passes two flip-flops in each domain, so the
   DIVCLK domain counts from its third edge after TM_EN, where RUNNING rises,
   and the TCLK domain from its third edge after TM_EN.
2. RUNNING crosses to the TCLK domain through two flip-flops, so the gate
   opens on the third active TCLK edge after RUNNING rises and closes 16
   TCLK cycles later.
3. The gate crosses to the DIVCLK domain through two flip-flops, so the
   DIVCLK edges counted are those whose second predecessor saw the gate
   high, and STOPPED rises on the third DIVCLK edge after the gate closes.
4. STOPPED crosses back through two flip-flops, so DONE rises on the third
   TCLK edge after STOPPED.

An edge of one clock that coincides with an edge of the other is taken as
later, as the co-simulation's equal bridge delays order them.
"""

import math

import numpy as np

from measure.waveform import MeasureError

# ---------------------------------------------------------------- constants
DIVIDER_RATIO = 32
GATE          = 160e-9     # 16 cycles of the 100 MHz tester clock
GATE_CYCLES   = 16
SYNC_STAGES   = 2


# ---------------------------------------------------------------- divider
def divider_error_ppm(f_tank, f_div, ratio=DIVIDER_RATIO):
    if not f_tank > 0:
        raise MeasureError(f"tank frequency {f_tank} Hz is not positive")
    return abs(ratio * f_div - f_tank) / f_tank * 1e6


def count_error(count, f_tank, gate_s=GATE, ratio=DIVIDER_RATIO):
    if not f_tank > 0:
        raise MeasureError(f"tank frequency {f_tank} Hz is not positive")
    return abs(count - f_tank * gate_s / ratio)


# ---------------------------------------------------------------- integration
def trapezoidal_frequency(f_measured, step):
    if not (f_measured > 0 and step > 0):
        raise MeasureError(f"frequency {f_measured} Hz and step {step} s must both be positive")
    x = math.pi * f_measured * step
    if x >= math.pi / 4:
        raise MeasureError(f"step of {step * 1e12:.3f} ps is too coarse for {f_measured / 1e9:.4f} GHz")
    return f_measured * math.tan(x) / x


# ---------------------------------------------------------------- supply
def slope(y_a, x_a, y_b, x_b):
    if math.isclose(x_a, x_b, rel_tol=1e-9, abs_tol=0.0):
        raise MeasureError(f"equal abscissae {x_a} and {x_b}, no slope")
    return (y_b - y_a) / (x_b - x_a)


def pushing(f_a, vdd_a, f_b, vdd_b):
    return abs(slope(f_a, vdd_a, f_b, vdd_b)) / 1e6


# ---------------------------------------------------------------- counter timing
def _edge_after(edges, moment, name, order=1):
    later = edges[edges > moment]
    if len(later) < order:
        raise MeasureError(f"{name} has {len(later)} rising edges after {moment * 1e9:.3f} ns, "
                           f"{order} needed")
    return later[order - 1]


def counter_gate(enable_time, tclk_edges, divclk_edges, gate_cycles=GATE_CYCLES):
    """Opening, closing and DONE times of tm_counter's gate after a rising TM_EN."""
    tclk_edges = np.asarray(tclk_edges, dtype=float)
    divclk_edges = np.asarray(divclk_edges, dtype=float)

    # clear release and the running flag
    running = _edge_after(divclk_edges, enable_time, "DIVCLK", SYNC_STAGES + 1)
    active = _edge_after(tclk_edges, enable_time, "TCLK", SYNC_STAGES + 1)

    # running into the TCLK domain
    first = _edge_after(tclk_edges, max(running, np.nextafter(active, -math.inf)), "TCLK")
    opening = _edge_after(tclk_edges, first, "TCLK", SYNC_STAGES)
    closing = _edge_after(tclk_edges, opening, "TCLK", gate_cycles)

    # gate into the DIVCLK domain and back
    stopped = _edge_after(divclk_edges, closing, "DIVCLK", SYNC_STAGES + 1)
    done = _edge_after(tclk_edges, stopped, "TCLK", SYNC_STAGES + 1)
    return opening, closing, done

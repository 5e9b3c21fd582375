#!/usr/bin/env python3
# ============================================================================
# pi_bench.py   quadrature clock sources of the code-step bench
# ============================================================================
# The clocks equal those of bench/pi_bench.spice.
PERIOD_PS     = 1000.0
EDGE_PS       = 133.0      # 80 ps from 20 to 80 %


def clock_sources(vdd):
    lines = []
    for name, port, delay in (("i", "cki", 0.0), ("q", "ckq", 250.0),
                              ("ib", "ckib", 500.0), ("qb", "ckqb", 750.0)):
        high = PERIOD_PS / 2 - EDGE_PS
        lines.append(f"Vck{name} src_{port} 0 pulse(0 {vdd} {delay}p {EDGE_PS}p {EDGE_PS}p "
                     f"{high}p {PERIOD_PS}p)")
        lines.append(f"Rck{name} src_{port} {port} 50")
    return "\n".join(lines)

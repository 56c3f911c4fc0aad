"""Successive-approximation calibration over the line's ring frequency: the rule the on-chip FSM runs.

For cap setting 3..0 (most capacitance, slowest, first): measure starve code 63 of the segment (its
fastest); if even that is slower than the target, move to the next smaller cap setting. Otherwise run a
6-step SAR on the starve code (set bit 5..0, keep it if f_ring <= target): the result is the largest code
not faster than the target; compare it with the next code up and keep the nearer. Stop as soon as a code is
within tolerance at a starve code >= FINE_CODE; else keep the best seen and try the next cap setting. rtl/ implements the same rule with
counts. Why the largest cap first: segments overlap, and the frequency step of the starve DAC is 1/(nbase+c)
of the current-limited part, coarse at low starve codes; the first segment that reaches the target from
above-capacitance puts the target high in its starve range, where the step is finest.

The target is the channel over 32, corrected by the ring-to-pulse ratio kappa_ch = T_ring / (64 td_pulse)
(the ring period holds the unstarved input mux twice: ~190 ps at tt/27 C, so kappa is 1.03-1.07 and grows
at fast codes). kappa_ch is characterised once per channel at tt/27 C (galop.line_bench: the SAR code's ring
period over 64 times the pulse-mode stage delay at that code) and stands for the value written to the
target-count register: target = f_ch / 32 / kappa_ch. At every corner a channel needs the same td, so the
ring runs at nearly the same period and kappa_ch moves little with the corner (the pulse bench judges it).
"""
from dataclasses import dataclass, field


FINE_CODE = 16   # early stop only at starve codes >= 16: below it the DAC step (1/(nbase+c)) is coarse


@dataclass
class SarResult:
    code: int
    f_ring_mhz: float
    visited: list = field(default_factory=list)
    within: bool = False


def sar(f_of, target_mhz: float, tol_mhz: float) -> SarResult:
    """f_of(code) -> f_ring in MHz (monotonic rising in the starve code within a cap segment)."""
    best = None
    visited = []

    def f(c):
        v = f_of(c)
        visited.append(c)
        return v

    def consider(c, v):
        nonlocal best
        if best is None or abs(v - target_mhz) < abs(best.f_ring_mhz - target_mhz):
            best = SarResult(c, v)

    def done():
        return abs(best.f_ring_mhz - target_mhz) <= tol_mhz and (best.code & 63) >= FINE_CODE

    for cap in (3, 2, 1, 0):
        base = cap << 6
        f63 = f(base | 63)
        consider(base | 63, f63)
        if done():
            break
        if f63 < target_mhz:
            continue
        code = 0
        for b in range(5, -1, -1):
            trial = code | (1 << b)
            if f(base | trial) <= target_mhz:
                code = trial
        consider(base | code, f_of(base | code))
        if code < 63:
            consider(base | (code + 1), f(base | (code + 1)))
        if done():
            break
    best.visited = visited
    best.within = abs(best.f_ring_mhz - target_mhz) <= tol_mhz
    return best


def ring_offset(rows_tt: dict) -> float:
    """eps = mean(td_ring / td_stage) - 1 over the simulated tt/27 C codes."""
    r = [v["td_ring_ps"] / v["td_stage_ps"] for v in rows_tt.values()]
    return sum(r) / len(r) - 1.0


def target_ring_mhz(f_channel_ghz: float, eps: float) -> float:
    return f_channel_ghz * 1e3 / 32 / (1 + eps)


def ring_offset_ps(rows_tt: dict) -> float:
    """T_off = mean(T_ring - 64 td_stage) in ps over the simulated tt/27 C codes: the ring's extra time per
    period (the input mux, twice, and the laps' memory). It is nearly constant in absolute time, so the
    relative offset eps grows at fast codes; the target count is computed from T_off per channel."""
    r = [64 * (v["td_ring_ps"] - v["td_stage_ps"]) for v in rows_tt.values()]
    return sum(r) / len(r)


def target_ring_mhz_abs(f_channel_ghz: float, t_off_ps: float) -> float:
    """Ring frequency whose stage delay is the channel's td = 1/(2 f): 1/(64 td + T_off)."""
    td_ps = 1e3 / (2 * f_channel_ghz)
    return 1e6 / (64 * td_ps + t_off_ps)


def target_ring_mhz_kappa(f_channel_ghz: float, kappa: float) -> float:
    """Ring frequency of the channel's pulse td = 1/(2 f): f / 32 / kappa (kappa = T_ring / (64 td_pulse))."""
    return f_channel_ghz * 1e3 / 32 / kappa

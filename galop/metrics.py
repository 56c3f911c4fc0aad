"""One definition per line/combiner row (spec/spec.csv), used by every bench that records the row.

Callers: galop/line_bench.py (schematic line), galop/pex_line.py (extracted line), galop/combiner_bench.py
(line + combiners + XOR at transistor level). Every function takes plain numbers or edge-time lists, so
tests/test_gates.py checks each one on synthetic inputs whose answer is known.

Edge times: a pulse run's t[k] is the time stage k's window edge<k> falls (te<k> of cells/line32/tb_pulse.sp.j2;
t[k+1] - t[k] is stage k+1's delay). The usable edges are 1..30: edge 0 belongs to the mux stage, no pulse
uses it and the extracted bench does not measure it. A pulse of N RF cycles toggles at edges s..s+2N-1
(R0, s = START_STAGE) and R1 = R0 one stage later (s+1..s+2N), the combiner's mask plan (`masks`).

Rows:
- channel_centre: |f_centre - f_ch| in MHz. The line bench's f_centre is 1/(2 x mean spacing of edges 1..30)
  of the nominal pulse at the calibrated code (`centre_mhz`); the combiner bench's is the FFT centre of the
  transistor-level pulse. Both against the CHANNEL frequency (`centre_error_mhz`), never against the line's
  own edge rate.
- freq_step: the largest |f(neighbour) - f(code)| over the calibrated code's starve neighbours (`freq_step_mhz`).
- edge_mismatch: sigma of the stage delays over edges 1..30 and Monte Carlo runs, each run's delays in units
  of its own mean, in % (`edge_mismatch_pct`).
- edge30_error: worst |(t_k - t_1) - (k - 1) td_cal| / td_cal over the edges k = 2..30 (edge 30 the last)
  and over runs (`edge30_error_td`). td_cal is what the calibration sets, not anything of the run itself:
  the chip's SAR puts the ring on f_ch / 32 / kappa_reg (galop/sar.py; kappa_reg = the target-count register,
  characterised once at tt/27 C), so the stage delay it sets is T_ring(code) / (64 kappa_reg) of the ring at
  the calibrated code (`td_cal_ring_ps`). A bench without the ring calibration (the extracted line: its code
  search runs on the pulse) sets the SAR's own target 1/(2 f_ch) (`td_target_ps`).
- dbbpsk_shift: |shift - T/2| / (T/2) in %, shift = mean time difference of R1's toggles (edges) against R0's,
  T/2 = 1/(2 f_ch) the CHANNEL's half RF period (`dbbpsk_shift_pct`, `dbbpsk_edges_pct`).
Monte Carlo runs at a coarser step than the nominal run (galop/pulse.py TSTEP_MC: +0.4 % stage delay at 5 ps
against 2 ps, a numerical bias of the integration step, not of the circuit): `step_scale` is the nominal run's
td at the bench step over the nominal (seed 0) run's td at the Monte Carlo step, the same code and corner;
the Monte Carlo runs' edge times are multiplied by it before an absolute reference (td_cal, 1/(2 f_ch)) is
applied. It never changes edge_mismatch (a ratio).
A Monte Carlo die is calibrated by its OWN ring, as every chip is: its SAR moves the starve code until its
ring meets the register's target. One DAC sets every stage's current, so a code move scales every stage
delay alike: the die after its calibration is the die at the nominal code with its times scaled by
td_cal / td_cal_die, td_cal_die = T_ring_die(code) / (64 kappa_reg) from that die's ring (`die_scale`; the
SAR's quantisation is the channel_centre row's, judged on the nominal die). Without it a die's common offset
would be counted as edge-30 error that the chip's calibration removes: over 8 dies at tt/27 C (CI form, 17 Dec)
the pulse td sat -1.8 .. +2.6 % from the nominal die and each die's own ring -1.7 .. +2.5 %, far more than
29 independent stages average to (~0.35 %): a shift of every stage together, which points at what they share
(the bias DAC and its mirrors; not separated by device group here).
"""
import numpy as np

FIRST, LAST = 1, 30          # usable edges
START_STAGE = 1              # s: first window of R0 (the combiner's mask plan)
BW_BRIEF_MHZ = 550.0


def td_target_ps(ch_ghz: float) -> float:
    """The SAR's target stage delay for a channel: half its RF period, 1/(2 f_ch), in ps."""
    return 1e3 / (2.0 * ch_ghz)


def td_cal_ring_ps(td_ring_ps: float, kappa_reg: float) -> float:
    """The stage delay the chip's calibration sets: T_ring(code) / 64 over the target-count register's kappa
    (= 1/(2 f_est), f_est = 32 kappa_reg f_ring(code)). td_ring_ps: T_ring / 64 at the calibrated code."""
    if not (td_ring_ps > 0 and kappa_reg > 0):
        raise ValueError(f"td_cal_ring_ps: td_ring {td_ring_ps} ps and kappa {kappa_reg} must be positive")
    return td_ring_ps / kappa_reg


def stage_delays(t) -> np.ndarray:
    """d_k = t_(k+1) - t_k over the usable edges 1..30 (29 delays)."""
    t = np.asarray(t, dtype=float)
    return np.diff(t[FIRST:LAST + 1])


def td_pulse_ps(t) -> float:
    """The pulse-mode stage delay of one run: mean spacing of edges 1..30, in ps."""
    return 1e12 * float(np.mean(stage_delays(t)))


def centre_mhz(t) -> float:
    """The line's channel centre as the pulse sees it: 1/(2 td_pulse), MHz."""
    return 1e6 / (2.0 * td_pulse_ps(t))


def centre_error_mhz(f_centre_mhz: float, ch_ghz: float) -> float:
    """Signed centre error against the channel frequency (the row's figure is its magnitude)."""
    return float(f_centre_mhz) - ch_ghz * 1e3


def freq_step_mhz(f_code_mhz: float, f_neighbours_mhz) -> float:
    """Largest frequency step from the calibrated code to its starve neighbours."""
    f_n = list(f_neighbours_mhz)
    if not f_n:
        raise ValueError("freq_step_mhz: the calibrated code has no neighbour in its segment")
    return max(abs(f - f_code_mhz) for f in f_n)


def edge_mismatch_pct(runs) -> float:
    """Sigma (ddof 1) of the stage delays over edges 1..30 and runs, each run in units of its own mean, in %."""
    d = np.concatenate([stage_delays(r["t"]) / stage_delays(r["t"]).mean() for r in runs])
    return 100 * float(d.std(ddof=1))


def step_scale(nominal, nominal_mc) -> float:
    """td of the nominal run at the bench step over td of the seed-0 run at the Monte Carlo step (same code,
    corner): the factor that puts Monte Carlo edge times on the bench step's time axis."""
    return td_pulse_ps(nominal["t"]) / td_pulse_ps(nominal_mc["t"])


def die_scale(td_cal_ps: float, td_cal_die_ps: float, step: float = 1.0) -> float:
    """Time scale of a Monte Carlo die calibrated by its own ring (module docstring), times the step scale."""
    return step * td_cal_ps / td_cal_die_ps


def _scales(scale, runs) -> list:
    s = list(scale) if np.ndim(scale) else [scale] * len(runs)
    if len(s) != len(runs):
        raise ValueError(f"{len(s)} scales for {len(runs)} runs")
    return [float(x) for x in s]


def edge30_errors_td(t, td_cal_ps: float, scale: float = 1.0) -> np.ndarray:
    """(t_k - t_1) - (k - 1) td_cal for k = 2..30, in units of td_cal (signed)."""
    t = np.asarray(t, dtype=float) * scale
    k = np.arange(FIRST + 1, LAST + 1)
    td = td_cal_ps * 1e-12
    return ((t[k] - t[FIRST]) - (k - FIRST) * td) / td


def edge30_error_td(runs, td_cal_ps: float, scale=1.0) -> float:
    """Worst |edge error| over edges 2..30 and runs, in units of td_cal (see the module docstring); scale: one
    time scale for every run, or one per run (die_scale)."""
    if td_cal_ps is None or not td_cal_ps > 0:
        raise ValueError("edge30_error_td: td_cal_ps (what the calibration sets) is required")
    return max(float(np.abs(edge30_errors_td(r["t"], td_cal_ps, s)).max()) for r, s in zip(runs, _scales(scale, runs)))


def cycles(ch_ghz: float) -> int:
    """Even RF cycle count N of a channel's pulse: the N whose ideal square-burst -10 dB bandwidth is nearest
    550 MHz (the pair mask encoding makes 2 cycles per selected pair, so odd N is impossible)."""
    from .hand import sinc_10db_x
    x10 = sinc_10db_x()
    return min(range(2, 16, 2), key=lambda n: abs(2 * x10 * ch_ghz * 1e3 / n - BW_BRIEF_MHZ))


def masks(ch_ghz: float, s: int = START_STAGE) -> tuple:
    """R0 = pairs "1100..." from stage s (N/2 pairs), R1 = R0 shifted by one stage (DB-BPSK)."""
    r0 = sorted(s + 4 * j + i for j in range(cycles(ch_ghz) // 2) for i in (0, 1))
    return r0, [k + 1 for k in r0]


def pulse_edges(ch_ghz: float, s: int = START_STAGE) -> tuple:
    """Edge indices of R0's and R1's toggles: s..s+2N-1 and s+1..s+2N."""
    n = 2 * cycles(ch_ghz)
    return list(range(s, s + n)), list(range(s + 1, s + 1 + n))


def dbbpsk_shift_pct(t_r0, t_r1, ch_ghz: float) -> float:
    """|mean(t_R1 - t_R0) - T/2| / (T/2) in %, T/2 = 1/(2 f_ch); t_R0, t_R1: the pulses' toggle (or edge)
    times in s, index for index."""
    a, b = np.asarray(t_r0, dtype=float), np.asarray(t_r1, dtype=float)
    if len(a) != len(b) or not len(a):
        raise ValueError(f"dbbpsk_shift_pct: R0 has {len(a)} toggles, R1 {len(b)}: not one shift")
    half = td_target_ps(ch_ghz) * 1e-12
    return 100 * abs(float(np.mean(b - a)) - half) / half


def shift_ps(t_r0, t_r1) -> float:
    return 1e12 * float(np.mean(np.asarray(t_r1, dtype=float) - np.asarray(t_r0, dtype=float)))


def dbbpsk_edges_pct(runs, ch_ghz: float, scale=1.0) -> float:
    """The line's DB-BPSK row from its edges: worst over runs of dbbpsk_shift_pct of the channel's R0 and R1
    edges (pulse_edges) against 1/(2 f_ch); scale as edge30_error_td."""
    e0, e1 = pulse_edges(ch_ghz)
    worst = 0.0
    for r, s in zip(runs, _scales(scale, runs)):
        t = np.asarray(r["t"], dtype=float) * s
        worst = max(worst, dbbpsk_shift_pct(t[e0], t[e1], ch_ghz))
    return worst

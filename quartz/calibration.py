# ============================================================================
# calibration.py           model runs of the search from code 15
# ============================================================================

import numpy as np
from scipy import optimize

from quartz import blocks, detector_fit, search_run
from quartz.crystal import F_NOMINAL

POINTS_PER_CYCLE = 50
SAMPLE_STEP      = 51.3e-6       # s, output step, about 1.68 periods so that phases spread
AMPLITUDE_WINDOW = 10e-3         # s, window of one amplitude reading
LONGEST_RUN      = 24.0          # s of crystal time, the search's longest path is 16 s
TAIL             = 0.3           # s run on after SETTLED
RESET_RELEASE    = 10e-6         # s
START_AMPLITUDE  = 0.5           # V, near what code 15 holds
COLUMNS          = ["time", "xi", "xo", "code0", "code1", "code2", "code3", "settled", "det_en", "ok"]


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def calibration_lines(setup, parameters, wait_select, amplitude):
    """Crystal, model and search with its wait, from its reset at code 15."""
    wait = [(wait_select >> 1) & 1, wait_select & 1]
    return setup.model_lines() + [
        "vsup  vdd    0      {vdd}",
        # reset_n falls at 1 us, because Verilator sees no edge in a level held from time zero
        f"vrst  rst    0      pwl(0 {{vdd}} 1u {{vdd}} 1.01u 0 {RESET_RELEASE} 0 {RESET_RELEASE + 10e-9} {{vdd}})",
        f"vw1   wait1  0      {{vdd*{wait[0]}}}",
        f"vw0   wait0  0      {{vdd*{wait[1]}}}",
        "vzero zero   0      0",
        f"xxtal xi xo 0 crystal ag={amplitude}",
        "ncore xi xo vdd 0 code0 code1 code2 code3 det_en ok core",
        blocks.model_card(detector_fit.model_card_values(parameters, setup.corner["temp"])),

        # The squaring amplifier is modelled by the clock bridge's comparator
        # on XI against XO, with 10 mV of hysteresis.
        "aclock [%vd(xi xo)] [clock_d] clock_bridge",
        "ainputs [%v(rst) %v(wait1) %v(wait0) %v(ok) %v(zero) %v(zero) %v(zero) %v(zero) %v(zero)]",
        "+ [reset_d wait1_d wait0_d amplitude_d manual_d m3_d m2_d m1_d m0_d] input_bridge",
        "alogic [clock_d reset_d wait1_d wait0_d amplitude_d manual_d m3_d m2_d m1_d m0_d]",
        "+ [code3_d code2_d code1_d code0_d enable_d settled_d] search_logic",
        "aoutputs [code3_d code2_d code1_d code0_d enable_d settled_d]",
        "+ [code3 code2 code1 code0 det_en settled] output_bridge",
        ".model clock_bridge  adc_bridge in_low=-0.005 in_high=0.005",
        ".model input_bridge  adc_bridge in_low={0.4*vdd} in_high={0.6*vdd}",
        ".model output_bridge dac_bridge out_low=0 out_high={vdd}",
        f".model search_logic  d_cosim simulation=\"{blocks.ROOT / 'build' / 'verilator' / 'xo_search_cosim.so'}\"",
        # The steps are held to about 50 per cycle by the step limit and by
        # the clock edges, so reltol sets little but the Newton iterations.
        # 1e-2 takes 40 % off the run against 1e-3 and gave the same walk of
        # codes and a held amplitude 1.5 mV higher at ss.
        ".options method=trap reltol=1e-2 interp",
    ]


def calibration_control():
    step = 1 / (F_NOMINAL * POINTS_PER_CYCLE)
    return [f"pre_osdi {blocks.OSDI}", "save " + " ".join(COLUMNS[1:]),
            "stop when v(settled) > 0.9",
            f"tran {SAMPLE_STEP} {LONGEST_RUN} 0 {step:.6g}",

            # run on for the tail once SETTLED has risen, unless the run has ended
            "let last = time[length(time) - 1]",
            f"if last lt {LONGEST_RUN - TAIL}",
            f"  let until = last + {TAIL}",
            "  set until = $&until",
            "  delete all",
            "  stop when time > $until",
            "  resume",
            "end",
            "set wr_singlescale", "wrdata record.data " + " ".join(COLUMNS[1:])]


def run_calibration(setup, parameters, name, wait_select=3, amplitude=START_AMPLITUDE):
    lines = calibration_lines(setup, parameters, wait_select, amplitude)
    setup.run(name, "model calibration from code 15", lines, calibration_control(), ["record.data"])
    return read_record(setup.folder / "record.data", setup.vdd)


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------
def read_record(path, supply):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != len(COLUMNS):
        raise blocks.SimulationError(f"{path}: {data.shape[1]} columns, expected {len(COLUMNS)}")
    columns = {name: data[:, k] for k, name in enumerate(COLUMNS)}
    level = supply / 2
    columns["code"] = search_run.code_trace([columns[f"code{k}"] for k in range(4)], level)
    return columns


def envelope(time, xi, window=AMPLITUDE_WINDOW):
    """Gate amplitude, half the peak to peak of XI, in windows of the given length."""
    edges = np.arange(time[0], time[-1], window)
    index = np.searchsorted(time, edges)
    centres, amplitudes = [], []
    for start, stop in zip(index[:-1], index[1:]):
        if stop - start < 20:
            continue
        centres.append(time[start:stop].mean())
        amplitudes.append((xi[start:stop].max() - xi[start:stop].min()) / 2)
    return np.array(centres), np.array(amplitudes)


def settled_amplitude(time, amplitude, since):
    """Final amplitude of the held code, by an exponential fit from its last step."""
    keep = time >= since
    t, a = time[keep] - since, amplitude[keep]
    if len(t) < 20:
        raise blocks.SimulationError("too little of the record after the last code step")

    def model(t, final, step, rate):
        return final + step * np.exp(-rate * t)

    try:
        (final, step, rate), _ = optimize.curve_fit(model, t, a, p0=[a[-1], a[0] - a[-1], 2.0],
                                                    maxfev=5000)
    except RuntimeError as error:
        raise blocks.SimulationError(f"amplitude fit failed: {error}") from None
    if rate <= 0:
        return float(a[-1])
    return float(final)


def calibration_figures(record, supply):
    """Held code, SETTLED time and settled amplitude, failing an incomplete search."""
    time, code, settled = record["time"], record["code"], record["settled"]
    rises = search_run.crossings(time, settled, supply / 2, rising=True)
    walk = search_run.check_walk(time, code, rises)
    held = walk[-1]
    last_step = time[np.flatnonzero(np.diff(code))[-1] + 1]
    centres, amplitudes = envelope(time, record["xi"])
    return {
        "code": held,
        "walk": walk,
        "settled_s": float(rises[0]),
        "amplitude_mv": 1e3 * settled_amplitude(centres, amplitudes, last_step),
        "centres": centres,
        "amplitudes": amplitudes,
    }

# ============================================================================
# deck.py                  user runs of the zin and run benches
# ============================================================================

import contextlib
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from quartz import impedance, progress, search_run, waveform
from quartz.units import InputError

ROOT     = Path(__file__).resolve().parent.parent
LIMITS   = ROOT / "signoff" / "xo.limits.toml"
COMBINED = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
BENCHES  = {"zin": "CODE CORNER", "run": "CORNER"}
DEFAULTS = {"CORNER": "tt", "CODE": "15", "JOBS": "4"}
DRAWN    = ["xo_pierce", "xo_dac", "xo_loadcap", "xo_squarer"]

CONTINUOUS = ["parameters_fet_{process}", "parameters_res_{res}", "parameters_cap_{cap}",
              "models_global", "models_fet", "models_bjt", "models_diodes",
              "models_resistors", "models_capacitors"]
PARAMETERS = {"typical": "nom", "high": "high", "low": "low"}


# ----------------------------------------------------------------------------
# Arguments
# ----------------------------------------------------------------------------
def corners():
    with LIMITS.open("rb") as handle:
        return {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}


def parse(arguments, benches=BENCHES):
    if not arguments or arguments[0] not in benches:
        raise InputError(f"bench must be one of {', '.join(benches)}")
    bench, allowed = arguments[0], benches[arguments[0]].split()
    values = {name: DEFAULTS[name] for name in allowed}
    for argument in arguments[1:]:
        name, _, text = argument.partition("=")
        name = name.strip().upper()
        if name not in allowed or not text.strip():
            raise InputError(f"'{argument}' is not one of {', '.join(n + '=...' for n in allowed)}")
        values[name] = text.strip()

    known = corners()
    if values["CORNER"] not in known:
        raise InputError(f"unknown CORNER '{values['CORNER']}' (use {', '.join(known)})")
    values["CORNER"] = known[values["CORNER"]]
    if "CODE" in values:
        if not re.fullmatch(r"\d+", values["CODE"]) or not 0 <= int(values["CODE"]) <= 15:
            raise InputError(f"CODE '{values['CODE']}' must be a whole number from 0 to 15")
        values["CODE"] = int(values["CODE"])
    if "JOBS" in values:
        if not values["JOBS"].isdigit() or int(values["JOBS"]) < 1:
            raise InputError(f"JOBS '{values['JOBS']}' must be a whole number of at least 1")
        values["JOBS"] = int(values["JOBS"])
    return bench, values


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def header(corner):
    """Kit models for one corner, in the order of the PDK's own corner library."""
    process = corner["process"]
    res = corner.get("res", "typical")
    cap = corner.get("cap", "typical")
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {COMBINED}/continuous/{name.format(process=process, res=PARAMETERS[res], cap=PARAMETERS[cap])}.spice"
              for name in CONTINUOUS]
    lines += [f".include {COMBINED}/corners/{process}.spice",
              f".include {COMBINED}/corners/{process}/specialized_cells.spice",
              f".include {COMBINED}/rescap/res_{res}__cap_{cap}.spice",
              f".include {COMBINED}/rescap/res_{res}__cap_{cap}__lin.spice",
              ".option seed=1",
              f".temp {corner['temp']}"]
    return lines


def kit_init(folder):
    """The kit's ngspice start-up lines as the folder's .spiceinit, one thread a run.

    The kit asks for its start-up file beside every run, and without its
    BSIM mode a user's figure differs from the sign-off's by up to 1 %.
    """
    lines = (COMBINED / "spinit").read_text().splitlines() + ["set num_threads=1"]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def netlist_include(line):
    """A drawn cell's schematic include, turned to its extraction."""
    match = re.match(r"^\.include \.\./build/netlist/(\w+)\.spice\s*$", line)
    if not match or match.group(1) not in DRAWN:
        return line
    extracted = ROOT / "build" / "extracted" / f"{match.group(1)}.spice"
    if not extracted.is_file():
        raise waveform.MeasurementError(f"{extracted} is missing (make extracted)")
    return f".include {extracted}"


def deck_text(bench, values):
    corner = values["CORNER"]
    source = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    body = []
    for line in source[1:]:
        if line.lower().startswith(".lib "):
            continue
        line = netlist_include(line)
        line = re.sub(r"^\.include \.\./", f".include {ROOT}/", line)
        line = re.sub(r"^\.include crystal\.spice", f".include {ROOT}/benches/crystal.spice", line)
        body.append(line)

    # ngspice keeps one of two .param lines by its own rules, so the corner's
    # values go both before and after the bench's
    overrides = [f".param vdd={corner['vdd']}"]
    if "CODE" in values:
        overrides.append(f".param code={values['CODE']}")
    end = max(i for i, line in enumerate(body) if line.strip().lower() == ".end")
    return "\n".join([source[0]] + header(corner) + overrides + body[:end] + overrides + body[end:]) + "\n"


def simulate(bench, values, folder=None, stop=None, monitor=None, name=None, count=None):
    """Run a bench at one corner and return its folder, with its progress on stderr.

    The stop time of a transient is read from the deck's tran lines unless
    stop gives it in seconds. Without a monitor the run draws its own
    progress line. A sweep passes its monitor and the name of the run in it,
    and count when the deck loops over several transients.
    """
    folder = folder or ROOT / "build" / "make" / bench / values["CORNER"]["name"]
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{bench}.sp"
    text = deck_text(bench, values)
    deck.write_text(text)
    kit_init(folder)
    environment = dict(os.environ, ROOT=str(ROOT))
    title = f"{bench} {values['CORNER']['name']}"
    log = folder / f"{bench}.log"
    run = progress.Transient.of_deck(log, text, stop, count)
    shown = contextlib.nullcontext(monitor) if monitor else progress.Monitor(title)
    with log.open("w") as output, shown as lines:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                                   stdout=output, stderr=subprocess.STDOUT)
        status = progress.follow(process, run, lines, name or title)
    if status != 0:
        raise waveform.MeasurementError(f"ngspice failed, see {log}")
    return folder


# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------
def report_zin(folder, values):
    supply = values["CORNER"]["vdd"]
    code = values["CODE"]
    z = impedance.impedance_at(impedance.read_table(folder / "zin.data"), code, supply)
    print(f"corner {values['CORNER']['name']}, {supply} V, {values['CORNER']['temp']} C, code {code}")
    print(f"rneg_kohm = {impedance.negative_resistance(z) / 1e3:.6g}")
    print(f"cl_pf = {impedance.load_capacitance(z) * 1e12:.6g}")


def report_run(folder, values):
    supply = values["CORNER"]["vdd"]
    columns, figures, steps = search_run.read_run(folder / "run.data", supply)
    print(f"corner {values['CORNER']['name']}, {supply} V, {values['CORNER']['temp']} C")
    search_run.report(figures, steps)
    picture = folder / "run.png"
    plot_run(picture, columns[0], columns[9], columns[10], columns[1],
             search_run.code_trace(columns[2:6], supply / 2), values["CORNER"]["name"])
    print(f"wrote {picture}")


def plot_run(path, time, xi, xo, clock, code, corner):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    # about 20000 points keep the picture small
    step = max(1, len(time) // 20000)
    t = 1e3 * time[::step]
    figure, axes = pyplot.subplots(3, 1, sharex=True, figsize=(7, 5), dpi=80)
    axes[0].plot(t, xi[::step], lw=0.5, label="XI")
    axes[0].plot(t, xo[::step], lw=0.5, label="XO")
    axes[0].set_ylabel("pins (V)")
    axes[0].legend(loc="upper right", fontsize=8)
    axes[1].plot(t, clock[::step], lw=0.5, color="k")
    axes[1].set_ylabel("CLK (V)")
    axes[2].step(t, code[::step], where="post", color="C3")
    axes[2].set_ylabel("code")
    axes[2].set_xlabel("time (ms)")
    axes[0].set_title(f"javel-quartz start-up search, extracted core, corner {corner}", fontsize=10)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def main(arguments):
    try:
        bench, values = parse(arguments)
    except InputError as error:
        print(f"make: {error}", file=sys.stderr)
        return 2
    try:
        folder = simulate(bench, values)
        (report_zin if bench == "zin" else report_run)(folder, values)
    except (impedance.MeasurementError, waveform.MeasurementError) as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

# ============================================================================
# blocks.py                block simulations that the model is fitted to
# ============================================================================

import math
import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy import optimize, special

from quartz import deck, progress
from quartz.crystal import F_NOMINAL

ROOT      = deck.ROOT
PDK_ROOT  = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
STD_CELLS = PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
SCHEMATIC = ["xo_bias", "xo_detector"]
OSDI      = ROOT / "build" / "model" / "xo_core.osdi"
OMEGA     = 2 * math.pi * F_NOMINAL

FIT_CODES = (3, 15)             # codes whose pin admittances give the passive elements
SWEEP     = (0.10, 1.00, 0.01)  # V, M0 gate and drain tied, start stop step
FIT_FLOOR = 5e-9                # A, least M0 current fitted
RFB_PROBE = 1e-10               # A, DC current between the pins for Rfb
OPERATING_CODES = (0, 1, 2, 3, 4, 8, 15)    # the bits' currents and the fitted codes' levels

DRIVE_CODE   = 6                # code and crystal drive of the large-signal fit
DRIVE_GATE   = 0.3              # V, gate amplitude the drive current gives on a lone crystal
DRIVE_PER_V  = 1.572617e-06     # A of motional current per volt of gate amplitude
DRIVE_START  = 0.25             # V, pins' start, near their mean under the drive
DRIVE_STOP   = 3e-3             # s
DRIVE_FROM   = 2e-3             # s, after 3 Rfb C1 at the slow corner


class SimulationError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Where decks run
# ----------------------------------------------------------------------------
@dataclass
class Setup:
    """Folder, corner and netlist lines shared by every deck of one command run."""

    folder: Path
    corner: dict
    lines: list = field(default_factory=list)

    @classmethod
    def from_environment(cls, corner_name=None, folder=None):
        """The sign-off's header and netlist, or the user's corner with the built netlists."""
        header = os.environ.get("SIGNOFF_HEADER")
        if header:
            corner = {"name": os.environ["SIGNOFF_CORNER"], "vdd": float(os.environ["SIGNOFF_VDD"]),
                      "temp": float(os.environ["SIGNOFF_TEMP"])}
            lines = Path(header).read_text().splitlines()
            lines.append(f".include {os.environ['SIGNOFF_NETLIST']}")
            return cls(Path(os.environ["SIGNOFF_DIR"]), corner, lines)

        corner = deck.corners()[corner_name or "tt"]
        lines = deck.header(corner) + [f".param vdd={corner['vdd']}"]
        for cell in deck.DRAWN:
            extracted = ROOT / "build" / "extracted" / f"{cell}.spice"
            if not extracted.is_file():
                raise SimulationError(f"{extracted} is missing (make extracted)")
            lines.append(f".include {extracted}")
        for cell in SCHEMATIC:
            lines.append(f".include {ROOT / 'build' / 'netlist' / f'{cell}.spice'}")
        return cls(Path(folder), corner, lines)

    def child(self, name):
        """The same corner and netlists, running in a folder of its own."""
        return Setup(self.folder / name, self.corner, list(self.lines))

    @property
    def vdd(self):
        return self.corner["vdd"]

    def transistor_lines(self, mismatch_seed=None):
        """Netlist lines, with the kit's mismatch switched on and seeded for a sample.

        ngspice keeps the first of two .param lines of one name, so a sample's
        switch and seed replace the header's own lines.
        """
        lines = list(self.lines)
        if mismatch_seed is not None:
            switch = [i for i, line in enumerate(lines) if re.match(r"\.param\s+MC_MM_SWITCH\s*=", line, re.I)]
            seed = [i for i, line in enumerate(lines) if re.match(r"\.option\s+seed\s*=", line, re.I)]
            if len(switch) != 1 or len(seed) != 1:
                raise SimulationError("the header has no single mismatch switch and seed to set")
            lines[switch[0]] = ".param MC_MM_SWITCH=1"
            lines[seed[0]] = f".option seed={mismatch_seed}"
        lines += [f".include {STD_CELLS}",
                  f".include {ROOT / 'spice' / 'xo_core.spice'}",
                  f".include {ROOT / 'spice' / 'xo_analog.spice'}"]
        return lines

    def model_lines(self):
        """Model decks need no kit: the crystal, the model and the search."""
        if not OSDI.is_file():
            raise SimulationError(f"{OSDI} is missing (make model-library)")
        return [f".param vdd={self.vdd}", f".temp {self.corner['temp']}",
                f".include {ROOT / 'benches' / 'crystal.spice'}"]

    def run(self, name, title, lines, control, outputs=()):
        """Write and run one deck, and fail unless ngspice ends cleanly with its outputs."""
        self.folder.mkdir(parents=True, exist_ok=True)
        text = "\n".join([f"* {title}"] + lines + [".control", "set num_threads=1"]
                         + control + [".endc", ".end"]) + "\n"
        path = self.folder / f"{name}.sp"
        path.write_text(text)
        for output in outputs:
            (self.folder / output).unlink(missing_ok=True)
        log = self.folder / f"{name}.log"
        if "SIGNOFF_DIR" not in os.environ:
            deck.kit_init(self.folder)
        with log.open("w") as handle:
            process = subprocess.Popen(["ngspice", "-b", path.name], cwd=self.folder,
                                       stdout=handle, stderr=subprocess.STDOUT)
            if "SIGNOFF_DIR" in os.environ:
                status = process.wait()
            else:
                with progress.Monitor(f"{name} {self.corner['name']}") as monitor:
                    status = progress.follow(process, progress.Transient.of_deck(log, text),
                                             monitor, name)
        text = log.read_text(errors="replace")
        if status != 0 or re.search(r"^\s*Error|simulation\(s\) aborted|interrupted due to error", text,
                                    re.MULTILINE | re.IGNORECASE):
            raise SimulationError(f"{name}: ngspice failed, see {log}")
        for output in outputs:
            if not (self.folder / output).is_file():
                raise SimulationError(f"{name}: {output} was not written, see {log}")
        return text


def code_bits(code_parameter="code"):
    """Bit parameters of a code parameter, least significant first."""
    c = code_parameter
    return [f".param bit0={{{c} - 2*floor({c}/2)}}",
            f".param bit1={{floor({c}/2) - 2*floor({c}/4)}}",
            f".param bit2={{floor({c}/4) - 2*floor({c}/8)}}",
            f".param bit3={{floor({c}/8)}}"]


def analog_top(code=15, logic="vdd"):
    """xo_analog with its supply, its pins driven through 10 kOhm and kit buffers.

    The buffers on the logic's side take the supply named by logic.
    """
    return [f".param code={code}"] + code_bits() + [
        "vsup  vdd_s  0      {vdd}",
        "rsup  vdd_s  vdd    2",
        "ven   en_s   0      {vdd}",
        "ren   en_s   en     10k",
        "vdet  det_s  0      0",
        "rdet  det_s  det_a  10k",
        f"xbd   det_a  0 0 {logic} {logic} det sky130_fd_sc_hd__buf_1",
    ] + [line for k in range(4) for line in (
        f"vc{k}   c{k}_s   0      {{vdd*bit{k}}}",
        f"rc{k}   c{k}_s   c{k}_a   10k",
        f"xb{k}   c{k}_a   0 0 {logic} {logic} code{k} sky130_fd_sc_hd__buf_1")] + [
        "xdut  vdd 0 en code0 code1 code2 code3 det xi xo amp_ok clk awake reset_n xo_analog",
        f"xclk  clk    0 0 {logic} {logic} clk_b   sky130_fd_sc_hd__buf_1",
        f"xamp  amp_ok 0 0 {logic} {logic} amp_b   sky130_fd_sc_hd__buf_1",
        f"xawk  awake  0 0 {logic} {logic} awake_b sky130_fd_sc_hd__buf_1",
    ]


def model_core(parameters, code=15):
    """The model with its supply and its code pins held, detector off."""
    return [f".param code={code}"] + code_bits() + [
        "vsup  vdd    0      {vdd}",
        "vden  den    0      0",
    ] + [f"vc{k}   code{k}  0      {{vdd*bit{k}}}" for k in range(4)] + [
        "ncore xi xo vdd 0 code0 code1 code2 code3 den ok core",
        model_card(parameters),
    ]


BENCH_STRAYS = ["c0    xi  xo  1p", "cpins xi  xo  0.2p", "cpadi xi  0   1p", "cpado xo  0   1p"]


# ----------------------------------------------------------------------------
# Pin impedance on transistors
# ----------------------------------------------------------------------------
def impedance_sweep(setup, name, title, lines, codes, control=()):
    """Z = V(XI) - V(XO) per ampere between the pins at 32.768 kHz, for each code."""
    control = list(control) + ["echo \"code re im\" > impedance.data"]
    for code in codes:
        control += [f"alterparam code={code}", "reset", "ac lin 1 32768 32768",
                    "let zr = real(v(xi) - v(xo))", "let zi = imag(v(xi) - v(xo))",
                    f"echo \"{code} $&zr $&zi\" >> impedance.data"]
    setup.run(name, title, lines + BENCH_STRAYS + ["iac   xo  xi  dc 0 ac 1"], control,
              ["impedance.data"])
    return read_impedance(setup.folder / "impedance.data", codes)


def transistor_impedance(setup, codes, name="zin_transistors"):
    return impedance_sweep(setup, name, "pin impedance on transistors",
                           setup.transistor_lines() + analog_top(), codes)


def read_impedance(path, codes):
    rows = np.loadtxt(path, skiprows=1, ndmin=2)
    table = {int(code): complex(re_, im) for code, re_, im in rows}
    missing = [code for code in codes if code not in table]
    if missing:
        raise SimulationError(f"{path}: no impedance for codes {missing}")
    return table


# ----------------------------------------------------------------------------
# Core block simulations
# ----------------------------------------------------------------------------
def core_blocks(setup):
    """Pin DC and DAC current of every code, M0's sweep, and the pin admittances."""
    lines = setup.transistor_lines() + analog_top() + [
        # injections for the pin admittances, one at a time
        ".param inject_xi=0",
        ".param inject_xo=0",
        "iinxi 0   xi  dc 0 ac {inject_xi}",
        "iinxo 0   xo  dc 0 ac {inject_xo}",

        # DAC alone into a source at the pin level of the code
        "xrefd vdd 0 en pb_d nb_d db_d aw_d xo_bias",
        "xdacd vdd 0 pb_d en code0 code1 code2 code3 iout_d xo_dac",
        "vdacd iout_d 0 0.3",
    ]
    control = ["echo \"code xi xo idac\" > codes.data"]
    for code in OPERATING_CODES:
        control += [f"alterparam code={code}", "reset", "op", "let level = v(xo)",
                    "alter vdacd dc = level", "op",
                    "let current = i(vdacd)",
                    f"echo \"{code} $&v(xi) $&v(xo) $&current\" >> codes.data"]
    control += ["alterparam code=15", "reset", "op", "let before = v(xi) - v(xo)", "set before = $&before",
                f"alter iinxi dc = {RFB_PROBE}", f"alter iinxo dc = -{RFB_PROBE}", "op",
                f"let rfb_dc = (v(xi) - v(xo) - $before) / {RFB_PROBE}",
                "echo \"$&rfb_dc\" > rfb.data"]
    for code in FIT_CODES:
        for name, parameters in (("xi", ("1", "0")), ("xo", ("0", "1"))):
            control += [f"alterparam code={code}", f"alterparam inject_xi={parameters[0]}",
                        f"alterparam inject_xo={parameters[1]}", "reset", "ac lin 1 32768 32768",
                        "let xi_re = real(v(xi))", "let xi_im = imag(v(xi))",
                        "let xo_re = real(v(xo))", "let xo_im = imag(v(xo))",
                        f"echo \"{code} {name} $&xi_re $&xi_im $&xo_re $&xo_im\" >> inject.data"]
    setup.run("core_blocks", "core block simulations for the model fit", lines, control,
              ["codes.data", "inject.data", "rfb.data"])
    m0_sweep(setup)
    return read_core_blocks(setup.folder)


def m0_sweep(setup):
    """M0 and its feedback pair alone, gate and drain tied, on a reference of their own.

    The sweep runs in a deck of its own. In the core's deck every point
    needed gmin stepping through the whole analog top, and the core's block
    simulations took 43 s at ff. Apart they take 9 s, and the sweep's
    currents agree within 2e-6 (calibrate at ff, on commit 450ea0b and with
    this change).
    """
    lines = setup.transistor_lines() + [
        "vsup  vdd_s  0      {vdd}",
        "rsup  vdd_s  vdd    2",
        "ven   en_s   0      {vdd}",
        "ren   en_s   en     10k",
        "xrefm vdd 0 en pb_m nb_m db_m aw_m xo_bias",
        "xm0   pin_m pin_m vdd 0 nb_m en xo_pierce",
        "vpin  pin_m 0 0.3",
    ]
    control = ["dc vpin {0} {1} {2}".format(*SWEEP), "let current = -i(vpin)", "wrdata sweep.data current"]
    setup.run("m0_sweep", "M0 with gate and drain tied for the model fit", lines, control, ["sweep.data"])


def read_core_blocks(folder):
    codes = np.loadtxt(folder / "codes.data", skiprows=1, ndmin=2)
    sweep = np.loadtxt(folder / "sweep.data", ndmin=2)
    z = read_injections(folder / "inject.data")
    rfb = float((folder / "rfb.data").read_text().split()[0])
    if not rfb > 0:
        raise SimulationError(f"feedback resistor reads {rfb:g} Ohm at DC")
    return {"codes": codes, "sweep": sweep[:, :2], "z": z, "rfb_dc": rfb}


def read_injections(path):
    """Z matrix of the pins at each fitted code, from the two injections."""
    z = {}
    for line in path.read_text().splitlines():
        parts = line.split()
        if len(parts) != 6 or parts[1] not in ("xi", "xo") or not parts[0].isdigit():
            raise SimulationError(f"{path}: unreadable line '{line}'")
        values = [float(p) for p in parts[2:]]
        z[int(parts[0]), parts[1]] = (complex(values[0], values[1]), complex(values[2], values[3]))
    matrices = {}
    for code in FIT_CODES:
        if (code, "xi") not in z or (code, "xo") not in z:
            raise SimulationError(f"{path}: both injections are needed at code {code}")
        by_xi, by_xo = z[code, "xi"], z[code, "xo"]
        matrices[code] = np.array([[by_xi[0], by_xo[0]], [by_xi[1], by_xo[1]]])
    return matrices


# ----------------------------------------------------------------------------
# Core fit
# ----------------------------------------------------------------------------
def ekv_current(v_gate, v_drain, specific, slope, threshold, ut):
    pinch = (v_gate - threshold) / slope
    forward = np.logaddexp(0, pinch / (2 * ut)) ** 2
    reverse = np.logaddexp(0, (pinch - v_drain) / (2 * ut)) ** 2
    return specific * (forward - reverse)


def thermal_voltage(temp_c):
    return 1.380649e-23 * (temp_c + 273.15) / 1.602176634e-19


def fit_core(blocks, temp_c):
    """Model parameters of the sustaining amplifier, and the worst error of M0's fit in percent."""
    ut = thermal_voltage(temp_c)

    # M0 with gate and drain tied, in log current. The feedback pair's current
    # enters XO, so the sweep reads M0 less that current, which the sweep's
    # first point, with M0 off, gives.
    voltage, current = blocks["sweep"][:, 0], blocks["sweep"][:, 1]
    pair = -current[0]
    current = current + pair
    keep = current > FIT_FLOOR
    if keep.sum() < 10:
        raise SimulationError("M0 sweep has fewer than 10 points above the floor current")
    v, i = voltage[keep], current[keep]

    # the operating points of the codes, where the small-signal rows are read
    codes = blocks["codes"]
    idac = {int(row[0]): row[3] for row in codes}
    v = np.concatenate([v, codes[1:, 1]])
    i = np.concatenate([i, codes[1:, 3] + pair])

    def error(p):
        model = ekv_current(v, v, math.exp(p[0]), p[1], p[2], ut)
        return np.log(np.maximum(model, 1e-18)) - np.log(i)

    solution = optimize.least_squares(error, [math.log(1e-6), 1.3, 0.5],
                                      bounds=([math.log(1e-9), 1.0, 0.0], [math.log(1e-3), 2.5, 1.2]))
    if not solution.success:
        raise SimulationError(f"M0 fit did not converge: {solution.message}")
    specific, slope, threshold = math.exp(solution.x[0]), solution.x[1], solution.x[2]
    fit_error = float(np.max(np.abs(np.expm1(error(solution.x)))))

    # DAC, one current per bit from codes 1, 2, 4 and 8
    bits = [idac[1 << k] - idac[0] for k in range(4)]

    # Passive elements from Y11, Y12 and Y22, which hold no transconductance.
    # The output conductance grows with the bias, so it is read at two codes.
    low, high = FIT_CODES
    passive = {}
    for code in FIT_CODES:
        y = np.linalg.inv(blocks["z"][code])
        y11, y12, y22 = y[0, 0], y[0, 1], y[1, 1]
        passive[code] = {"gx": -y12.real, "cx": -y12.imag / OMEGA,
                         "gin": (y11 + y12).real, "cin": (y11 + y12).imag / OMEGA,
                         "gout": (y22 + y12).real, "cout": (y22 + y12).imag / OMEGA}
    bias = {code: idac[code] + pair for code in FIT_CODES}
    gout_bias = (passive[high]["gout"] - passive[low]["gout"]) / (bias[high] - bias[low])
    average = {key: (passive[low][key] + passive[high][key]) / 2 for key in passive[low]}
    rfb = blocks["rfb_dc"]
    parameters = {
        "is": specific, "n": slope, "vt0": threshold,
        "ibit0": bits[0], "ibit1": bits[1], "ibit2": bits[2], "ibit3": bits[3],
        "ipair": max(pair, 0.0),
        "rfb": rfb,
        "gx": average["gx"] - 1 / rfb,
        "cx": max(average["cx"], 0.0),
        "gin": average["gin"],
        "cin": average["cin"],
        "gout": passive[low]["gout"] - gout_bias * bias[low],
        "gout_bias": gout_bias,
        "cout": average["cout"],
    }
    return parameters, 100 * fit_error


# ----------------------------------------------------------------------------
# Model decks
# ----------------------------------------------------------------------------
def model_card(parameters, name="core"):
    values = " ".join(f"{key}={value:.6g}" for key, value in parameters.items())
    return f".model {name} xo_core_model {values}"


def model_impedance(setup, parameters, codes, name="zin_model"):
    return impedance_sweep(setup, name, "pin impedance of the model",
                           setup.model_lines() + model_core(parameters), codes, [f"pre_osdi {OSDI}"])


def agreement(model, transistors):
    """Worst relative error of the model's negative resistance, in percent, and each code's."""
    errors = {}
    for code, z in transistors.items():
        if -z.real <= 0:
            raise SimulationError(f"transistors give no negative resistance at code {code}")
        errors[code] = 100 * (-model[code].real / -z.real - 1)
    return max(abs(e) for e in errors.values()), errors


def log_bessel0(x):
    return np.log(special.i0e(x)) + x


# ----------------------------------------------------------------------------
# Large-signal fit
# ----------------------------------------------------------------------------
def drive_lines():
    """The crystal's motional current as a source, beside its shunt and the strays."""
    drive = DRIVE_GATE * DRIVE_PER_V
    return BENCH_STRAYS + [
        f"bmot  xo  xi  i = {drive:.6g} * cos({2 * math.pi * F_NOMINAL:.9g} * time) * u(time - 1n)",
        f".ic v(xi)={DRIVE_START} v(xo)={DRIVE_START}"]


def drive_control(output):
    return ["save xi xo", f"tran 100n {DRIVE_STOP} {DRIVE_FROM} 100n", f"wrdata {output} xi xo"]


def read_drive(path):
    from quartz import amplitude
    time, xi, xo = np.loadtxt(path, ndmin=2).T[[0, 1, 3]]
    return amplitude.drive_figures(time, xi, xo, DRIVE_GATE * DRIVE_PER_V)


def transistor_drive(setup):
    """Pin swings, means and negative resistance under the crystal's drive current."""
    lines = setup.transistor_lines() + analog_top(DRIVE_CODE) + drive_lines()
    setup.run("drive_transistors", "core under the crystal's drive current, transistors", lines,
              drive_control("drive_transistors.data"), ["drive_transistors.data"])
    return read_drive(setup.folder / "drive_transistors.data")


def model_drive(setup, parameters):
    lines = setup.model_lines() + model_core(parameters, DRIVE_CODE) + drive_lines()
    setup.run("drive_model", "core under the crystal's drive current, model", lines,
              [f"pre_osdi {OSDI}"] + drive_control("drive_model.data"), ["drive_model.data"])
    return read_drive(setup.folder / "drive_model.data")


def fit_large_signal(setup, parameters, measured):
    """Saturation swing of the feedback pair's conductance and its rectification.

    The pair's conductance at the crystal frequency falls at large swings, and
    its rectified current lifts XI's mean above XO's. Both are fitted so that
    the model gives the transistors' negative resistance and pin offset under
    one drive.
    """
    fitted = dict(parameters)
    fitted["tau_pin"] = (DRIVE_STOP - DRIVE_FROM) / 20
    offset = 1e-3 * (measured["xi_dc_mv"] - measured["xo_dc_mv"])
    swing = 1e-3 * (measured["xi_amplitude_mv"] + measured["xo_amplitude_mv"])
    fitted["grect"] = -offset / (parameters["rfb"] * swing**2 / 2)
    target = measured["rneg_kohm"]

    def error(log_vsat):
        fitted["vsat"] = math.exp(log_vsat)
        return model_drive(setup, fitted)["rneg_kohm"] - target

    # Where even a fully saturated pair leaves the model short of the
    # transistors (ff), the nearest swing within the bounds is taken.
    low, high = math.log(1e-3), math.log(10.0)
    if error(low) * error(high) <= 0:
        vsat = math.exp(optimize.brentq(error, low, high, xtol=0.02))
    else:
        nearest = optimize.minimize_scalar(lambda x: abs(error(x)), bounds=(low, high),
                                           method="bounded", options={"xatol": 0.05})
        vsat = math.exp(nearest.x)
        if abs(error(nearest.x)) > 0.1 * target:
            raise SimulationError(f"no saturation swing of the feedback pair comes within 10 % of the "
                                  f"transistors' {target:.1f} kOhm under the drive")
    return {"vsat": vsat, "grect": fitted["grect"]}

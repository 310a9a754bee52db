"""The model's bench at one corner: block runs on transistors, the model's parameters, its figures."""

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import codes, full, sine, spectrum, waveform

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "model" / "decks"
BENCHES = ROOT / "benches"

# kit mismatch, mV um per device
AVT_NMOS = 3.9
AVT_PMOS = 2.2

# ngspice lines that mean a run can't be trusted
FAILURES = re.compile(r"(?im)^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                      r"transient op|gmin stepping failed|source stepping failed|"
                      r"no such vector|unable to open|undefined parameter")
VALUE = re.compile(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eEinfa]+)\s*$")

CAP_GROUPS = {"cf": ("cf", "res"), "c1": ("u1a", "u1b"), "c2": ("u2a", "u2b"), "c3": ("u3a", "u3b"), "cq": ("qa", "qb")}


class BenchError(RuntimeError):
    pass


class Corner:
    """Where the block runs take their models and cells from, and where they run."""

    def __init__(self, header, netlist, folder, vdd, temperature=27):
        self.temperature = float(temperature)
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.folder = Path(folder)
        self.vdd = float(vdd)
        self.cells = self.netlist.read_text()

    @classmethod
    def from_environment(cls):
        """The corner that signoff hands a command bench; a missing variable raises KeyError."""
        return cls(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"],
                   os.environ["SIGNOFF_VDD"], os.environ["SIGNOFF_TEMP"])

    def deck(self, name, body):
        text = "\n".join([f"haysplit model bench: {name}", f'.include "{self.header}"', f'.include "{self.netlist}"',
                          body, f".param vdd={self.vdd}", ".end", ""])
        path = self.folder / f"{name}.sp"
        path.write_text(text)
        return path

    def simulate(self, name, body):
        """Run one deck in ngspice and return the figures it printed; any failure stops the bench."""
        deck = self.deck(name, body)
        log = self.folder / f"{name}.log"
        with open(log, "w") as handle:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, stdout=handle,
                                  stderr=subprocess.STDOUT, timeout=1800)
        text = log.read_text(errors="replace")
        if done.returncode != 0 or (failure := FAILURES.search(text)):
            line = failure.group(0).strip() if done.returncode == 0 else f"exit status {done.returncode}"
            raise BenchError(f"ngspice run {name} failed ({line}); see {log}")
        return {key.lower(): float(value) for key, value in VALUE.findall(text)}


def deck_body(path):
    """A bench deck without its title and .end, with the project's includes read in."""
    lines = path.read_text().splitlines()[1:]
    body = []
    for line in lines:
        match = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if match:
            body.append((path.parent / match.group(1)).read_text())
        elif line.strip().lower() != ".end":
            body.append(line)
    return "\n".join(body)


def subcircuit(cells, name):
    """The device lines of one subcircuit, continuation lines joined."""
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s+(.*?)^\.ends", cells)
    if not match:
        raise BenchError(f"the netlist has no subcircuit {name}")
    return match.group(1).replace("\n+", " ").splitlines()


SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number(text):
    """A SPICE number with its scale suffix."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?\w*", text.strip().lower())
    if not match:
        raise BenchError(f"{text!r} is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1)


def device_size(words, key):
    """A device's w or l in um."""
    for word in words:
        if word.lower().startswith(key + "="):
            return number(word.split("=", 1)[1]) * 1e6
    raise BenchError(f"device {words[0]} has no {key}")


def summing_capacitors(cells):
    """Every capacitor on the summing nodes: MIM devices by size and plain capacitors in fF.

    The drawn MDAC is one flat extraction whose summing nets are sump and sumn; a schematic
    keeps its array in capdac, with topp and topn.
    """
    for cell, top in (("mdac", "sum"), ("capdac", "top")):
        try:
            lines = subcircuit(cells, cell)
        except BenchError:
            continue
        mim, plain = [], []
        for line in lines[1:]:
            words = line.split()
            if len(words) < 4:
                continue
            a, b = words[1].lower(), words[2].lower()
            if words[0][0] in "xX" and words[3].lower() == "cap_cmim":
                mim.append((a, b, device_size(words, "w"), device_size(words, "l")))
            elif words[0][0] in "cC":
                plain.append((a, b, number(words[3]) * 1e15))
        if any(top in net for a, b, *_ in mim for net in (a, b)):
            return top, mim, plain
    raise BenchError("no capacitor array on the summing nodes in the netlist")


def unit_capacitances(corner, sizes):
    """Each MIM size's capacitance at this corner, in fF, from its admittance at 1 MHz."""
    lines = []
    for index, (width, length) in enumerate(sizes):
        lines += [f"Vunit{index} unit{index} 0 dc 0 ac 1",
                  f"Xunit{index} unit{index} 0 cap_cmim w={width}u l={length}u m=1"]
    lines += [".control", "set num_threads=1", "ac lin 1 1meg 1meg"]
    for index in range(len(sizes)):
        lines += [f"let unit{index}_ff = 1e15*mag(i(vunit{index}))/(2*pi*1e6)", f"print unit{index}_ff"]
    lines += [".endc"]
    values = corner.simulate("units", "\n".join(lines))
    return {size: values[f"unit{index}_ff"] for index, size in enumerate(sizes)}


def array_capacitors(corner):
    """Cf, C1 to C3 and Cq as the differential loop sees them, in fF.

    Each is what couples a summing node to its own side's nets of that group, less what couples
    it to the other side's, averaged over both sides. A wire from a summing node to its own output
    lies across Cf, so the outputs count with Cf.
    """
    top, mim, plain = summing_capacitors(corner.cells)
    units = unit_capacitances(corner, sorted({(w, l) for *_, w, l in mim}))
    between = {}
    for a, b, w, l in mim:
        between[(a, b)] = between.get((a, b), 0) + units[(w, l)]
    for a, b, value in plain:
        between[(a, b)] = between.get((a, b), 0) + value

    def coupling(node, prefixes, side):
        nets = {f"{prefix}{side}" for prefix in prefixes}
        return sum(value for (a, b), value in between.items()
                   if (a == node and b in nets) or (b == node and a in nets))

    values = {}
    for group, prefixes in CAP_GROUPS.items():
        positive = coupling(f"{top}p", prefixes, "p") - coupling(f"{top}p", prefixes, "n")
        negative = coupling(f"{top}n", prefixes, "n") - coupling(f"{top}n", prefixes, "p")
        values[group] = (positive + negative) / 2
    if not all(value > 10 for value in values.values()):
        raise BenchError(f"the array's capacitors were not found on the summing nodes: {values}")
    return values


def amplify_deck_head(path):
    """The part of an amplify-phase bench ahead of its control script."""
    body = deck_body(path)
    return body[:body.lower().index(".control")]


def ota_devices(cells):
    """The OTA's input pair by gate and its first-stage loads by drain: {net: [(name, area, kind)]}."""
    pair, loads = {}, {}
    for line in subcircuit(cells, "ota")[1:]:
        words = line.split()
        if len(words) < 6 or words[0][0] not in "xX":
            continue
        drain, gate, source, model = words[1].lower(), words[2].lower(), words[3].lower(), words[5].lower()
        area = device_size(words, "w") * device_size(words, "l")
        name = words[0].lower()
        if model == "sg13_lv_nmos" and gate in ("inp", "inn"):
            pair.setdefault(gate, []).append((name, area, "nmos"))
        elif model == "sg13_lv_pmos" and gate == "vcmfb":
            # an extraction may name either end the drain
            loads.setdefault(source if drain == "vdd" else drain, []).append((name, area, "pmos"))
    if len(pair) != 2 or len(loads) != 2:
        raise BenchError(f"the OTA's input pair or first-stage loads were not found ({len(pair)} and {len(loads)} sides)")
    return pair, loads


def offset_sigma(pair_area, load_area, gm_ratio):
    """Pelgrom sigma at the OTA's input, mV, from one side's gate areas in um2 and gm_load/gm_pair."""
    pair = math.sqrt(2) * AVT_NMOS / math.sqrt(pair_area)
    load = math.sqrt(2) * AVT_PMOS / math.sqrt(load_area)
    return math.hypot(pair, gm_ratio * load)


def ota_offset(corner):
    """Input-referred sigma of the OTA's offset from the input pair and the first-stage loads.

    The loads are referred to the input through their gm over the input pair's, both taken at the
    amplify phase's operating point at mid swing. Cascodes and the second stage are left out.
    """
    pair, loads = ota_devices(corner.cells)
    devices = [device for side in (*pair.values(), *loads.values()) for device in side]
    lines = [amplify_deck_head(BENCHES / "ota_gain.sp"), ".control", "set num_threads=1", "op"]
    for name, _, kind in devices:
        lines.append(f"let gm_{name} = @n.xota.{name}.nsg13_lv_{kind}[gm]")
        lines.append(f"print gm_{name}")
    lines.append(".endc")
    values = corner.simulate("offset", "\n".join(lines))
    gm_pair = sum(values[f"gm_{name}"] for side in pair.values() for name, *_ in side) / 2
    gm_load = sum(values[f"gm_{name}"] for side in loads.values() for name, *_ in side) / 2
    area_pair = min(sum(area for _, area, _ in side) for side in pair.values())
    area_load = min(sum(area for _, area, _ in side) for side in loads.values())
    return {"ota_sigma_mv": offset_sigma(area_pair, area_load, gm_load / gm_pair),
            "ota_load_gm_ratio": gm_load / gm_pair, "ota_pair_um2": area_pair, "ota_load_um2": area_load}


GAIN_TARGETS = (-0.6, -0.3, 0.0, 0.3, 0.6)
SEED_TEMPERATURES = (27, 70)
# Source stepping took over ten minutes at the slow corner before it gave up, so an attempt
# goes from gmin stepping straight to the transient fallback, whose success still voids it.
QUICK_OP = "optran 1 1 0 100n 10u 0"
GAIN_CONTROL = [".control", "set num_threads=1", QUICK_OP, "op",
                "let vd = v(outp) - v(outn)", "let vc = (v(outp) + v(outn))/2", "print vd vc",
                "alter @vrefp[acmag] = 0", "alter @vfp[acmag] = 0.5", "alter @vfn[acmag] = 0.5",
                "alter @vfn[acphase] = 180", "ac lin 1 1k 1k",
                "let gain = db(mag((v(outp) - v(outn)) / (v(topn) - v(topp))))", "print gain", ".endc"]


def seeded_nodes(path):
    """A .nodeset line from a solution printed by 'print all', node voltages only."""
    nodes = []
    for line in Path(path).read_text().splitlines():
        name, equals, value = line.partition(" = ")
        name = name.strip()
        if not equals or "#" in name or not re.fullmatch(r"[\w.]+", name):
            continue
        nodes.append(f"v({name})={float(value):.6g}")
    if len(nodes) < 20:
        raise BenchError(f"{path} holds no operating point")
    return ".nodeset " + " ".join(nodes)


def gain_point(corner, index, target):
    """Output and gain at one point of the sweep, from the first attempt that converges cleanly.

    The gain bench's partial seed leaves some operating points unsolved: at 0 C of the slow corner
    every continuation method of ngspice failed, and at the fast corner 27 C failed where 0 and
    70 C converged. A cold point is therefore solved at 27 C first, and the corner's solution
    starts from that whole operating point. A warm one is tried directly first. A failed
    attempt's log is kept beside the others, and only a clean run gives figures.
    """
    head = re.sub(r"(?m)^\.param vod=.*$", f".param vod={target}", amplify_deck_head(BENCHES / "ota_gain.sp"))
    attempts = [None, *SEED_TEMPERATURES] if corner.temperature >= 27 else [27, None, 70]
    failures = []
    for seed in attempts:
        if seed == corner.temperature:
            continue
        try:
            if seed is None:
                return corner.simulate(f"gain{index}", "\n".join([head, *GAIN_CONTROL]))
            corner.simulate(f"gain{index}_seed{seed}", "\n".join(
                [head, f".temp {seed}", ".control", "set num_threads=1", QUICK_OP, "op",
                 f"print all > seed{index}_{seed}.txt", ".endc"]))
            body = re.sub(r"(?m)^\.nodeset .*$", seeded_nodes(corner.folder / f"seed{index}_{seed}.txt"), head)
            return corner.simulate(f"gain{index}_from{seed}", "\n".join([body, *GAIN_CONTROL]))
        except BenchError as failure:
            failures.append(str(failure))
    raise BenchError(f"no attempt solved the gain point at {target:+.1f} V: {'; '.join(failures)}")


def gain_points(corner):
    """Outputs, common modes and gains in dB at each point of GAIN_TARGETS."""
    outputs, common, gains = [], [], []
    for index, target in enumerate(GAIN_TARGETS):
        values = gain_point(corner, index, target)
        outputs.append(values["vd"])
        common.append(values["vc"])
        gains.append(values["gain"])
    return outputs, common, gains


def ota_gain(corner):
    outputs, common, gains = gain_points(corner)
    return gain_curve(outputs, gains, common)


def gain_curve(outputs, gains, common):
    """Gains in dB on the grid GAIN_TARGETS from the outputs where the loop really held them.

    A low-gain OTA holds its output a few mV short of the bench's target, so each gain is placed
    at its own output and the curve is read at the grid, straight on past the outermost points.
    An output far from its target, or a common mode off VCM at mid swing (as the gain bench judges
    it), is another operating point, which voids the curve.
    """
    outputs, gains = np.asarray(outputs, dtype=float), np.asarray(gains, dtype=float)
    misses = np.abs(outputs - np.asarray(GAIN_TARGETS))
    if misses.max() > 0.1 or abs(common[GAIN_TARGETS.index(0.0)] - 0.6) > 0.010:
        raise BenchError(f"a gain point landed {1e3 * misses.max():.1f} mV from its target output or off VCM")
    if np.any(np.diff(outputs) <= 0):
        raise BenchError("the gain points' outputs do not rise with their targets")
    curve = []
    for target in GAIN_TARGETS:
        if target < outputs[0]:
            slope = (gains[1] - gains[0]) / (outputs[1] - outputs[0])
            curve.append(float(gains[0] + slope * (target - outputs[0])))
        elif target > outputs[-1]:
            slope = (gains[-1] - gains[-2]) / (outputs[-1] - outputs[-2])
            curve.append(float(gains[-1] + slope * (target - outputs[-1])))
        else:
            curve.append(float(np.interp(target, outputs, gains)))
    return curve


def noise(corner):
    values = corner.simulate("noise", deck_body(BENCHES / "noise.sp"))
    if values.get("input_uvrms", 1000) >= 1000:
        raise BenchError("the noise run's operating point or holder check failed")
    return values


def loop_time_constant(corner):
    """Closed-loop time constant from the amplify loop's crossover, in ns."""
    values = corner.simulate("loop", deck_body(BENCHES / "loop.sp"))
    crossover = values.get("loop_crossover_mhz", 0)
    if not crossover > 0:
        raise BenchError("the loop run found no crossover")
    return 1e3 / (2 * math.pi * crossover), values


def thresholds(corner):
    values = corner.simulate("thresholds", deck_body(DECKS / "thresholds.sp"))
    if values.get("threshold_bracket_edge", 1) != 0:
        raise BenchError("a sub-ADC threshold lies outside its 32 mV bracket")
    found = [values[f"threshold_{index}"] for index in range(12)]
    return found[:6], found[6:]


def half_run(path):
    """The on-chip reference and half a's conversions in the half run's wrdata file."""
    waves = waveform.read(path)
    waves.columns["p1e"] = waves["p1e_wave"]
    waves.columns["p2"] = waves["p2_wave"]
    pairs, high = full.conversions(waves, 40e-9, 4)
    vref = full.onchip_reference(waves, pairs)
    return vref, full.half_conversions(waves, pairs, high, "a")


def transistor_half(corner):
    """Interstage gain error of the transistor MDAC in each mode, and the on-chip reference."""
    corner.simulate("half", deck_body(DECKS / "half.sp"))
    vref, conversions = half_run(corner.folder / "half.dat")
    gains = {name: gain for name, (gain, _) in full.mode_gain_errors(*conversions, vref).items()}
    return vref, gains, conversions


MODEL_SOURCES = ["model/half.sv", "model/backend.sv", "rtl/clock_gate.sv", "rtl/trim_engine.sv"]
PATTERNS = {"pattern": "tests/cases/errors_three_sigma.txt", "swapped": "tests/cases/errors_three_sigma_swapped.txt"}
SINE_CYCLES = 409
SINE_POINTS = 4096
# the full-scale sine of the specification, half a dB below clipping as the tester's -1 to 0 dBFS allows
SINE_DBFS = -0.5


def build(folder, top, sources):
    program = folder / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-o", str(program), "-s", top, *[str(ROOT / source) for source in sources]]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"iverilog could not build {top}: {done.stderr.strip() or done.stdout.strip()}")
    return program


def simulate_model(folder, program, name, arguments):
    """One vvp run; a $fatal, a crash or an error line stops the bench."""
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        done = subprocess.run(["vvp", "-n", str(program), *arguments], cwd=folder, stdout=handle,
                              stderr=subprocess.STDOUT, timeout=900)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or re.search(r"(?im)^(fatal|error)\b", text):
        raise BenchError(f"the model run {name} failed (exit status {done.returncode}); see {log}")
    return {key.lower(): float(value) for key, value in VALUE.findall(text)}


def model_gain_errors(folder, parameters, transistor):
    """Interstage gain error of the model half in each mode, at the transistor run's own inputs."""
    inputs, _, modes, _ = transistor
    quiet = dict(parameters, noise_uvrms=0.0)
    write_parameters(folder / "params_quiet.txt", quiet)
    (folder / "gain_inputs.txt").write_text("".join(f"{vin:.9f} {int(mode)}\n" for vin, mode in zip(inputs, modes)))
    program = build(folder, "gain_bench", ["model/half.sv", "model/gain_bench.sv"])
    simulate_model(folder, program, "model_gain", [f"+params={folder / 'params_quiet.txt'}",
                   f"+errors={ROOT / 'tests/cases/errors_none.txt'}", f"+inputs={folder / 'gain_inputs.txt'}",
                   f"+residues={folder / 'gain_residues.txt'}"])
    rows = np.loadtxt(folder / "gain_residues.txt", ndmin=2)
    if rows.shape != (len(inputs), 4):
        raise BenchError("the model's gain run wrote the wrong number of residues")
    dac_codes = [codes.dac_code(int(count), bool(mode)) for mode, count in rows[:, 1:3]]
    errors = full.mode_gain_errors(rows[:, 0], dac_codes, rows[:, 1] == 1, rows[:, 3], parameters["vref_v"])
    return {name: gain for name, (gain, _) in errors.items()}


def trim_run(folder, program, name, parameters_path, errors_path):
    """Before-trim block, trim and after-trim block of the production sine with one error pattern."""
    record = folder / f"record_{name}.txt"
    values = simulate_model(folder, program, f"model_{name}", [
        f"+params={parameters_path}", f"+errors={ROOT / errors_path}", f"+input={folder / 'sine.txt'}",
        f"+record={record}", f"+before={SINE_POINTS}", f"+after={SINE_POINTS}", "+mode_a=0", "+mode_b=1"])
    phases = spectrum.read_record(record)
    column = spectrum.RECORD_COLUMNS.index("corrected_lsb")
    if any(phase not in phases or len(phases[phase]) != SINE_POINTS for phase in ("before", "after")):
        raise BenchError(f"the {name} record lacks a whole block before or after the trim")
    before, after = phases["before"][:, column], phases["after"][:, column]
    figures = {
        "sndr_before_db": spectrum.sndr_db(before, SINE_CYCLES), "sfdr_before_db": spectrum.sfdr_db(before, SINE_CYCLES),
        "sndr_db": spectrum.sndr_db(after, SINE_CYCLES), "sfdr_db": spectrum.sfdr_db(after, SINE_CYCLES),
        "trim_conversions": values["trim_conversions"], "trim_error": values["trim_error"],
        "trim_done": values["trim_done"], "clipped_words": values["clipped_words"],
    }
    return figures


def model_runs(folder, parameters, transistor_gains, transistor):
    """The model's gain against the transistors', then a trim and a sine with each error pattern."""
    figures = {}
    model_gains = model_gain_errors(folder, parameters, transistor)
    for name in ("plain", "shifted"):
        figures[f"model_gain_error_{name}_pct"] = 100 * model_gains[name]
    figures["gain_error_pct"] = max(100 * abs(model_gains[name] - transistor_gains[name]) for name in model_gains)

    samples = sine.sine(SINE_CYCLES, SINE_POINTS, SINE_DBFS)
    (folder / "sine.txt").write_text("".join(f"{value:.9f}\n" for value in samples))
    program = build(folder, "haysplit_model", [*MODEL_SOURCES, "model/haysplit_model.sv"])
    runs = {name: trim_run(folder, program, name, folder / "params.txt", path) for name, path in PATTERNS.items()}
    for name, run in runs.items():
        figures.update({f"{name}_{key}": value for key, value in run.items()})
    figures["sndr_db"] = min(run["sndr_db"] for run in runs.values())
    figures["sfdr_db"] = min(run["sfdr_db"] for run in runs.values())
    figures["sndr_before_db"] = min(run["sndr_before_db"] for run in runs.values())
    figures["sfdr_before_db"] = min(run["sfdr_before_db"] for run in runs.values())
    figures["trim_conversions"] = max(run["trim_conversions"] for run in runs.values())
    figures["clipped_words"] = max(run["clipped_words"] for run in runs.values())
    # a trim that ends in trim_error leaves the old coefficients, so its SNDR is no trim's
    if any(run["trim_error"] or not run["trim_done"] for run in runs.values()):
        figures["sndr_db"] = figures["sfdr_db"] = 0.0
    return figures


def write_parameters(path, parameters):
    lines = ["# block parameters of one corner, written by the model bench (haysplit.model_bench)"]
    for key, value in parameters.items():
        text = " ".join(f"{item:.6g}" for item in value) if isinstance(value, (list, tuple)) else f"{value:.6g}"
        lines.append(f"{key} {text}")
    Path(path).write_text("\n".join(lines) + "\n")


# The block runs share nothing but the netlist, so they go side by side, this many at once, each
# ngspice on one thread: the half's transient (about 3 minutes) beside the thresholds and the gain
# sweep (1.5 minutes each) beside the short ones. The CPU time is that of the runs one after the
# other; the wall time falls to that of the longest, about half.
BLOCK_RUNS_AT_ONCE = 3


def block_runs(corner):
    """The results of every block run of the corner, longest started first."""
    runs = {"half": transistor_half, "thresholds": thresholds, "gains": ota_gain, "caps": array_capacitors,
            "noise": noise, "offset": ota_offset, "loop": loop_time_constant}
    with ThreadPoolExecutor(BLOCK_RUNS_AT_ONCE) as pool:
        futures = {name: pool.submit(run, corner) for name, run in runs.items()}
        return {name: future.result() for name, future in futures.items()}


def block_parameters(corner):
    """Every block run of the corner, and the model's parameters taken from them."""
    figures = {}
    results = block_runs(corner)
    caps, gains, noise_values, offset = results["caps"], results["gains"], results["noise"], results["offset"]
    tau_ns, loop = results["loop"]
    plain, shifted = results["thresholds"]
    vref, transistor_gains, transistor = results["half"]
    ctot = noise_values["summing_node_ff"]
    parameters = {
        "vref_v": vref,
        "cf_ff": caps["cf"], "c1_ff": caps["c1"], "c2_ff": caps["c2"], "c3_ff": caps["c3"], "cq_ff": caps["cq"],
        "cp_ff": ctot - sum(caps.values()),
        "tau_ns": tau_ns, "amplify_ns": 40.0,
        "noise_uvrms": noise_values["half_uvrms"],
        "ota_sigma_mv": offset["ota_sigma_mv"],
        "gain_db": gains,
        "thresholds_plain_mv": plain,
        "thresholds_shifted_mv": shifted,
    }
    figures.update({f"transistor_gain_error_{name}_pct": 100 * value for name, value in transistor_gains.items()})
    figures.update(offset)
    figures["summing_node_ff"] = ctot
    figures["phase_margin_deg"] = loop["phase_margin_deg"]
    return parameters, figures, transistor_gains, transistor


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--blocks-only", action="store_true", help="stop after the block runs and the parameters")
    options = parser.parse_args(argv)
    try:
        corner = Corner.from_environment()
        folder = corner.folder
        parameters, figures, transistor_gains, transistor = block_parameters(corner)
        write_parameters(folder / "params.txt", parameters)
        if not options.blocks_only:
            figures.update(model_runs(folder, parameters, transistor_gains, transistor))
    except KeyError as missing:
        print(f"error: the model bench needs {missing} from signoff", file=sys.stderr)
        return 1
    except (BenchError, waveform.WaveformError, ValueError, OSError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for key, value in {**parameters, **figures}.items():
        if isinstance(value, list):
            for index, item in enumerate(value):
                print(f"{key}_{index} = {item:.6g}")
        else:
            print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""model: the real-number model against the transistors, at one corner.

Block simulations at the corner (benches/model/dc.sp: the signal path's DC transfer in track and
each trim bit's weight; benches/model/step.sp: the pedestal and its slope with the level, track
settling and memory from line steps at the opening) give the parameters of model/pam4_th_model.sv. The whole pam4_th then runs the
channel's PAM4 pattern on transistors with rst_n low, so th_cal holds the trim at mid-scale
(benches/model/top.sp), and the model runs the same pattern at the same trim. Printed: every
parameter, each level both ways, and level_err_mv, the largest difference of the four mean held
levels. Exits non-zero, printing no level_err_mv, when a run or a reading fails.
"""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
RUNNER = ROOT / "build" / "model" / "pam4_th_model.vvp"
LEVELS_SCRIPT = ROOT / "benches" / "pam4_levels.tcl"

TOP_LEVEL = 0.2  # PAM4 top level across the terminated pins, V
RESET_CODE = 128
BITS = 8

# Openings of the step deck: the switch opens at 15.2 ns + 10 ns * k, the hold is read 3 ns later.
FIRST_OPENING = 15.2e-9
PERIOD = 10e-9
READ_DELAY = 3e-9
TRACK_LEAD = 0.1e-9  # tracked value read this long before phi crosses half supply
ZERO, PLUS, STEP_UP, MINUS, STEP_DOWN = 1, 2, 3, 4, 5

PARAMETERS = ["buf_gain", "buf_k3", "buf_offset_mv", "track_settle"] + [f"dac_w{bit}_mv" for bit in range(BITS)] + [
    "pedestal_mv", "pedestal_slope", "memory", "follower_gain", "follower_offset_mv",
    "comp_threshold0_mv", "comp_threshold1_mv", "comp_noise_mv"]

ERROR_LINE = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                        r"Timestep too small|no such vector|is not a valid .* line|Undefined parameter|"
                        r"Unable to open|failed!|= +failed", re.M)
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class BenchError(Exception):
    pass


def number(text, where):
    if not NUMBER.match(text):
        raise BenchError(f"{where}: '{text}' is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise BenchError(f"{where}: '{text}' is not finite")
    return value


# SIMULATOR OUTPUT

def read_table(path, columns):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no table {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise BenchError(f"{path}: no data")
    names = lines[0]
    missing = [name for name in columns if name not in names]
    if missing:
        raise BenchError(f"{path}: no column {', '.join(missing)}")
    table = {name: [] for name in columns}
    for row, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise BenchError(f"{path}: line {row} has {len(fields)} fields, the header {len(names)}")
        for name in columns:
            table[name].append(number(fields[names.index(name)], f"{path} line {row}"))
    return table


def read_figures(text, names, source):
    """The last value printed as 'name = number' for each name; a missing or garbled one is an error."""
    figures = {}
    for name in names:
        found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text)
        if not found:
            raise BenchError(f"{source} printed no {name}")
        figures[name] = number(found[-1], f"{source}, {name}")
    return figures


def point(xs, ys, x, tolerance=1e-6):
    """y at the sweep point x, which must be one of the points."""
    best = min(range(len(xs)), key=lambda index: abs(xs[index] - x))
    if abs(xs[best] - x) > tolerance:
        raise BenchError(f"the sweep has no point at {x:g}")
    return ys[best]


def interpolate(times, values, time):
    if not times or time < times[0] or time > times[-1]:
        raise BenchError(f"time {time:g} lies outside the waveform")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= time:
            low = middle
        else:
            high = middle
    if times[high] == times[low]:
        return values[high]
    share = (time - times[low]) / (times[high] - times[low])
    return values[low] + share * (values[high] - values[low])


def falling_crossing(times, values, level, start, stop):
    for index in range(1, len(times)):
        if times[index] < start:
            continue
        if times[index - 1] > stop:
            break
        if values[index - 1] > level >= values[index]:
            share = (values[index - 1] - level) / (values[index - 1] - values[index])
            return times[index - 1] + share * (times[index] - times[index - 1])
    raise BenchError(f"no falling crossing of {level:g} between {start:g} and {stop:g}")


# BUFFER

def buffer_fit(pins, track):
    """buf_gain and buf_k3 of b(v) = gain*v*(1 - k3*v^2), through the odd part of the DC transfer
    at the two PAM4 amplitudes, so that the model meets the sweep exactly at the four levels."""
    inner, outer = TOP_LEVEL / 3, TOP_LEVEL
    odd_inner = (point(pins, track, inner) - point(pins, track, -inner)) / 2
    odd_outer = (point(pins, track, outer) - point(pins, track, -outer)) / 2
    if odd_inner == 0:
        raise BenchError("the buffer passes no signal")
    ratio = odd_outer / (3 * odd_inner)
    k3 = (1 - ratio) / ((9 - ratio) * inner ** 2)
    gain = odd_inner / (inner * (1 - k3 * inner ** 2))
    return gain, k3


def buffer(gain, k3, v):
    return gain * v * (1 - k3 * v * v)


# TRIM DAC

def dac_weights(ramp, track):
    """Each bit's weight from the bit ramp of the DC deck: at point j (0 to 7) bits 0 to j-1 are set
    on top of mid-scale, and at point 8 the MSB is cleared as well. Returns the weights and tp-tn
    at mid-scale."""
    levels = [point(ramp, track, index) for index in range(BITS + 1)]
    weights = [levels[bit + 1] - levels[bit] for bit in range(BITS - 1)]
    weights.append(levels[BITS - 1] - levels[BITS])
    return weights, levels[0]


def dac_output(weights, code):
    return sum((((code >> bit) & 1) - 0.5) * weight for bit, weight in enumerate(weights))


# FOLLOWER

def line_fit(xs, ys):
    count = len(xs)
    if count < 2:
        raise BenchError("a line needs two points")
    mean_x, mean_y = sum(xs) / count, sum(ys) / count
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0:
        raise BenchError("the sweep does not move")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    return slope, mean_y - slope * mean_x


# OPENINGS

def step_parameters(wave, vdd, gain, k3):
    """pedestal, pedestal_slope, track_settle and memory from the step deck's six openings; see
    benches/model/step.sp."""
    times, phi = wave["time"], wave["v(phi)"]
    openings = []
    for index in range(6):
        nominal = FIRST_OPENING + index * PERIOD
        opening = falling_crossing(times, phi, vdd / 2, nominal - 1e-9, nominal + 1e-9)
        openings.append({
            "track": interpolate(times, wave["track"], opening),
            "tracked": interpolate(times, wave["hold"], opening - TRACK_LEAD),
            "held": interpolate(times, wave["hold"], nominal + READ_DELAY),
            "out": interpolate(times, wave["out"], nominal + READ_DELAY)})

    # The pedestal is a line in the tracked value, through the openings at zero, +top and -top.
    tracked = [openings[index]["tracked"] for index in (ZERO, PLUS, MINUS)]
    pedestals = [openings[index]["held"] - openings[index]["tracked"] for index in (ZERO, PLUS, MINUS)]
    pedestal_slope, pedestal = line_fit(tracked, pedestals)
    step = buffer(gain, k3, TOP_LEVEL) - buffer(gain, k3, -TOP_LEVEL)
    if step == 0:
        raise BenchError("the buffer passes no step")

    # A step up is read against the steady top level, a step down against the steady bottom one.
    settle_up = (openings[PLUS]["track"] - openings[STEP_UP]["track"]) / step
    settle_down = (openings[MINUS]["track"] - openings[STEP_DOWN]["track"]) / -step
    track_settle = (settle_up + settle_down) / 2
    moved_up = (openings[STEP_UP]["held"] - openings[PLUS]["held"]) / step
    moved_down = (openings[STEP_DOWN]["held"] - openings[MINUS]["held"]) / -step
    # The settling's shortfall reaches the held value through the pedestal's slope as well.
    memory = (1 + pedestal_slope) * track_settle + (moved_up + moved_down) / 2
    return {"pedestal": pedestal, "pedestal_slope": pedestal_slope, "track_settle": track_settle,
            "memory": memory, "openings": openings}


# COMPARISON

def level_error(model, transistor):
    if len(model) != 4 or len(transistor) != 4:
        raise BenchError("four levels are needed on each side")
    return max(abs(a - b) for a, b in zip(model, transistor))


def parameters(line, trim, wave, vdd):
    pins = [x / 2 for x in line["v-sweep"]]  # nominal pin voltage: half the open-circuit level
    gain, k3 = buffer_fit(pins, line["track"])
    weights, mid_scale = dac_weights(trim["v-sweep"], trim["track"])
    buffer_offset = mid_scale - dac_output(weights, RESET_CODE)
    follower_gain, follower_offset = line_fit(line["hold"], line["out"])
    steps = step_parameters(wave, vdd, gain, k3)
    values = {"buf_gain": gain, "buf_k3": k3, "buf_offset_mv": 1e3 * buffer_offset, "track_settle": steps["track_settle"]}
    values |= {f"dac_w{bit}_mv": 1e3 * weight for bit, weight in enumerate(weights)}
    values |= {"pedestal_mv": 1e3 * steps["pedestal"], "pedestal_slope": steps["pedestal_slope"],
               "memory": steps["memory"],
               "follower_gain": follower_gain, "follower_offset_mv": 1e3 * follower_offset,
               "comp_threshold0_mv": 0.0, "comp_threshold1_mv": 0.0, "comp_noise_mv": 0.0}
    return values, steps


def write_parameters(path, values):
    lines = []
    for name in PARAMETERS:
        if name == "comp_threshold0_mv":
            lines.append("# The held levels do not use the comparator; offset_mc measures its thresholds in situ.")
        lines.append(f"{name} = {values[name]:.9g}")
    Path(path).write_text("\n".join(lines) + "\n")


# RUNS

def prepare(deck, folder, header, netlist, values=None):
    """Copy a deck into the run folder with its paths resolved. A project file that it includes is
    copied beside it too, and a co-simulation file is linked there, since ngspice lowers the case of
    a path in sim_args."""
    def resolve(text):
        return (text.replace("$SIGNOFF_HEADER", str(header)).replace("$SIGNOFF_NETLIST", str(netlist))
                .replace("$PDK_ROOT", environment("PDK_ROOT")).replace("$ROOT", str(ROOT)))

    def local_include(match):
        source = Path(resolve(match[1]))
        text = resolve(source.read_text())
        for index, target in enumerate(re.findall(r'sim_args\s*=\s*\[\s*"([^"]+)"', text)):
            link = folder / f"cosim{index}.vvp"
            link.unlink(missing_ok=True)
            link.symlink_to(target)
            text = text.replace(f'"{target}"', f'"./{link.name}"')
        copy = folder / source.name
        copy.write_text(text)
        return f".include {copy.name}"

    text = re.sub(r"(?m)^\.include\s+(\$ROOT/\S+)\s*$", local_include, (DECKS / deck).read_text())
    text = resolve(text)
    for name, value in (values or {}).items():
        text = text.replace(f"${name}", f"{value:.9g}")
    if re.search(r"\$[A-Z_]+", text):
        raise BenchError(f"{deck} names a value the bench does not fill in")
    target = folder / deck
    target.write_text(text)
    return target


def simulate(deck, folder, outputs):
    for name in outputs:
        (folder / name).unlink(missing_ok=True)
    log = folder / deck.with_suffix(".log").name
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise BenchError(f"ngspice exit code {done.returncode} on {deck.name}; see {log}")
    errors = [line.strip() for line in text.splitlines() if ERROR_LINE.search(line)]
    if errors:
        raise BenchError(f"{deck.name}: {errors[0]}; see {log}")
    for name in outputs:
        if not (folder / name).is_file():
            raise BenchError(f"{deck.name} wrote no {name}; see {log}")
    return text


def run_levels(script, samples):
    done = subprocess.run(["tclsh", str(script), str(samples)], capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"pam4_levels: {done.stderr.strip()}")
    return [read_figures(done.stdout, [f"level{index}_mv"], "pam4_levels")[f"level{index}_mv"] for index in range(4)]


def run_model(parameter_file):
    if not RUNNER.is_file():
        raise BenchError(f"no model runner {RUNNER}")
    done = subprocess.run(["vvp", "-n", str(RUNNER), f"+params={parameter_file}", "+mode=levels"],
                          capture_output=True, text=True)
    if done.returncode != 0 or re.search(r"(?im)^\s*(fatal|error)", done.stdout):
        raise BenchError(f"the model runner failed: {(done.stderr or done.stdout).strip()[-300:]}")
    figures = read_figures(done.stdout, [f"level{index}_mv" for index in range(4)], "the model runner")
    return [figures[f"level{index}_mv"] for index in range(4)]


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"${name} is not set")
    return value


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    header, netlist = Path(environment("SIGNOFF_HEADER")), Path(environment("SIGNOFF_NETLIST"))
    vdd = number(environment("SIGNOFF_VDD"), "$SIGNOFF_VDD")

    # BLOCK SIMULATIONS
    dc_log = simulate(prepare("dc.sp", folder, header, netlist), folder, ["line_sweep.txt", "trim_sweep.txt"])
    pin_cm = read_figures(dc_log, ["pin_cm_v"], "dc.sp")["pin_cm_v"]
    line = read_table(folder / "line_sweep.txt", ["v-sweep", "pin", "track", "hold", "out"])
    trim = read_table(folder / "trim_sweep.txt", ["v-sweep", "track"])
    simulate(prepare("step.sp", folder, header, netlist), folder, ["step_wave.txt"])
    wave = read_table(folder / "step_wave.txt", ["time", "v(phi)", "track", "hold", "out"])
    values, _ = parameters(line, trim, wave, vdd)

    # TRANSISTORS
    log = simulate(prepare("top.sp", folder, header, netlist, {"PIN_CM": pin_cm}), folder, ["held.txt"])
    code = read_figures(log, ["trim_code"], "top.sp")["trim_code"]
    if code != RESET_CODE:
        raise BenchError(f"the trim in force is {code:g}, not {RESET_CODE}")
    transistor = run_levels(LEVELS_SCRIPT, folder / "held.txt")

    # MODEL
    parameter_file = folder / "model_params.txt"
    write_parameters(parameter_file, values)
    model = run_model(parameter_file)

    for name in PARAMETERS:
        print(f"{name} = {values[name]:.6g}")
    print(f"pin_top_level_mv = {1e3 * point(line['v-sweep'], line['pin'], 2 * TOP_LEVEL):.6g}")
    for index in range(4):
        print(f"transistor_level{index}_mv = {transistor[index]:.4f}")
        print(f"model_level{index}_mv = {model[index]:.4f}")
    print(f"level_err_mv = {level_error(model, transistor):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)

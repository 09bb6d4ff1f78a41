#!/usr/bin/env python3
"""offset_mc: the calibration on transistors, then the real-number model fed with what it showed.

One mismatch sample per call (signoff sets SIGNOFF_SEED). One transistor run of the whole pam4_th
(benches/offset_mc.sp: reset, the two searches with the line idle) gives, in situ, the output that
each decision saw and the decision taken. From them:
  - each swap state's switching threshold: the middle of the closest pair of outputs decided
    either way in that search (real strobe time, output read where the residual is read);
  - the output against the code: out = offset + sum_i (bit_i - 1/2) w_i, least squares over the
    outputs of every trial and of the mid-scale hold before the searches, each weight pulled
    weakly towards the nominal weights scaled by a straight line's gain.
These go into the model (model/pam4_th_model.sv) with th_cal, which calibrates again and prints its
residual. Printed: residual_mv and precal_mv (model), transistor_residual_mv, residual_diff_mv
(|transistor output - model output| after calibration), cal_us, and the measured figures.
Exits non-zero, printing no model figure, when a run or a reading fails.
"""

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "offset_mc.sp")
TOP = os.path.join(ROOT, "spice", "pam4_th.spice")
MODEL = os.path.join(ROOT, "build", "model", "pam4_th_model.vvp")

# Nominal DAC: bit 0 is the half step (0.625 mV), bit i >= 1 weighs 0.625 x 2^i mV.
NOMINAL_W_MV = [0.625] + [0.625 * 2 ** i for i in range(1, 8)]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class Failure(Exception):
    pass


def figures(text):
    """'name = number' lines of a log; a name printed twice keeps its last value."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(" + NUMBER + r")\s*$", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def need(found, name, source):
    if name not in found:
        raise Failure(f"{source} printed no {name}")
    return found[name]


def read_decisions(path):
    """Rows 'search step code out_mv q'; both searches, seven steps each."""
    if not os.path.isfile(path):
        raise Failure(f"no decision file {path}")
    rows = []
    with open(path) as handle:
        for line in handle:
            line = line.strip()
            if not line or line.startswith("#"):
                continue
            fields = line.split()
            if len(fields) != 5 or not all(re.fullmatch(NUMBER, f) for f in fields):
                raise Failure(f"unparsed decision line: {line}")
            search, step, code, q = (int(float(fields[i])) for i in (0, 1, 2, 4))
            if search not in (1, 2) or not 1 <= step <= 7 or not 0 <= code <= 255 or q not in (0, 1):
                raise Failure(f"decision out of range: {line}")
            rows.append((search, step, code, float(fields[3]), q))
    for search in (1, 2):
        steps = sorted(r[1] for r in rows if r[0] == search)
        if steps != list(range(1, 8)):
            raise Failure(f"search {search} has steps {steps}, not 1 to 7")
    return rows


def threshold(rows, search):
    """Switching threshold of one search, in mV of outp - outn.

    Swap low (search 1): q = 1 says the output is above the threshold. Swap high (search 2): the
    inputs are exchanged and q = 1 says it is below. The threshold lies between the highest output
    decided low and the lowest decided high (decisions that cross, from noise, give the middle of
    their overlap); with no output on one side it is not bracketed."""
    above, below = [], []
    for s, _, _, out, q in rows:
        if s != search:
            continue
        high = q if search == 1 else 1 - q
        (above if high else below).append(out)
    if not above or not below:
        raise Failure(f"search {search} never decided both ways: the threshold is not bracketed")
    return (max(below) + min(above)) / 2.0


def nominal_dac_mv(code):
    """d(code) = sum_i (bit_i - 1/2) w_i of the nominal weights, in mV."""
    return sum((((code >> i) & 1) - 0.5) * w for i, w in enumerate(NOMINAL_W_MV))


def fit_line(points):
    """Least squares out = offset + gain x d_nom(code) over (code, out_mv) points."""
    if len(points) < 3:
        raise Failure("fewer than three outputs to fit")
    xs = [nominal_dac_mv(code) for code, _ in points]
    ys = [out for _, out in points]
    n = len(xs)
    mx, my = sum(xs) / n, sum(ys) / n
    sxx = sum((x - mx) ** 2 for x in xs)
    if sxx <= 0.0:
        raise Failure("every output was taken at one code: no DAC gain")
    gain = sum((x - mx) * (y - my) for x, y in zip(xs, ys)) / sxx
    offset = my - gain * mx
    rms = (sum((y - offset - gain * x) ** 2 for x, y in zip(xs, ys)) / n) ** 0.5
    return offset, gain, rms


def solve(matrix, vector):
    """Gaussian elimination with partial pivoting; a singular system is a failure."""
    n = len(vector)
    a = [row[:] + [vector[i]] for i, row in enumerate(matrix)]
    for col in range(n):
        pivot = max(range(col, n), key=lambda r: abs(a[r][col]))
        if abs(a[pivot][col]) < 1e-12:
            raise Failure("the DAC weights are not determined")
        a[col], a[pivot] = a[pivot], a[col]
        for r in range(n):
            if r != col:
                factor = a[r][col] / a[col][col]
                a[r] = [x - factor * y for x, y in zip(a[r], a[col])]
    return [a[i][n] / a[i][i] for i in range(n)]


def fit_weights(points, gain, prior=0.001):
    """Offset and the weight of each DAC bit from the outputs seen at the trial codes.

    out = offset + sum_i (bit_i - 1/2) w_i, least squares, with a weak pull (prior, against mV^2
    of output error) of each w_i towards gain x its nominal weight: a weight the trials fix follows
    them, including the units' mismatch at the carries; one they leave open keeps the line's."""
    columns = 9
    normal = [[0.0] * columns for _ in range(columns)]
    right = [0.0] * columns
    for code, out in points:
        row = [1.0] + [((code >> i) & 1) - 0.5 for i in range(8)]
        for i in range(columns):
            right[i] += row[i] * out
            for j in range(columns):
                normal[i][j] += row[i] * row[j]
    for i, w in enumerate(NOMINAL_W_MV):
        normal[i + 1][i + 1] += prior
        right[i + 1] += prior * gain * w
    solution = solve(normal, right)
    offset, weights = solution[0], solution[1:]
    errors = [out - offset - sum((((code >> i) & 1) - 0.5) * w for i, w in enumerate(weights))
              for code, out in points]
    rms = (sum(e * e for e in errors) / len(errors)) ** 0.5
    return offset, weights, rms


def model_parameters(offset_mv, weights_mv, threshold0_mv, threshold1_mv):
    """Parameter file of the model: the measured offset and DAC weights; the line is idle, so
    gain, compression, pedestal and memory leave nothing to add."""
    values = {
        "buf_gain": 1.0, "buf_k3": 0.0, "buf_offset_mv": offset_mv, "track_settle": 0.0,
        "pedestal_mv": 0.0, "pedestal_slope": 0.0, "memory": 0.0, "follower_gain": 1.0,
        "follower_offset_mv": 0.0,
        "comp_threshold0_mv": threshold0_mv, "comp_threshold1_mv": threshold1_mv,
        "comp_noise_mv": 0.0,
    }
    for i, w in enumerate(weights_mv):
        values[f"dac_w{i}_mv"] = w
    return "".join(f"{name} = {value:.6f}\n" for name, value in values.items())


def run(command, log, cwd):
    with open(log, "w") as handle:
        status = subprocess.run(command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT).returncode
    with open(log) as handle:
        text = handle.read()
    if status != 0:
        raise Failure(f"{command[0]} exited with {status}; see {log}")
    return text


def transistor_deck(work):
    """The deck with signoff's header and cell netlists, and the top level with its paths filled in."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise Failure("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    with open(TOP) as handle:
        top = handle.read()
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise Failure("PDK_ROOT must be set")
    top = top.replace("$ROOT", ROOT).replace("$PDK_ROOT", pdk)
    # ngspice lowers the case of a path in sim_args: the logic is linked into the run folder.
    for index, target in enumerate(re.findall(r'sim_args\s*=\s*\[\s*"([^"]+)"', top)):
        link = os.path.join(work, f"cosim{index}.vvp")
        if os.path.lexists(link):
            os.unlink(link)
        os.symlink(target, link)
        top = top.replace(f'"{target}"', f'"./cosim{index}.vvp"')
    with open(os.path.join(work, "pam4_th.spice"), "w") as handle:
        handle.write(top)
    with open(DECK) as handle:
        title, body = handle.read().split("\n", 1)
    body = body.replace(".include $ROOT/spice/pam4_th.spice", ".include pam4_th.spice")
    if "$ROOT" in body:
        raise Failure("the deck names $ROOT beyond the top level")
    deck = os.path.join(work, "run.sp")
    with open(deck, "w") as handle:
        handle.write(f"{title}\n.include {header}\n.include {netlist}\n{body}")
    return deck


def main():
    work = os.environ.get("SIGNOFF_DIR", os.getcwd())
    seed = os.environ.get("SIGNOFF_SEED", "1")
    try:
        deck = transistor_deck(work)
        log = run(["ngspice", "-b", deck], os.path.join(work, "run.log"), work)
        spice = figures(log)
        cal_us = need(spice, "cal_us", "the transistor run")
        final_out = need(spice, "final_out_mv", "the transistor run")
        precal_out = need(spice, "precal_out_mv", "the transistor run")
        rows = read_decisions(os.path.join(work, "decisions.txt"))
        threshold0 = threshold(rows, 1)
        threshold1 = threshold(rows, 2)
        points = [(128, precal_out)] + [(code, out) for _, _, code, out, _ in rows]
        _, gain, line_rms = fit_line(points)
        offset, weights, rms = fit_weights(points, gain)

        params = os.path.join(work, "model_params.txt")
        with open(params, "w") as handle:
            handle.write(model_parameters(offset, weights, threshold0, threshold1))
        if not os.path.isfile(MODEL):
            raise Failure(f"no model runner {MODEL} (make model)")
        text = run(["vvp", "-n", MODEL, f"+params={params}", "+mode=calibrate", f"+seed={seed}"],
                   os.path.join(work, "model.log"), work)
        model = figures(text)
        residual = need(model, "residual_mv", "the model")
        precal = need(model, "precal_mv", "the model")
        model_out = need(model, "final_out_mv", "the model")
        model_code = need(model, "trim_code", "the model")
        code = need(spice, "trim_code", "the transistor run")
    except Failure as failure:
        print(f"offset_mc: {failure}", file=sys.stderr)
        return 1

    print(f"cal_us = {cal_us:.6g}")
    print(f"threshold0_mv = {threshold0:.6g}")
    print(f"threshold1_mv = {threshold1:.6g}")
    print(f"swap_error_mv = {abs(threshold0 + threshold1):.6g}")
    mid = offset + sum((((128 >> i) & 1) - 0.5) * w for i, w in enumerate(weights))
    print(f"th_offset_mv = {mid:.6g}")
    print(f"dac_gain = {gain:.6g}")
    print(f"dac_line_rms_mv = {line_rms:.6g}")
    print(f"dac_fit_rms_mv = {rms:.6g}")
    print(f"transistor_code = {code:.0f}")
    print(f"model_code = {model_code:.0f}")
    print(f"transistor_residual_mv = {abs(final_out):.6g}")
    print(f"residual_mv = {residual:.6g}")
    print(f"precal_mv = {precal:.6g}")
    print(f"residual_diff_mv = {abs(final_out - model_out):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

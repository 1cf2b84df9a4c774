"""Lane bench: PRBS7 from the bench transmitter through the channel and the whole receiver."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from bench import measure, ngspice, training

ROOT = Path(__file__).resolve().parent.parent
UI = 78.125e-12
BIT_RATE = 1 / UI
CLOCK_PERIOD = 2 * UI
BITS = 246
START = 4 * UI

# A 2 ps step saves about 15% but stops with "timestep too small" at ff_cold.
STEP = 1e-12

# Cut whole word clocks from the channel's idle flight, so that the clock phase, the path split
# and the word boundary stay where they were against the data and the same bits are compared.
FLIGHT_CUT_UI = 48
CHANNEL = ROOT / "channel" / "channel.sp"

# transient progress on stderr, in steps of the stop time
PROGRESS_STEP = 0.05

TX_SWING = 0.8
TX_COMMON = 0.35
TX_EDGE = 15e-12
PAD = 150e-15
CLOCK_EDGE = 20e-12

# Settling after the channel's flight, and the decision-to-word latency of the demux
SETTLE_UI = 20
WORD_LATENCY_UI = 15

# Summer samples closer than this to the error threshold are not judged. The threshold comes
# from the characterised offset, trim and dlev steps of the corner, good to about 1 mV, and the
# sampling instant to about 2 ps, which moves a sample by at most a few mV on an edge.
E_GUARD = 0.010

CODES = {
    "ctle": ("ctle_code", 4, False),
    "fe": ("fe_offset", 6, True),
    "tap": ("dfe_tap", 6, False),
    "dlev": ("dlev", 6, False),
    "trde": ("trim_de", 6, True),
    "tree": ("trim_ee", 6, True),
    "trdo": ("trim_do", 6, True),
    "treo": ("trim_eo", 6, True),
}
WORD_ORDER = ["d0", "d4", "d1", "d5", "d2", "d6", "d3", "d7"]
PROBES = [
    "v(rxp)", "v(rxn)",
    "v(xlane.ck)", "v(xlane.ckb)",
    "v(xlane.xeven.sump)", "v(xlane.xeven.sumn)",
    "v(xlane.xodd.sump)", "v(xlane.xodd.sumn)",
    "v(xlane.qeven)", "v(xlane.qodd)",
    "v(d0)", "v(d1)", "v(d2)", "v(d3)", "v(d4)", "v(d5)", "v(d6)", "v(d7)",
    "v(e0)", "v(e1)", "v(clk_div)", "i(vsupply)",
]


def transmitter(bits, side):
    """PWL of one side of the bench transmitter, at zero differential until the first bit."""
    level = 0.25 * TX_SWING * side
    points = [(0.0, TX_COMMON)]
    previous = 0.0
    for index, bit in enumerate(bits):
        value = level if bit else -level
        if value != previous:
            edge = START + index * UI
            points.append((edge, TX_COMMON + previous))
            points.append((edge + TX_EDGE, TX_COMMON + value))
            previous = value
    lines = " ".join(f"{time:.4e} {volts:.4f}" for time, volts in points)
    return f"pwl({lines})"


def code_pins(codes):
    pins = []
    for prefix, (name, width, signed) in CODES.items():
        bits = measure.bits_of(codes[name], width, signed)
        pins += ["vdd" if bit else "0" for bit in bits]
    return pins


def line_delay(text):
    """Default delay of the channel's T lines, in seconds, from the .subckt line of channel.sp."""
    match = re.search(r"^\.subckt\s+channel\s[^\n]*\bline_delay=([0-9]+(?:\.[0-9]+)?)p\s*$",
                      text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise ngspice.SimulationError("channel netlist: no line_delay=...p default on its .subckt line")
    return float(match.group(1)) * 1e-12


def short_flight(text):
    """T line delay for the lane, the channel's own less FLIGHT_CUT_UI."""
    delay = line_delay(text) - FLIGHT_CUT_UI * UI
    if delay <= 0:
        raise ngspice.SimulationError(
            f"channel T lines of {line_delay(text) * 1e12:.2f} ps are shorter than the "
            f"{FLIGHT_CUT_UI} UI cut")
    return delay


def saved_vectors():
    """The probes as ngspice's save command names them; keeping only these cuts memory fivefold."""
    return [f"{probe[2:-1]}#branch" if probe.startswith("i(") else probe for probe in PROBES]


def deck(env, codes, bits, wire_scale):
    phase = codes["clock_phase_ps"] * 1e-12
    stop = START + BITS * UI
    flight = short_flight(CHANNEL.read_text())
    code = code_pins(codes)
    ctle, rest = code[:4], code[4:]
    cal = "vdd" if codes["cal_en"] else "0"
    lane = (
        ["rxp", "rxn", "ckp", "ckn", "iref", cal] + ctle + rest
        + [f"d{index}" for index in range(8)] + ["e0", "e1", "clk_div", "vdd", "0"]
    )
    half = CLOCK_PERIOD / 2 - CLOCK_EDGE
    wrapped = "\n+ ".join(" ".join(lane[index:index + 12]) for index in range(0, len(lane), 12))
    return f"""* rusona lane, {env['SIGNOFF_CORNER']}
{ngspice.header_lines(env, wire_scale)}.include {ROOT}/analog/ctle.sp
.include {ROOT}/analog/rx_path.sp
.include {ROOT}/analog/demux_1to4.sp
.include {ROOT}/analog/clk_div.sp
.include {ROOT}/analog/rx_lane.sp
.include {CHANNEL}

Vsupply vdd 0 {{vdd}}
Iref 0 iref 20u

* transmitter, 50 ohm per side, pads
Vtxp txsp 0 {transmitter(bits, +1)}
Vtxn txsn 0 {transmitter(bits, -1)}
Rtxp txsp txp 50
Rtxn txsn txn 50
Ctxp txp 0 {PAD}
Ctxn txn 0 {PAD}
Xchannel txp txn rxp rxn channel line_delay={flight:.5e}

* clocks, rail to rail behind 100 ohm
Vckp cksp 0 pulse(0 {{vdd}} {phase:.4e} {CLOCK_EDGE} {CLOCK_EDGE} {half:.4e} {CLOCK_PERIOD:.4e})
Vckn cksn 0 pulse({{vdd}} 0 {phase:.4e} {CLOCK_EDGE} {CLOCK_EDGE} {half:.4e} {CLOCK_PERIOD:.4e})
Rckp cksp ckp 100
Rckn cksn ckn 100

Xlane {wrapped}
+ rx_lane

* logic inputs
Cd0 d0 0 2f
Cd1 d1 0 2f
Cd2 d2 0 2f
Cd3 d3 0 2f
Cd4 d4 0 2f
Cd5 d5 0 2f
Cd6 d6 0 2f
Cd7 d7 0 2f
Ce0 e0 0 2f
Ce1 e1 0 2f
Cdiv clk_div 0 4f

.tran {STEP:.1e} {stop:.4e} 0 {STEP:.1e}
.control
set wr_singlescale
save {' '.join(saved_vectors())}
run
wrdata lane.txt {' '.join(PROBES)}
.endc
.end
"""


def say(message):
    print(f"lane: {message}", file=sys.stderr, flush=True)


REFERENCE = re.compile(r"Reference value\s*:\s*(\S*)")


def follow(lines, stop, report=say):
    """ngspice's output without its progress lines, reporting the simulated time every PROGRESS_STEP."""
    kept = []
    mark = 1
    for line in lines:
        for piece in line.rstrip("\n").split("\r"):
            match = REFERENCE.search(piece)
            if not match:
                kept.append(piece)
                if piece.startswith("Initial Transient Solution"):
                    report(f"operating point done, transient to {stop * 1e9:.2f} ns")
                continue
            try:
                now = float(match.group(1))
            except ValueError:
                raise ngspice.SimulationError(f"unreadable ngspice progress line {piece.strip()!r}") from None
            reached = int(now / stop / PROGRESS_STEP + 1e-6)
            if reached >= mark:
                report(f"transient at {now * 1e9:.2f} of {stop * 1e9:.2f} ns ({100 * now / stop:.0f}%)")
                mark = reached + 1
    return "\n".join(kept) + "\n"


def simulate(text, workdir, stop):
    """Run the deck as ngspice.run does, following the transient on stderr as it goes."""
    workdir.mkdir(parents=True, exist_ok=True)
    ngspice.write_spiceinit(workdir)
    (workdir / "lane.sp").write_text(text)
    log = workdir / "lane.log"
    with subprocess.Popen(
        ["ngspice", "-b", "lane.sp"],
        cwd=workdir,
        env=dict(os.environ, OMP_NUM_THREADS="1"),
        stdout=subprocess.PIPE,
        stderr=subprocess.STDOUT,
        text=True,
    ) as proc:
        try:
            output = follow(proc.stdout, stop)
        except ngspice.SimulationError:
            proc.kill()
            raise
        code = proc.wait()
    log.write_text(output)
    if code != 0:
        raise ngspice.SimulationError(f"lane: ngspice exit code {code}, see {log}")
    for line in output.splitlines():
        if ngspice.FATAL.search(line) and "warning" not in line.lower():
            raise ngspice.SimulationError(f"lane: {line.strip()} (see {log})")


def load(path, stop):
    if not path.is_file():
        raise ngspice.SimulationError(f"missing {path}")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != len(PROBES) + 1:
        raise ngspice.SimulationError(f"{path}: shape {data.shape}, expected {len(PROBES) + 1} columns")
    if not np.all(np.isfinite(data)):
        raise ngspice.SimulationError(f"{path}: NaN in the waveforms")
    time = data[:, 0]
    if time[-1] < stop - 2e-12:
        raise ngspice.SimulationError(f"run ended early at {time[-1]:.4e} s of {stop:.4e} s")
    return time, {name: data[:, index + 1] for index, name in enumerate(PROBES)}


def channel_delay(time, rx, bits):
    """Flight time from the transmitter to the pads, by correlation on a 1 ps grid."""
    grid = np.arange(0, time[-1], 1e-12)
    sent = np.zeros_like(grid)
    index = np.floor((grid - START) / UI).astype(int)
    valid = (index >= 0) & (index < len(bits))
    sent[valid] = np.where(np.asarray(bits)[index[valid]] > 0, 1.0, -1.0)
    received = np.interp(grid, time, rx)
    received -= received.mean()
    correlation = np.correlate(received, sent, mode="full")[len(grid) - 1:]
    return grid[int(np.argmax(correlation))]


def decisions(time, wave, vdd, edges):
    """The latch decision after each slicer clock edge, in time order."""
    return measure.sample_logic(time, wave, edges + 0.85 * UI, vdd)


def plot_eyes(path, time, summer, centres, title):
    """Both summer eyes folded over one UI around their sampling edges."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(1, 2, figsize=(7.5, 3.2), dpi=90, sharey=True)
    offsets = np.linspace(-0.5, 0.5, 81) * UI
    for axis, path_name in zip(axes, ("even", "odd")):
        for centre in centres[path_name]:
            trace = np.interp(centre + offsets, time, summer[path_name])
            axis.plot(offsets / UI, trace * 1e3, color="tab:blue", linewidth=0.5, alpha=0.4)
        axis.set_title(f"{path_name} summer")
        axis.set_xlabel("time from the slicer clock edge (UI)")
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("differential output (mV)")
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv not in ([], ["--model"]):
        raise ValueError(f"usage: python3 -m bench.lane [--model], not {' '.join(argv)}")
    model_only = argv == ["--model"]
    env = ngspice.signoff_env()
    workdir = Path(env["SIGNOFF_DIR"])
    vdd = env["vdd"]
    wire_scale = float(os.environ.get("LANE_WIRE_SCALE", "1"))
    bits = measure.prbs7(BITS)
    stop = START + BITS * UI

    # codes trained on the model of this corner, or hand-set ones when LANE_CODES names a file
    trained = training.trained_lane(workdir)
    training.report_model(trained)
    if model_only:
        return 0
    code_file = os.environ.get("LANE_CODES")
    if code_file:
        codes = measure.read_codes(code_file)
        phase = training.phase_steps_of(codes)
        source = f"hand-set codes from {code_file}"
    else:
        if trained["codes"] is None:
            raise ngspice.SimulationError(f"training ended in {trained['result'].status}, so the lane has no codes")
        codes = dict(trained["codes"], cal_en=0)
        phase = trained["phase_steps"]
        codes["clock_phase_ps"] = training.clock_phase_ps(phase)
        source = "codes trained on the model"
    if os.environ.get("LANE_TAP"):
        codes["dfe_tap"] = int(os.environ["LANE_TAP"])
        source += f", tap set to {codes['dfe_tap']}"
    (workdir / "lane_codes.txt").write_text(
        "".join(f"{name} = {int(round(value))}\n" for name, value in codes.items()))
    print(f"clock_phase_ps = {codes['clock_phase_ps']:.2f}")

    say(f"{env['SIGNOFF_CORNER']} corner, {source}, {BITS} UI of PRBS7 with "
        f"{FLIGHT_CUT_UI} UI cut from the channel's flight, {stop * 1e9:.2f} ns at {STEP * 1e12:g} ps steps")
    say("operating point")
    simulate(deck(env, codes, bits, wire_scale), workdir, stop)
    say("transient done, reading the waveforms")
    time, wave = load(workdir / "lane.txt", stop)

    # channel flight and the compared window; the cut part of the T lines is lossless and
    # matched, so it adds back exactly
    delay = channel_delay(time, wave["v(rxp)"] - wave["v(rxn)"], bits)
    settled = START + delay + SETTLE_UI * UI
    first_word = settled + WORD_LATENCY_UI * UI
    print(f"channel_delay_ui = {delay / UI + FLIGHT_CUT_UI:.3f}")

    # words at the rising edges of clk_div
    word_edges = measure.crossings(time, wave["v(clk_div)"], vdd / 2, "rise")
    word_edges = word_edges[(word_edges >= first_word) & (word_edges <= time[-1] - 2e-12)]
    if len(word_edges) == 0:
        raise ngspice.SimulationError("no clk_div edge in the compared window")
    sampled = {name: measure.sample_logic(time, wave[f"v({name})"], word_edges, vdd)
               for name in WORD_ORDER + ["e0", "e1"]}
    stream = np.array([[sampled[name][word] for name in WORD_ORDER]
                       for word in range(len(word_edges))]).ravel()
    lags = range(len(stream) - len(bits) + 1, 1)
    lag, errors, compared = measure.best_lag(bits, stream, lags)
    print(f"errors = {errors}")
    print(f"bits = {compared}")

    # slicer decisions, both paths interleaved in time
    clock_edges = {
        "even": measure.crossings(time, wave["v(xlane.ck)"], vdd / 2, "rise"),
        "odd": measure.crossings(time, wave["v(xlane.ckb)"], vdd / 2, "rise"),
    }
    judged = {path: edges[(edges >= settled) & (edges <= time[-1] - UI)]
              for path, edges in clock_edges.items()}
    order = np.argsort(np.concatenate([judged["even"], judged["odd"]]))
    latch = np.concatenate([
        decisions(time, wave["v(xlane.qeven)"], vdd, judged["even"]),
        decisions(time, wave["v(xlane.qodd)"], vdd, judged["odd"]),
    ])[order]
    slicer_lag, slicer_errors, _ = measure.best_lag(bits, latch, range(len(latch) - len(bits), 1))
    print(f"slicer_errors = {slicer_errors}")
    sent_index = np.empty(len(latch), dtype=int)
    sent_index[order] = np.arange(len(latch)) - slicer_lag

    # eyes at the summer outputs, each over its own path's bits
    eyes = {}
    summer = {}
    split = len(judged["even"])
    for path, indices in (("even", sent_index[:split]), ("odd", sent_index[split:])):
        summer[path] = wave[f"v(xlane.x{path}.sump)"] - wave[f"v(xlane.x{path}.sumn)"]
        inside = (indices >= 0) & (indices < len(bits))
        eyes[path] = measure.eye(time, summer[path], judged[path][inside], bits[indices[inside]], UI)
        print(f"eye_height_{path}_mv = {eyes[path][0] * 1e3:.2f}")
        print(f"eye_width_{path}_ui = {eyes[path][1]:.4f}")
    plot_eyes(workdir / "eye.png", time, summer, judged,
              f"lane bench, {env['SIGNOFF_CORNER']} corner, transistor schematic, "
              f"ctle {codes['ctle_code']}, tap {codes['dfe_tap']}")
    say(f"eye plot written to {workdir / 'eye.png'}")
    height, width = measure.worst_eye(eyes)
    print(f"eye_height_mv = {height * 1e3:.2f}")
    print(f"eye_width_ui = {width:.4f}")

    # the model's noiseless summer waveform on the same bits, phase and eye code
    say("model waveform on the same bits")
    model_params = trained["params"]
    (model_height, model_width), _, model_errors = training.model_eyes(
        trained["params_path"], codes, phase, bits, settled, workdir / "model_lane")
    print(f"model_eye_height_mv = {model_height * 1e3:.2f}")
    print(f"model_eye_width_ui = {model_width:.4f}")
    print(f"model_slicer_errors = {model_errors}")
    print(f"height_error_pct = {100 * abs(model_height - height) / height:.2f}")
    print(f"width_error_pct = {100 * abs(model_width - width) / width:.2f}")

    # trained data level against the summer's 1 dB compression level, both at the summer output
    level = model_params["dlev_step"] * codes["dlev"]
    limit, reached = training.compression_level(model_params)
    if not reached:
        say("the summer stays within 1 dB of its small-signal gain over all the front end can drive; "
            "its largest output measured stands for its compression level")
    print(f"data_level_mv = {level * 1e3:.2f}")
    print(f"summer_limit_mv = {limit * 1e3:.2f}")
    print(f"data_level_ratio = {level / limit:.3f}")

    # error samples: e0 belongs to d3, e1 to d7, each against its slicer's characterised threshold
    mismatches = 0
    checked = 0
    for error, path, position in (("e0", "even", WORD_ORDER.index("d3")),
                                  ("e1", "odd", WORD_ORDER.index("d7"))):
        threshold = training.error_threshold(model_params, codes, path)
        edges = judged[path]
        indices = sent_index[:split] if path == "even" else sent_index[split:]
        lookup = dict(zip(indices.tolist(), edges.tolist()))
        for word in range(len(word_edges)):
            sent = word * 8 + position - lag
            if sent not in lookup:
                continue
            level = float(np.interp(lookup[sent], time, summer[path]))
            if abs(level - threshold) < E_GUARD:
                continue
            checked += 1
            mismatches += int(sampled[error][word] != (level > threshold))
    print(f"e_checked = {checked}")
    print(f"e_mismatches = {mismatches}")

    # supply energy over the compared window
    if len(word_edges) < 2:
        raise ngspice.SimulationError("fewer than two words for the energy window")
    energy = measure.energy_pj(time, -wave["i(vsupply)"], vdd, word_edges[0], word_edges[-1], BIT_RATE)
    print(f"energy_pj = {energy:.4f}")
    print(f"power_mw = {energy * 1e-12 * BIT_RATE * 1e3:.3f}")
    say("done")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, training.TrainingError, ValueError, FileNotFoundError) as error:
        print(f"lane bench failed: {error}", file=sys.stderr)
        sys.exit(1)

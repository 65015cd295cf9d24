"""Model bench: block simulations, the transistor chain and the model's records"""

import argparse
import math
import os
import re
import subprocess
import sys
import time

import numpy as np

from measure import chain as chain_measure
from measure import nodeset
from measure.cascade import device_psd
from measure.rawfile import read_raw
from model import params, records
from model.blocks import (Block, cubic_from_levels, dbm_of_emf, emf_of_dbm, gain_db, iip3_amplitude,
                          phase_deg, slope_from_step)
from model.cascade import Chain

DECKS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "decks")
SUPPLY_STEP = 0.05
SMALL_DBM = -40.0
LARGE_DBM = -25.0
F_RF, F_LO, F_IF = 24e9, 16e9, 8e9
LO_EMF = emf_of_dbm(-5.0)

# record ends: the mixer's phase turns at TURN and is read again 1.5 ns later
TURN = 10e-9
NOMINAL_STOP = 11.5e-9
SHORT_STOP = 5e-9
LNA_STOP = 5e-9
WINDOW = 1e-9
IF_BUFFER_GROUP = re.compile(r"xif\.")
AGREEMENT_WARN_DB = 0.5
P1DB_SCAN_DBM = np.arange(-40.0, 0.01, 0.05)

# Steps of the cold-start transient that solves each operating point, tried in turn.
# The 1 ns step of the chain benches stopped with "timestep too small" at ss_hot 50 mV low.
OPTRAN_STEPS = ("1n", "0.5n", "0.25n")

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


class BenchError(RuntimeError):
    pass


def report(name, value):
    if not math.isfinite(value):
        raise BenchError(f"{name} is {value}")
    print(f"{name} = {value:.6g}", flush=True)


def progress(text):
    print(text, file=sys.stderr, flush=True)


class Simulator:
    """Writes decks from the templates and runs ngspice in the run folder."""

    def __init__(self, folder, header, netlist, root):
        self.folder, self.header, self.netlist, self.root = folder, header, netlist, root
        self.running = []

    def deck(self, name, values):
        with open(os.path.join(DECKS, f"{name}.sp")) as handle:
            text = handle.read()
        values = dict(values, HEADER=self.header, NETLIST=self.netlist, ROOT=self.root)
        for key, value in values.items():
            text = text.replace(f"@{key}@", str(value))
        left = re.findall(r"@[A-Z_]+@", text)
        if left:
            raise BenchError(f"deck {name}: no value for {', '.join(sorted(set(left)))}")
        path = os.path.join(self.folder, f"{name}.sp")
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def start(self, name, values, path=None):
        path = path or self.deck(name, values)
        log = open(os.path.join(self.folder, f"{name}.log"), "w")
        progress(f"model: ngspice {name}.sp")
        process = subprocess.Popen(["ngspice", "-b", path], cwd=self.folder, stdout=log,
                                   stderr=subprocess.STDOUT)
        self.running.append(process)
        return name, process, log, time.time()

    def stop(self):
        """End the simulations this bench started and that still run."""
        for process in self.running:
            if process.poll() is None:
                process.terminate()
                process.wait()

    def finish(self, job):
        name, process, log, started = job
        code = process.wait()
        log.close()
        self.running.remove(process)
        progress(f"model: {name}.sp ended with {code} after {time.time() - started:.0f} s")
        with open(os.path.join(self.folder, f"{name}.log")) as handle:
            text = handle.read()
        if code != 0:
            raise BenchError(f"{name}.sp: ngspice exit code {code}")
        figures = {}
        for line in text.splitlines():
            match = FIGURE.match(line)
            if match:
                figures[match.group(1)] = float(match.group(2))
        if figures.get(f"{name}_done") != 1:
            raise BenchError(f"{name}.sp did not reach its end; see {name}.log")
        return figures

    def run(self, name, values):
        return self.finish(self.start(name, values))

    def run_seeded(self, name, values):
        """Run a deck on Newton's operating point, seeded by its circuit's cold-start transient."""
        path = self.deck(name, values)
        with open(path) as handle:
            text = handle.read()
        title, rest = text.split("\n", 1)
        try:
            seed = nodeset.write_nodeset(nodeset.circuit_part(text), self.folder, name)
        except nodeset.NodesetError as error:
            raise BenchError(str(error)) from error
        with open(path, "w") as handle:
            handle.write(f"{title}\n.include {seed}\n{rest}")
        return self.finish(self.start(name, values, path))

    def run_started(self, name, values, records):
        """Run a deck whose records each start from optran, with a finer step where one fails."""
        for step in OPTRAN_STEPS:
            for raw in records:
                if os.path.exists(os.path.join(self.folder, raw)):
                    os.remove(os.path.join(self.folder, raw))
            try:
                figures = self.run(name, dict(values, OPTRAN_STEP=step))
            except BenchError as error:
                progress(f"model: {error} with an optran step of {step}")
                continue
            missing = [raw for raw, stop in records.items() if not self.complete(raw, stop)]
            if not missing:
                return figures
            progress(f"model: {name}.sp left {', '.join(missing)} unfinished with an optran step of {step}")
        raise BenchError(f"{name}.sp: no optran step in {OPTRAN_STEPS} finished every record")

    def complete(self, raw, stop):
        try:
            waves = read_raw(os.path.join(self.folder, raw))
        except (OSError, ValueError):
            return False
        return "time" in waves and waves["time"][-1] >= stop * (1 - 1e-6)


def need(figures, key):
    if key not in figures or not math.isfinite(figures[key]):
        raise BenchError(f"figure {key} was not printed")
    return figures[key]


def complex_figure(figures, key):
    return complex(need(figures, f"{key}_re"), need(figures, f"{key}_im"))


def record(folder, name, stop, core_node=chain_measure.CORE_NODE):
    """Waves of one transient, refused unless it ran to its end with the bias core on."""
    waves = read_raw(os.path.join(folder, name))
    if waves["time"][-1] < stop * (1 - 1e-6):
        raise BenchError(f"{name} stops at {waves['time'][-1]:.3e} s, not {stop:.3e} s")
    if core_node not in waves:
        raise BenchError(f"{name}: {core_node} not saved")
    if float(np.min(waves[core_node])) < chain_measure.CORE_MIN_V:
        raise BenchError(f"{name}: the bias core is off")
    return waves


def phasor(waves, plus, minus, frequency, end):
    value = waves[plus] - waves[minus] if minus else waves[plus]
    return chain_measure.phasor(waves["time"], value, frequency, periods=round(WINDOW * frequency), end=end)


def separate(rf_zero, if_zero, rf_quarter, if_quarter):
    """G1 and G2 from two drives: if = G1 rf + G2 conj(rf), solved exactly."""
    matrix = np.array([[rf_zero, np.conj(rf_zero)], [rf_quarter, np.conj(rf_quarter)]])
    if abs(np.linalg.det(matrix)) < 1e-3 * abs(rf_zero) ** 2:
        raise BenchError("the two RF phases do not part G1 from G2")
    wanted, image = np.linalg.solve(matrix, np.array([if_zero, if_quarter]))
    return complex(wanted), complex(image)


def static_blocks(simulator, vdd):
    figures = simulator.run_seeded("static", {"VDD": f"{vdd:.6g}"})
    lna_nominal, lna_lowered = complex_figure(figures, "lna_nom"), complex_figure(figures, "lna_low")
    if_nominal, if_lowered = complex_figure(figures, "if_nom"), complex_figure(figures, "if_low")
    waves = read_raw(os.path.join(simulator.folder, "static_noise.raw"), min_points=1)
    psd = device_psd(waves, "static_noise.raw")
    if_psd = sum(float(value[0]) for device, value in psd.items() if IF_BUFFER_GROUP.match(device))
    rest_psd = sum(float(value[0]) for device, value in psd.items() if not IF_BUFFER_GROUP.match(device))
    if if_psd <= 0 or rest_psd <= 0:
        raise BenchError("static_noise.raw: no IF buffer or mixer noise found")
    return {
        "lna_gain": lna_nominal,
        "lna_slope": slope_from_step(lna_nominal, lna_lowered, SUPPLY_STEP),
        "lna_noise": need(figures, "lna_inoise") ** 2,
        "if_gain": if_nominal,
        "if_slope": slope_from_step(if_nominal, if_lowered, SUPPLY_STEP),
        "if_output_psd": if_psd,
        "mixer_output_psd": rest_psd,
    }


def lna_cubic(folder):
    gains, sizes = [], []
    for tag in ("low", "high"):
        waves = record(folder, f"lna_{tag}.raw", LNA_STOP)
        source = phasor(waves, "v(rf_src)", None, F_RF, LNA_STOP)
        drive = phasor(waves, "v(xdut.rf_p)", "v(xdut.rf_n)", F_RF, LNA_STOP)
        gains.append(drive / source)
        sizes.append(abs(source))
    return cubic_from_levels(gains[0], sizes[0], gains[1], sizes[1])


def mixer_blocks(folder):
    core = "v(xbias.ptat)"
    nominal = record(folder, "mixer_nom.raw", NOMINAL_STOP, core)
    lowered = record(folder, "mixer_drop.raw", SHORT_STOP, core)
    high = record(folder, "mixer_high.raw", SHORT_STOP, core)

    def read(waves, end):
        return {
            "rf": phasor(waves, "v(rf_p)", "v(rf_n)", F_RF, end),
            "mix": phasor(waves, "v(mix_if_p)", "v(mix_if_n)", F_IF, end),
            "out": phasor(waves, "v(if_p)", "v(if_n)", F_IF, end),
            "lo": phasor(waves, "v(lo_p)", "v(lo_n)", F_LO, end),
            "lo_source": phasor(waves, "v(lo_src)", None, F_LO, end),
        }

    zero, quarter = read(nominal, TURN), read(nominal, NOMINAL_STOP)
    short, short_lowered, short_high = read(nominal, SHORT_STOP), read(lowered, SHORT_STOP), read(high, SHORT_STOP)
    wanted, image = separate(zero["rf"], zero["mix"], quarter["rf"], quarter["mix"])

    # compression and supply slope from records of equal length, so settling cancels
    mixer_short = short["mix"] / short["rf"]
    _, cubic = cubic_from_levels(mixer_short, abs(short["rf"]),
                                     short_high["mix"] / short_high["rf"], abs(short_high["rf"]))
    _, if_cubic = cubic_from_levels(short["out"] / short["mix"], abs(short["mix"]),
                                    short_high["out"] / short_high["mix"], abs(short_high["mix"]))
    lo_level = zero["lo"] / zero["lo_source"]
    return {
        "gain": wanted / (1 + cubic * abs(zero["rf"]) ** 2),
        "image": image,
        "cubic": cubic,
        "slope": slope_from_step(mixer_short, short_lowered["mix"] / short_lowered["rf"], SUPPLY_STEP),
        "drive_v": abs(zero["rf"]),
        "if_cubic": if_cubic,
        "if_transient_gain": zero["out"] / zero["mix"],
        "lo_level": lo_level,
        "lo_amplitude_v": abs(zero["lo"]),
        "lo_slope": slope_from_step(short["lo"] / short["lo_source"],
                                    short_lowered["lo"] / short_lowered["lo_source"], SUPPLY_STEP),
    }


def p1db_dbm(chain):
    """Input level at which the chain's conversion gain has fallen by 1 dB, from a level scan."""
    small = chain.transducer_db(SMALL_DBM)
    for dbm in P1DB_SCAN_DBM:
        if small - chain.transducer_db(dbm) >= 1.0:
            return float(dbm)
    return math.inf


def model_figures(model):
    """The model's own figures, from its blocks alone."""
    rows = records.two_tone(model)
    iip3, im3_slope, fundamental_slope = records.intercept(rows)
    slope = model.slope()
    change = 1 - slope * SUPPLY_STEP
    cg = model.transducer_db(SMALL_DBM)
    figures = {
        "image_dbc": gain_db(model.image() / model.gain()),
        "iip3_dbm": iip3,
        "iip3_cubic_dbm": dbm_of_emf(iip3_amplitude(model.cubic())),
        "im3_slope_db_per_db": im3_slope,
        "fundamental_slope_db_per_db": fundamental_slope,
        "compression_db": cg - model.transducer_db(LARGE_DBM),
    }
    p1db = p1db_dbm(model)
    if math.isfinite(p1db):
        figures["p1db_dbm"] = p1db
    figures.update({
        "ghost_dbc": records.ghost_dbc(model),
        "ghost_slope_dbc": records.ghost_from_slope(slope),
        "gain_shift_db": abs(gain_db(change)),
        "phase_shift_deg": phase_deg(change),
        "nf_db": model.noise_figure_db(),
    })
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--without-chain", action="store_true",
                        help="run the block decks and the model alone, without the transistor chain")
    arguments = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header and netlist):
        raise BenchError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not math.isfinite(vdd):
        raise BenchError("SIGNOFF_VDD is not set")
    corner = os.environ.get("SIGNOFF_CORNER", "")
    jobs = max(1, int(os.environ.get("MODEL_JOBS", "1")))
    simulator = Simulator(folder, header, netlist, os.getcwd())
    try:
        return figures(simulator, vdd, corner, jobs, not arguments.without_chain)
    finally:
        simulator.stop()


def figures(simulator, vdd, corner, jobs, with_chain=True):
    folder = simulator.folder
    small_emf, large_emf = emf_of_dbm(SMALL_DBM), emf_of_dbm(LARGE_DBM)

    # start the transistor chain beside the block benches when more than one job may run
    chain_job = simulator.start("chain", {}) if with_chain and jobs > 1 else None

    # LNA and IF buffer small-signal, then the LNA's compression
    static = static_blocks(simulator, vdd)
    lna_values = {"EMF_LOW": f"{small_emf:.9g}", "EMF_HIGH": f"{large_emf:.9g}", "LNA_STOP": f"{LNA_STOP:.6g}"}
    lna_records = {"lna_low.raw": LNA_STOP, "lna_high.raw": LNA_STOP}
    simulator.run_started("lna", lna_values, lna_records)

    # mixer with its LO buffer, driven as the LNA drives it at -40 and -25 dBm
    drive = abs(static["lna_gain"])
    simulator.run_started("mixer", {"GM_LOW": f"{drive * small_emf:.9g}", "GM_HIGH": f"{drive * large_emf:.9g}",
                                    "TURN": f"{TURN:.6g}", "NOM_STOP": f"{NOMINAL_STOP:.6g}",
                                    "SHORT_STOP": f"{SHORT_STOP:.6g}"},
                          {"mixer_nom.raw": NOMINAL_STOP, "mixer_drop.raw": SHORT_STOP, "mixer_high.raw": SHORT_STOP})
    mixer = mixer_blocks(folder)
    lna_small, lna_cubic_term = lna_cubic(folder)

    # transistor chain at -40 dBm
    transistors = None
    if with_chain:
        if chain_job is None:
            chain_job = simulator.start("chain", {})
        simulator.finish(chain_job)
        transistors = chain_measure.gains(folder, "low")

    # noise referred to each block's input
    if_gain = static["if_gain"]
    if_noise = static["if_output_psd"] / abs(if_gain) ** 2
    mixer_noise = static["mixer_output_psd"] / abs(if_gain) ** 2 / abs(mixer["gain"]) ** 2

    lna = Block("lna", static["lna_gain"], lna_cubic_term, static["lna_noise"], static["lna_slope"])
    mixer_block = Block("mixer", mixer["gain"], mixer["cubic"], mixer_noise, mixer["slope"], mixer["image"])
    if_block = Block("if_buffer", if_gain, mixer["if_cubic"], if_noise, static["if_slope"])
    built = Chain(lna, mixer_block, if_block)

    # write the parameters and run the model from the file alone
    path = os.path.join(folder, "blocks.json")
    run = {
        "corner": corner,
        "run_folder": folder,
        "vdd": vdd,
        "lo_amplitude_v": mixer["lo_amplitude_v"],
        "mixer_drive_v": mixer["drive_v"],
    }
    if transistors:
        run.update({"chain_cg_db": transistors["cg_db"], "chain_image_dbc": transistors["image_dbc"]})
    params.write(path, built, mixer["lo_level"], mixer["lo_slope"], run)
    model = params.load(path)

    cg = model.transducer_db(SMALL_DBM)
    report("cg_db", cg)
    if transistors:
        report("cg_chain_db", transistors["cg_db"])
        report("cg_error_db", abs(cg - transistors["cg_db"]))
        report("image_chain_dbc", transistors["image_dbc"])
        report("vce_max_v", chain_measure.hbt_vce(folder, transistors["runs"], os.getcwd(),
                                                  os.path.join(folder, "chain.sp")))
    for name, value in model_figures(model).items():
        report(name, value)
    for stage in model.stages:
        report(f"{stage.name}_gain_db", gain_db(stage.gain))
        report(f"{stage.name}_nf_db", 10 * math.log10(stage.noise_factor()))
    report("lna_transient_over_ac_db", gain_db(lna_small / static["lna_gain"]))
    report("if_buffer_transient_over_ac_db", gain_db(mixer["if_transient_gain"] / if_gain))
    report("lo_amplitude_v", mixer["lo_amplitude_v"])
    report("lo_slope_db_per_v", params.DB_PER_NEPER * mixer["lo_slope"].real)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, params.ParameterError, records.RecordError, ValueError, KeyError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)

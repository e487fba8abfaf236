import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import rerun  # noqa: E402
from measure import comparator, model, phase, waveform  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402

TARGETS = {0: 2.2, 1: 2.7}
# the step decks' load capacitance, and the tap's swing on each ramp of the comparator bench
LOAD_CAPACITANCE = 100e-12
LOAD = 200e-6
RAMP_SWING = 0.02
# the step decks: EN at 20 ns, 10 uA until the step at 200 ns, 200 uA for 1.3 us after it
STEP = 200e-9
# the pump deck's levels of VBOOT: the band's edges around the target, and one near the open-circuit voltage
BAND = (0.97, 1.03)
TOP = 2.7
# slices that run in each range, as circuits/wlpump.spice parks them
SLICES = {0: 4, 1: 5}
LIBRARY_NAME = "build/model/wlpump.so"
LIBRARY = ROOT / LIBRARY_NAME
SOURCE = ROOT / "model" / "wlpump.sv"
ERROR = re.compile(r"(?im)^.*\b(error|fatal)\b.*$")
# ngspice only warns where d_cosim cannot load its library, and runs on without the model
LOAD_FAILED = re.compile(r"(?im)^.*d_cosim.*\bfail.*$")
FIGURES = ("mean_v", "ripple_mv", "droop_mv", "duty_pct", "supply_ua")


class BenchError(Exception):
    pass


def library_problem(library, source):
    """Why the model library cannot be used, or None."""
    if not library.is_file():
        return f"the model library {LIBRARY_NAME} is missing; build it with make model"
    if library.stat().st_mtime < source.stat().st_mtime:
        return f"the model library {LIBRARY_NAME} is older than model/wlpump.sv; rebuild it with make model"
    return None


def with_params(text, params):
    """The deck with .param lines after its title and includes of the header and the cells."""
    lines = text.splitlines()
    settings = [f".param {name}={value}" for name, value in params.items()]
    return "\n".join(lines[:3] + settings + lines[3:]) + "\n"


def bench_text(name, header, netlist, params, settings=None):
    """The deck with params after its title and settings, which replace the deck's own, before its end."""
    path = ROOT / "benches" / f"{name}.sp"
    text = with_params(rerun.deck_for(path.read_text(), path, header, netlist), params)
    if settings:
        lines = text.splitlines()
        end = max(index for index, line in enumerate(lines) if line.strip().lower() == ".end")
        lines[end:end] = [f".param {name}={value}" for name, value in settings.items()]
        text = "\n".join(lines) + "\n"
    return text


def ngspice(folder, stem, text, environment=None):
    """Run one deck in its own folder; any error in the log fails the bench."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{stem}.sp").write_text(text)
    with open(folder / f"{stem}.log", "w") as output:
        done = subprocess.run(["ngspice", "-b", f"{stem}.sp"], cwd=folder, env=environment, stdout=output, stderr=subprocess.STDOUT)
    log = (folder / f"{stem}.log").read_text()
    found = ERROR.search(log) or LOAD_FAILED.search(log)
    if done.returncode != 0 or found:
        raise BenchError(f"{folder.name}/{stem}: ngspice exited with {done.returncode}"
                         + (f" and wrote '{found.group(0).strip()}'" if found else ""))
    return log


def ramp_slopes(static, pump, sel):
    """The tap's slopes while the pump runs at the target under 200 uA and while the load alone discharges VBOOT."""
    capacitance = static["capacitance"] + LOAD_CAPACITANCE
    drawn = LOAD + TARGETS[sel] / static["resistance"]
    return static["fast_ratio"] * (pump["target_a"] - drawn) / capacitance, static["ratio"] * drawn / capacitance


def comparator_figures(folder, header, netlist, vdd, slopes):
    """The comparator bench with its tap ramps at the given rising and falling slopes."""
    rising, falling = slopes
    if rising <= 0:
        raise BenchError(f"the pump gives less than the load at the target, so the tap would not rise ({rising:g} V/s)")
    ngspice(folder, "comparator", bench_text("comparator", header, netlist, {}, {
        "rise_ramp": f"{RAMP_SWING / rising:.6g}", "fall_ramp": f"{RAMP_SWING / falling:.6g}"}))
    record = waveform.load(folder / "comparator.txt", ["v(tap)", "v(run)", "v(en)", "v(nbias)", "i(vdd)"])
    return comparator.measure(comparator.load_sweep(folder / "sweep_up.txt"), comparator.load_sweep(folder / "sweep_down.txt"), record, vdd)


def phase_figures(folder, header, netlist, vdd):
    ngspice(folder, "phase", bench_text("phase", header, netlist, {}))
    return phase.figures(waveform.load(folder / "phase.txt", list(phase.COLUMNS)), vdd)


def static_figures(folder, header, netlist, sel):
    ngspice(folder, "static", bench_text("model_static", header, netlist, {"sel": sel, "target": TARGETS[sel]}))
    record = waveform.load(folder / "static.txt", ["vboot", "tap", "idivider", "icore"])
    return model.static_load(record["time"], record["vboot"], record["tap"], record["idivider"], record["icore"])


def pump_figures(folder, header, netlist, sel, vdd, period):
    levels = (BAND[0] * TARGETS[sel], BAND[1] * TARGETS[sel], TOP * vdd)
    ngspice(folder, "pump", bench_text("model_pump", header, netlist, {
        "sel": sel, "target": TARGETS[sel], "low": f"{levels[0]:.6g}", "high": f"{levels[1]:.6g}", "top": f"{levels[2]:.6g}"}))
    record = waveform.load(folder / "pump.txt", ["iboot", "idd", "run"])
    return model.pump_bench(record["time"], record["iboot"], record["idd"], record["run"], vdd, period, SLICES[sel], levels)


def transistor_step(folder, header, netlist, sel, vdd):
    """Figures of the transistor-level step deck."""
    folder.mkdir(parents=True, exist_ok=True)
    rerun.run_attempts(bench_text("model_step_transistors", header, netlist, {"sel": sel}), folder, [1, 0.83, 0.69])
    record = waveform.load(folder / "step.txt", ["vboot", "idd", "run"])
    return model.step_figures(record["time"], record["vboot"], record["idd"], record["run"], vdd, STEP)


def link_library(folder):
    """The model library where the subcircuit looks for it, build/model/wlpump.so under the run's folder."""
    library = folder / "build" / "model" / "wlpump.so"
    library.parent.mkdir(parents=True, exist_ok=True)
    library.unlink(missing_ok=True)
    library.symlink_to(LIBRARY)


def model_step(folder, header, netlist, parameter_file, static, sel, vdd):
    """Figures of the model's step deck."""
    link_library(folder)
    text = bench_text("model_step", header, netlist, {
        "sel": sel, "capacitance": f"{static['capacitance']:.6g}", "divider_resistance": f"{static['resistance']:.6g}"})
    ngspice(folder, "model", text, dict(os.environ, WLPUMP_PARAMETERS=str(parameter_file)))
    record = waveform.load(folder / "model.txt", ["vboot", "idd", "run"])
    return model.step_figures(record["time"], record["vboot"], record["idd"], record["run"], vdd, STEP)


def write_parameters(path, values):
    path.write_text("".join(f"{name} {value:.9g}\n" for name, value in values.items()))


def parameters(figures, vdd, vref):
    """The model's parameter file, in SI units, from the block figures of this corner."""
    comparator_figures, phase_figures = figures["comparator1"], figures["phase"]
    values = {
        "supply_v": vdd,
        "trip_up_v": vref + comparator_figures["trip_up_mv"] * 1e-3,
        "trip_down_v": vref + comparator_figures["trip_down_mv"] * 1e-3,
        "ring_frequency_hz": phase_figures["freq_mhz"] * 1e6,
        # idle currents of the comparator, from its bench, and of the ring, phase generators and core between bursts,
        # from the pump bench with SEL high; with SEL low the parked slice's supply still decays there from the burst
        "supply_idle_a": comparator_figures["idle_ua"] * 1e-6 + figures["pump1"]["supply_idle"],
    }
    for sel in (0, 1):
        static, pump = figures[f"static{sel}"], figures[f"pump{sel}"]
        values[f"divider_ratio_sel{sel}"] = static["ratio"]
        # the comparator bench names its delays by the tap's ramp, the model by RUN's edge
        values[f"delay_rise_s_sel{sel}"] = figures[f"comparator{sel}"]["delay_fall_ns"] * 1e-9
        values[f"delay_fall_s_sel{sel}"] = figures[f"comparator{sel}"]["delay_rise_ns"] * 1e-9
        for name in ("fast_ratio", "fast_time", "slow_ratio", "slow_time"):
            values[f"divider_{name}{'_s' if name.endswith('time') else ''}_sel{sel}"] = static[name]
        for name in ("low_v", "low_a", "high_v", "high_a", "open_v"):
            values[f"pump_{name}_sel{sel}"] = pump[name]
        values[f"ring_start_s_sel{sel}"] = pump["start"]
        values[f"freeze_s_sel{sel}"] = pump["freeze"]
        # the comparator's first stage draws more while RUN is high, which the model counts while the pump delivers
        values[f"supply_running_a_sel{sel}"] = pump["supply_running"] + (comparator_figures["run_ua"] - comparator_figures["idle_ua"]) * 1e-6
        values[f"supply_gain_sel{sel}"] = pump["supply_gain"]
        values[f"slices_sel{sel}"] = SLICES[sel]
    return values


def differences(models, transistors):
    """The model's figures against the transistors', the worst of the two ranges for each."""
    worst = {}
    for name, scale, key in (("mean_v", 1e3, "vboot_diff_mv"), ("ripple_mv", 1, "ripple_diff_mv"),
                             ("droop_mv", 1, "droop_diff_mv"), ("duty_pct", 1, "duty_diff_pts")):
        worst[key] = max(abs(models[sel][name] - transistors[sel][name]) * scale for sel in (0, 1))
    worst["supply_diff_pct"] = max(abs(models[sel]["supply_ua"] / transistors[sel]["supply_ua"] - 1) * 100 for sel in (0, 1))
    return worst


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd, vref = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VREF"])
    except (KeyError, ValueError) as missing:
        print(f"model: {missing} is not set or not a number", file=sys.stderr)
        return 2
    problem = library_problem(LIBRARY, SOURCE)
    if problem:
        print(f"model: {problem}", file=sys.stderr)
        return 1
    try:
        with ThreadPoolExecutor(max_workers=2) as transistor_pool, ThreadPoolExecutor(max_workers=2) as pump_pool:
            transistors = {sel: transistor_pool.submit(transistor_step, folder / f"transistors_sel{sel}", header, netlist, sel, vdd)
                           for sel in (0, 1)}
            figures = {"phase": phase_figures(folder / "phase", header, netlist, vdd)}
            period = 1e-6 / figures["phase"]["freq_mhz"]
            pumps = {sel: pump_pool.submit(pump_figures, folder / f"pump_sel{sel}", header, netlist, sel, vdd, period) for sel in (0, 1)}
            for sel in (0, 1):
                figures[f"static{sel}"] = static_figures(folder / f"static_sel{sel}", header, netlist, sel)
            for sel in (0, 1):
                figures[f"pump{sel}"] = pumps[sel].result()
            # the comparator's delays at the tap's slopes in each range
            comparators = {sel: pump_pool.submit(comparator_figures, folder / f"comparator_sel{sel}", header, netlist, vdd,
                                                 ramp_slopes(figures[f"static{sel}"], figures[f"pump{sel}"], sel)) for sel in (0, 1)}
            for sel in (0, 1):
                figures[f"comparator{sel}"] = comparators[sel].result()
            values = parameters(figures, vdd, vref)
            write_parameters(folder / "wlpump.params", values)
            # the subcircuit's own parameters, for decks that run the model outside this bench
            write_parameters(folder / "instance.params", {
                f"{name}_sel{sel}": figures[f"static{sel}"][key]
                for sel in (0, 1) for name, key in (("capacitance", "capacitance"), ("divider_resistance", "resistance"))})
            models = {sel: model_step(folder / f"model_sel{sel}", header, netlist, folder / "wlpump.params", figures[f"static{sel}"], sel, vdd)
                      for sel in (0, 1)}
            steps = {sel: transistors[sel].result() for sel in (0, 1)}
    except (BenchError, MeasureError, rerun.RunError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    result = {}
    for sel in (0, 1):
        for name in FIGURES:
            result[f"model_sel{sel}_{name}"] = models[sel][name]
            result[f"transistors_sel{sel}_{name}"] = steps[sel][name]
        result[f"model_cycles_sel{sel}"] = models[sel]["cycles"]
        result[f"transistor_cycles_sel{sel}"] = steps[sel]["cycles"]
    result.update(differences(models, steps))
    # the figures of each range, for the records' table of agreement
    write_parameters(folder / "figures.txt", {name: value for name, value in result.items() if name.startswith(("model_sel", "transistors_sel"))})
    for name, value in values.items():
        result[f"parameter_{name}"] = value
    waveform.report(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())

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
LOAD = 200e-6
# the transistor run of the regulate deck: 0.3 us to settle from 1 % under the target, then whole burst cycles
SETTLE = 0.3e-6
# the model run lasts 20 us; its first 2 us settle from the initial condition
MODEL_SETTLE = 2e-6
# slices that run in each range, as circuits/wlpump.spice parks them
SLICES = {0: 4, 1: 5}
ERROR = re.compile(r"(?im)^.*\b(error|fatal)\b.*$")


class BenchError(Exception):
    pass


def with_params(text, params):
    """The deck with .param lines after its title and includes of the header and the cells."""
    lines = text.splitlines()
    settings = [f".param {name}={value}" for name, value in params.items()]
    return "\n".join(lines[:3] + settings + lines[3:]) + "\n"


def bench_text(name, header, netlist, params):
    path = ROOT / "benches" / f"{name}.sp"
    return with_params(rerun.deck_for(path.read_text(), path, header, netlist), params)


def ngspice(folder, stem, text, environment=None):
    """Run one deck in its own folder; any error in the log fails the bench."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{stem}.sp").write_text(text)
    with open(folder / f"{stem}.log", "w") as output:
        done = subprocess.run(["ngspice", "-b", f"{stem}.sp"], cwd=folder, env=environment, stdout=output, stderr=subprocess.STDOUT)
    log = (folder / f"{stem}.log").read_text()
    found = ERROR.search(log)
    if done.returncode != 0 or found:
        raise BenchError(f"{folder.name}/{stem}: ngspice exited with {done.returncode}"
                         + (f" and wrote '{found.group(0).strip()}'" if found else ""))
    return log


def comparator_figures(folder, header, netlist, vdd):
    ngspice(folder, "comparator", bench_text("comparator", header, netlist, {}))
    record = waveform.load(folder / "comparator.txt", ["v(tap)", "v(run)", "v(en)", "v(nbias)", "i(vdd)"])
    return comparator.measure(comparator.load_sweep(folder / "sweep_up.txt"), comparator.load_sweep(folder / "sweep_down.txt"), record, vdd)


def phase_figures(folder, header, netlist, vdd):
    ngspice(folder, "phase", bench_text("phase", header, netlist, {}))
    return phase.figures(waveform.load(folder / "phase.txt", list(phase.COLUMNS)), vdd)


def static_figures(folder, header, netlist, sel):
    ngspice(folder, "static", bench_text("model_static", header, netlist, {"sel": sel, "target": TARGETS[sel]}))
    record = waveform.load(folder / "static.txt", ["vboot", "tap", "idivider", "icore"])
    return model.static_load(record["time"], record["vboot"], record["tap"], record["idivider"], record["icore"])


def pump_figures(folder, header, netlist, sel, period):
    ngspice(folder, "pump", bench_text("model_pump", header, netlist, {"sel": sel, "target": TARGETS[sel], "period": f"{period:.6g}"}))
    record = waveform.load(folder / "pump.txt", ["vboot", "iboot", "idd"])
    return model.pump_line(record["time"], record["vboot"], record["iboot"], record["idd"], period)


def transistor_mean(folder, header, netlist, sel, vdd):
    """Mean VBOOT of the transistor-level regulate deck at 200 uA over its whole burst cycles."""
    folder.mkdir(parents=True, exist_ok=True)
    text = bench_text("regulate", header, netlist, {"sel": sel, "iload": LOAD})
    rerun.run_attempts(text, folder, [1, 0.83, 0.69])
    record = waveform.load(folder / "regulate.txt", ["vboot", "idd", "run"])
    return model.cycle_mean(record["time"], record["vboot"], record["run"], vdd, SETTLE)


def link_library(folder):
    """The model library where the subcircuit looks for it, build/model/wlpump.so under the run's folder."""
    library = folder / "build" / "model" / "wlpump.so"
    library.parent.mkdir(parents=True, exist_ok=True)
    library.unlink(missing_ok=True)
    library.symlink_to(ROOT / "build" / "model" / "wlpump.so")


def model_mean(folder, header, netlist, parameter_file, static, sel, vdd):
    """Mean VBOOT of the model at 200 uA over its whole burst cycles."""
    link_library(folder)
    text = bench_text("model_regulate", header, netlist, {
        "sel": sel, "iload": LOAD, "capacitance": f"{static['capacitance']:.6g}", "divider_resistance": f"{static['resistance']:.6g}"})
    ngspice(folder, "model", text, dict(os.environ, WLPUMP_PARAMETERS=str(parameter_file)))
    record = waveform.load(folder / "model.txt", ["vboot", "idd", "run"])
    return model.cycle_mean(record["time"], record["vboot"], record["run"], vdd, MODEL_SETTLE)


def write_parameters(path, values):
    path.write_text("".join(f"{name} {value:.9g}\n" for name, value in values.items()))


def parameters(figures, vdd, vref):
    """The model's parameter file, in SI units, from the block figures of this corner."""
    comparator_figures, phase_figures = figures["comparator"], figures["phase"]
    values = {
        "supply_v": vdd,
        "trip_up_v": vref + comparator_figures["trip_up_mv"] * 1e-3,
        "trip_down_v": vref + comparator_figures["trip_down_mv"] * 1e-3,
        # the comparator bench names its delays by the tap's ramp, the model by RUN's edge
        "delay_rise_s": comparator_figures["delay_fall_ns"] * 1e-9,
        "delay_fall_s": comparator_figures["delay_rise_ns"] * 1e-9,
        "ring_frequency_hz": phase_figures["freq_mhz"] * 1e6,
        "ring_start_s": phase_figures["restart_first_ns"] * 1e-9,
        "freeze_s": phase_figures["freeze_ns"] * 1e-9,
        "supply_idle_a": (comparator_figures["idle_ua"] + phase_figures["leak_block_ua"]) * 1e-6,
    }
    for sel in (0, 1):
        static, pump = figures[f"static{sel}"], figures[f"pump{sel}"]
        values[f"divider_ratio_sel{sel}"] = static["ratio"]
        values[f"pump_open_v_sel{sel}"] = pump["open_v"]
        values[f"pump_resistance_sel{sel}"] = pump["resistance"]
        values[f"supply_running_a_sel{sel}"] = pump["supply_running"] + (comparator_figures["run_ua"] - comparator_figures["idle_ua"]) * 1e-6
        values[f"supply_gain_sel{sel}"] = pump["supply_gain"]
        values[f"slices_sel{sel}"] = SLICES[sel]
    return values


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd, vref = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VREF"])
    except (KeyError, ValueError) as missing:
        print(f"model: {missing} is not set or not a number", file=sys.stderr)
        return 2
    try:
        with ThreadPoolExecutor(max_workers=2) as pool:
            transistors = {sel: pool.submit(transistor_mean, folder / f"transistors_sel{sel}", header, netlist, sel, vdd) for sel in (0, 1)}
            figures = {
                "comparator": comparator_figures(folder / "comparator", header, netlist, vdd),
                "phase": phase_figures(folder / "phase", header, netlist, vdd),
            }
            period = 1e-6 / figures["phase"]["freq_mhz"]
            for sel in (0, 1):
                figures[f"static{sel}"] = static_figures(folder / f"static_sel{sel}", header, netlist, sel)
                figures[f"pump{sel}"] = pump_figures(folder / f"pump_sel{sel}", header, netlist, sel, period)
            values = parameters(figures, vdd, vref)
            write_parameters(folder / "wlpump.params", values)
            # the subcircuit's own parameters, for decks that run the model outside this bench
            write_parameters(folder / "instance.params", {
                f"{name}_sel{sel}": figures[f"static{sel}"][key]
                for sel in (0, 1) for name, key in (("capacitance", "capacitance"), ("divider_resistance", "resistance"))})
            models = {sel: model_mean(folder / f"model_sel{sel}", header, netlist, folder / "wlpump.params", figures[f"static{sel}"], sel, vdd)
                      for sel in (0, 1)}
            means = {sel: transistors[sel].result() for sel in (0, 1)}
    except (BenchError, MeasureError, rerun.RunError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    result = {}
    for sel in (0, 1):
        result[f"model_sel{sel}_v"] = models[sel][0]
        result[f"transistors_sel{sel}_v"] = means[sel][0]
        result[f"model_cycles_sel{sel}"] = models[sel][1]
        result[f"transistor_cycles_sel{sel}"] = means[sel][1]
    result["vboot_diff_mv"] = max(abs(models[sel][0] - means[sel][0]) for sel in (0, 1)) * 1e3
    for name, value in values.items():
        result[f"parameter_{name}"] = value
    waveform.report(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())

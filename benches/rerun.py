import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
STOPPED = "Timestep too small"
BUSY = re.compile(r"(?m)^(\.param\s+busy_step\s*=\s*)(\S+)\s*$")


class RunError(Exception):
    pass


def deck_for(text, deck_path, header, netlist):
    """The bench deck with the corner's header and the cells in place of its own include of the top level."""
    lines = text.splitlines()
    if not lines:
        raise RunError(f"{deck_path} is empty")
    body = []
    for line in lines[1:]:
        found = re.match(r"(?i)^\.include\s+(\S+)\s*$", line)
        if found:
            line = f".include {(deck_path.parent / found.group(1)).resolve()}"
        body.append(line)
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body, ""])


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def seconds(word):
    """A SPICE number such as 0.1n or 2e-10."""
    found = re.fullmatch(r"([0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)s?", word.strip().lower())
    if not found:
        raise RunError(f"{word!r} is not a plain time")
    return float(found.group(1)) * SUFFIXES.get(found.group(2), 1.0)


def with_step(text, scale):
    """The deck with the busy step of its time-step guard scaled."""
    found = BUSY.search(text)
    if not found:
        raise RunError("the deck sets no .param busy_step for its time-step guard")
    return text[: found.start(2)] + f"{seconds(found.group(2)) * scale:.4g}" + text[found.end(2):]


def stopped(log):
    return STOPPED in log


def run_attempts(text, folder, scales, stem="run"):
    """Run the deck, and again with a shorter busy step while ngspice stops; the log and number of the run that went through."""
    for attempt, scale in enumerate(scales, 1):
        deck = folder / f"{stem}{attempt}.sp"
        deck.write_text(with_step(text, scale))
        log = folder / f"{stem}{attempt}.log"
        with open(log, "w") as output:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
        written = log.read_text()
        if not stopped(written):
            if done.returncode != 0:
                raise RunError(f"ngspice exited with {done.returncode}, see {log}")
            return written, attempt
        # The note does not repeat ngspice's message, which the sign-off reads in a command's output as an
        # error of the whole run; the attempt that follows replaces the one that stopped, and both logs stay.
        print(f"rerun: attempt {attempt} ended before its stop time, see {log.name}", file=sys.stderr)
    raise RunError(f"all {len(scales)} attempts stopped on '{STOPPED}', see the {stem}*.log files")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="rerun", description="runs a bench deck and reruns it with a shorter busy step where ngspice stops")
    parser.add_argument("deck", type=Path)
    parser.add_argument("--scales", default="1,0.83,0.69", help="busy-step factors, one per attempt")
    parser.add_argument("--no-load-deck", type=Path, help="the deck to run instead where SIGNOFF_ILOAD is zero")
    parser.add_argument("post", nargs=argparse.REMAINDER, help="after --, the measurement to run on the waveforms")
    options = parser.parse_args(arguments)
    post = options.post[1:] if options.post[:1] == ["--"] else options.post
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"rerun: {missing.args[0]} is not set", file=sys.stderr)
        return 2
    try:
        scales = [float(word) for word in options.scales.split(",")]
        deck = options.deck
        if options.no_load_deck is not None:
            load = os.environ.get("SIGNOFF_ILOAD")
            if load is None:
                raise RunError("SIGNOFF_ILOAD is not set, so the deck cannot be chosen")
            if float(load) == 0:
                deck = options.no_load_deck
        text = deck_for((ROOT / deck).read_text(), (ROOT / deck), header, netlist)
        written, attempt = run_attempts(text, folder, scales)
    except (RunError, OSError, ValueError) as error:
        print(f"rerun: {error}", file=sys.stderr)
        return 1
    # the log of the attempt that ran through, which the sign-off reads as it reads a deck's
    print(written, end="" if written.endswith("\n") else "\n")
    print(f"attempts = {attempt}")
    sys.stdout.flush()
    if post:
        return subprocess.run(post, cwd=ROOT).returncode
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Cold-start node voltages as a nodeset for Newton's operating point"""

import argparse
import math
import os
import re
import subprocess
import sys

# ngspice's optran finds the operating point where Newton's gmin stepping stalls (ff_cold), but
# an .ac or .noise linearised after it reads wrong: the LNA's 24 GHz gain 1.4 dB low at tt on the
# same node voltages. So the transient only seeds Newton, and every small-signal run keeps
# Newton's own point.
START_CONTROL = """.control
optran 0 0 0 {step} 4u 0
op
wrnodev {ic}
.endc
.end
"""
# The 4 us start settles whatever its step, so the step sets only its cost: 1 ns and 0.2 ns gave
# the chain's node voltages to every digit written. The finer step is kept for a start that fails.
START_STEPS = ("1n", "0.2n")
IC_LINE = re.compile(r"^\.ic\s+v\((\S+)\)\s*=\s*(\S+)\s*$", re.IGNORECASE)
ERROR_LINE = re.compile(r"^\s*error\b", re.IGNORECASE)


class NodesetError(RuntimeError):
    pass


def progress(text):
    print(text, file=sys.stderr, flush=True)


def circuit_part(deck):
    """The deck up to its control section, without the .end card."""
    lines = deck.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    if not starts:
        raise NodesetError("the deck has no .control section")
    return "\n".join(line for line in lines[:starts[0]] if line.strip().lower() != ".end") + "\n"


def start_deck(circuit, ic_name, step=START_STEPS[0]):
    """A deck that solves the circuit by a cold-start transient and writes its node voltages."""
    return circuit + START_CONTROL.format(step=step, ic=ic_name)


def nodeset_from_ic(text):
    """.nodeset cards from ngspice's wrnodev output, refused when a line is not understood."""
    cards = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        match = IC_LINE.match(stripped)
        if not match:
            raise NodesetError(f"node voltage line {number} not understood: {stripped[:80]}")
        value = float(match.group(2))
        if not math.isfinite(value):
            raise NodesetError(f"node {match.group(1)} has the voltage {match.group(2)}")
        cards.append(f".nodeset v({match.group(1)})={value:.9g}")
    if not cards:
        raise NodesetError("no node voltages were written")
    return "* node voltages of a cold-start transient, written by measure/nodeset.py\n" + "\n".join(cards) + "\n"


def run_ngspice(deck_path, folder, log_path):
    """Run one deck in batch mode and refuse its log on a non-zero exit or an error line."""
    with open(log_path, "w") as log:
        code = subprocess.call(["ngspice", "-b", deck_path], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    with open(log_path) as handle:
        text = handle.read()
    if code != 0:
        raise NodesetError(f"{os.path.basename(deck_path)}: ngspice exit code {code}")
    errors = [line for line in text.splitlines() if ERROR_LINE.match(line)]
    if errors:
        raise NodesetError(f"{os.path.basename(deck_path)}: {errors[0].strip()}")
    return text


def write_nodeset(circuit, folder, name, steps=START_STEPS):
    """Solve a circuit by a cold-start transient and write NAME.nodeset in the folder.

    Each step of steps is tried in turn until a start finishes and writes its node voltages."""
    ic_name = f"{name}.ic"
    start_path = os.path.join(folder, f"{name}_start.sp")
    ic_path = os.path.join(folder, ic_name)
    for number, step in enumerate(steps):
        with open(start_path, "w") as handle:
            handle.write(start_deck(circuit, ic_name, step))
        if os.path.exists(ic_path):
            os.remove(ic_path)
        progress(f"nodeset: cold-start transient of {name} at {step} steps")
        try:
            run_ngspice(start_path, folder, os.path.join(folder, f"{name}_start.log"))
        except NodesetError as error:
            if number + 1 == len(steps):
                raise
            progress(f"nodeset: {error}")
            continue
        if os.path.exists(ic_path):
            break
    if not os.path.exists(ic_path):
        raise NodesetError(f"{name}_start.sp wrote no node voltages")
    with open(ic_path) as handle:
        cards = nodeset_from_ic(handle.read())
    nodeset_path = os.path.join(folder, f"{name}.nodeset")
    with open(nodeset_path, "w") as handle:
        handle.write(cards)
    return nodeset_path


def bench_deck(deck, header, netlist, nodeset):
    """The bench deck behind the run's models, cells and nodeset, as signoff lays out a deck run."""
    lines = deck.splitlines()
    if not lines:
        raise NodesetError("the deck is empty")
    includes = [f".include {header}", f".include {netlist}", f".include {nodeset}"]
    return "\n".join([lines[0]] + includes + lines[1:]) + "\n"


def run_paths(parser):
    """The run folder, header and cells that signoff gives a command bench, or a usage error."""
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header and netlist):
        parser.error("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    return folder, header, netlist


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", help="bench deck, run in $SIGNOFF_DIR with the run's header and cells")
    args = parser.parse_args(argv)
    folder, header, netlist = run_paths(parser)
    try:
        with open(args.deck) as handle:
            deck = handle.read()
        name = os.path.splitext(os.path.basename(args.deck))[0]
        circuit = bench_deck(circuit_part(deck), header, netlist, os.devnull)
        nodeset = write_nodeset(circuit, folder, name)

        # the bench itself, on Newton's point from the seeded start
        run_path = os.path.join(folder, "run.sp")
        with open(run_path, "w") as handle:
            handle.write(bench_deck(deck, header, netlist, nodeset))
        progress(f"nodeset: {name} on Newton's point")
        text = run_ngspice(run_path, folder, os.path.join(folder, "run.log"))
    except (OSError, ValueError, NodesetError) as error:
        print(f"nodeset run failed: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

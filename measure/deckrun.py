"""One bench deck run with the run's models and cells"""

import argparse
import os
import re
import sys

from measure.nodeset import NodesetError, bench_deck, progress, run_ngspice, run_paths
from measure.rawfile import RawFileError, read_raw

END_CONTROL = re.compile(r"^\s*\.endc\s*$", re.IGNORECASE | re.MULTILINE)
OPTRAN = re.compile(r"^(\s*optran\s+0\s+0\s+0\s+)(\S+)(\s)", re.IGNORECASE | re.MULTILINE)


def with_write(deck, raw):
    """The deck with its last plot written to raw at the end of its control section."""
    found = list(END_CONTROL.finditer(deck))
    if len(found) != 1:
        raise NodesetError(f"the deck has {len(found)} .endc cards, and one is needed")
    place = found[0].start()
    return f"{deck[:place]}write {raw}\n{deck[place:]}"


def with_optran_step(deck, step):
    """The deck with every cold-start transient at this step."""
    changed, count = OPTRAN.subn(lambda match: f"{match.group(1)}{step}{match.group(3)}", deck)
    if count == 0:
        raise NodesetError("the deck has no optran card to give a step")
    return changed


def finished(folder, records):
    """Why the records are not whole and finite, or an empty string."""
    for name in records:
        try:
            read_raw(os.path.join(folder, name), min_points=1)
        except (OSError, RawFileError) as error:
            return str(error)
    return ""


def run(deck, folder, header, netlist, name, records=(), steps=(None,)):
    """Run the deck, each optran step in turn, until it ends cleanly with whole records."""
    path = os.path.join(folder, f"{name}.sp")
    for number, step in enumerate(steps):
        text = deck if step is None else with_optran_step(deck, step)
        for record in records:
            if os.path.exists(os.path.join(folder, record)):
                os.remove(os.path.join(folder, record))
        with open(path, "w") as handle:
            handle.write(bench_deck(text, header, netlist, os.devnull))
        progress(f"deckrun: {name}.sp" + (f" with optran steps of {step}" if step else ""))
        try:
            log = run_ngspice(path, folder, os.path.join(folder, f"{name}.log"))
            fault = finished(folder, records)
        except NodesetError as error:
            fault = str(error)
        if not fault:
            return log
        if number + 1 == len(steps):
            raise NodesetError(fault)
        progress(f"deckrun: {fault}")
    raise NodesetError("no step was given")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", help="bench deck, run in $SIGNOFF_DIR with the run's header and cells")
    parser.add_argument("--name", default="run", help="name of the deck and log written in the run folder")
    parser.add_argument("--write", metavar="RAW", help="write the deck's last plot to this raw file")
    parser.add_argument("--records", default="", help="raw files, with commas, that a clean run writes whole and finite")
    parser.add_argument("--optran-steps", default="", help="optran steps, with commas, tried in turn")
    args = parser.parse_args(argv)
    folder, header, netlist = run_paths(parser)
    records = [name for name in args.records.split(",") if name]
    steps = [step for step in args.optran_steps.split(",") if step] or [None]
    try:
        with open(args.deck) as handle:
            deck = handle.read()
        if args.write:
            deck = with_write(deck, args.write)
            records.append(args.write)
        text = run(deck, folder, header, netlist, args.name, records, steps)
    except (OSError, ValueError, NodesetError) as error:
        print(f"deck run failed: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

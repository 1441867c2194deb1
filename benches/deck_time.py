import os
import re
import sys
from pathlib import Path

ANALYSIS = re.compile(r"^\s*Total analysis time \(seconds\)\s*=\s*(\S+)\s*$")
TRAN = re.compile(r"^\s*\.tran\s+(\S+)\s+(\S+)", re.IGNORECASE)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class DeckTimeError(RuntimeError):
    pass


def seconds(word):
    """A SPICE time such as 70n or 1.5e-8."""
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)s?", word.lower())
    if not match:
        raise DeckTimeError(f"unreadable time {word!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def simulated(deck_text):
    """Stop time of the deck's one .tran line, seconds."""
    stops = [seconds(match.group(2)) for match in map(TRAN.match, deck_text.splitlines()) if match]
    if len(stops) != 1:
        raise DeckTimeError(f"the deck has {len(stops)} .tran lines")
    return stops[0]


def analysis_cpu(log_text):
    """ngspice's own 'Total analysis time' of the run, seconds."""
    found = [match.group(1) for match in map(ANALYSIS.match, log_text.splitlines()) if match]
    if len(found) != 1:
        raise DeckTimeError(f"the log has {len(found)} analysis time lines")
    try:
        return float(found[0])
    except ValueError as error:
        raise DeckTimeError(f"unreadable analysis time {found[0]!r}") from error


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    decks = sorted(folder.glob("*.sp"))
    if len(decks) != 1 or not (folder / "run.log").exists():
        raise DeckTimeError(f"expected one deck and run.log in {folder}")
    print(f"sim_ns = {simulated(decks[0].read_text()) * 1e9:g}")
    print(f"cpu_s = {analysis_cpu((folder / 'run.log').read_text(errors='replace')):g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (DeckTimeError, OSError) as error:
        print(f"deck time: {error}", file=sys.stderr)
        sys.exit(1)

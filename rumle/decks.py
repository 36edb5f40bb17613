"""ngspice decks of the command benches: filled in for the corner, run, and their logs checked."""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).parents[1]

ERROR_LINE = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                        r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                        r"Unable to open input file|Message: .*(failed to|cannot open|mismatched)|"
                        r"^Too (few|many) parameters for subcircuit|^Warning: .*IC on non-existent node")


class SimulationError(RuntimeError):
    pass


def check_log(path, returncode):
    """The text of an ngspice log, or SimulationError where the run failed or the log reports an error."""
    text = Path(path).read_text(errors="replace")
    errors = [line.strip() for line in text.splitlines() if ERROR_LINE.search(line)]
    if returncode or errors:
        raise SimulationError(f"ngspice failed ({errors[0] if errors else f'exit code {returncode}'}); see {path}")
    return text


def simulate(deck, log=None):
    """Runs a deck in its own folder with one thread and returns the checked log."""
    deck = Path(deck)
    log = Path(log) if log else deck.with_suffix(".log")
    with open(log, "w") as out:
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=deck.parent, stdout=out, stderr=subprocess.STDOUT)
    return check_log(log, done.returncode)


def set_parameters(text, values):
    """The deck with each named .param set to its value; every name must be set exactly once."""
    for name, value in values.items():
        text, count = re.subn(rf"(?m)^(\.param\b.*?\s){name}=\S+", rf"\g<1>{name}={value}", text)
        if count != 1:
            raise ValueError(f"the deck sets the parameter {name} {count} times, not once")
    return text


def write(deck, template, header, netlist, values=None):
    """The filled template written to `deck`, its folder made where needed."""
    deck = Path(deck)
    deck.parent.mkdir(parents=True, exist_ok=True)
    deck.write_text(fill(ROOT / template, header, netlist, values))
    return deck


def fill(template, header, netlist, values=None, root=ROOT):
    """A bench deck for signoff's corner: its header and cells in place of the two includes that name
    them, the parameters set, and the project's own includes made absolute."""
    text = set_parameters(Path(template).read_text(), values or {})
    text = text.replace(".include $SIGNOFF_HEADER", f'.include "{header}"').replace(".include $SIGNOFF_NETLIST", f'.include "{netlist}"')
    if str(header) not in text or str(netlist) not in text:
        raise ValueError(f"{template} does not include $SIGNOFF_HEADER and $SIGNOFF_NETLIST")
    return re.sub(r"(?m)^\.include ([^\s\"/$][^\s\"]*)$", lambda found: f'.include "{root / found[1]}"', text)

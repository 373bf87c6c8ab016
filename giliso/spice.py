"""Decks and ngspice runs for the command benches."""
import subprocess
import sys
from pathlib import Path

RUN_TIMEOUT_S = 1800


class SimulationError(RuntimeError):
    pass


def compose(title, header, netlist, body, root):
    """A runnable deck: a title, the corner's header, the cells and a bench's own lines.

    The bench's includes of project files are made absolute, since the run starts in its own
    folder; others (a stimulus written into that folder) stay as they are. The cells come
    first, and ngspice keeps the first definition of a subcircuit, so the extracted core in
    the netlist wins over the schematic level that benches/channel.inc includes.
    """
    kept = []
    for line in body.splitlines()[1:]:
        words = line.split()
        if words and words[0].lower() == ".include" and (Path(root) / words[1]).is_file():
            line = f".include {Path(root) / words[1]}"
        kept.append(line)
    return f"* {title}\n.include {header}\n{netlist}\n" + "\n".join(kept) + "\n"


def run(folder, name, text, timeout=RUN_TIMEOUT_S):
    """Write one deck into folder, run ngspice on it there and return its standard output.

    The log is kept beside the deck. A non-zero exit, an ngspice error line or a time-out
    raises, since a failed run must never read as a result.
    """
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(text)
    print(f"running {path}", file=sys.stderr, flush=True)
    try:
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True,
                                text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{name}: ngspice ran past {timeout} s") from error
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    failed = [line for line in log.splitlines()
              if line.lower().startswith("error") or "simulation(s) aborted" in line.lower()]
    if result.returncode != 0 or failed:
        reason = failed[0] if failed else f"exit {result.returncode}"
        raise SimulationError(f"{name}: ngspice failed ({reason}), see {name}.log")
    return result.stdout

# ============================================================================
# bench.py   Running ngspice and command benches
# ============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

from vouscan.waveforms import MeasurementError

FAILURES = ("Error", "Transient op", "failed")


def ngspice(folder, name, text, timeout=1800):
    """Write `text` as NAME.sp in `folder`, run it in batch mode there and
    return its log. A non-zero exit, an error, a failed measure or an
    operating point that fell back to a transient raises."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=output,
                              stderr=subprocess.STDOUT, timeout=timeout)
    text = log.read_text()
    if done.returncode or any(word in text for word in FAILURES):
        raise MeasurementError(f"{name}: ngspice failed or its operating point fell back, see {log}")
    return text


def corner_header(seed=None):
    """The sign-off header of this corner; with a seed, the kit's mismatch
    is switched on and drawn from that seed."""
    text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    if seed is not None:
        text = re.sub(r"\.param MC_MM_SWITCH=\d", ".param MC_MM_SWITCH=1", text)
        text = re.sub(r"\.option seed=\d*", f".option seed={seed}", text)
        if f"seed={seed}" not in text or "MC_MM_SWITCH=1" not in text:
            raise MeasurementError("header has no mismatch switch or seed to set")
    return text


def inline(text, root):
    """Deck text with its project includes read in and $ROOT resolved, as
    the sign-off tool does for its own decks (ngspice would lower-case the
    name inside a d_cosim argument)."""
    lines = []
    for line in text.split("\n"):
        found = re.match(r"\s*\.include\s+\$ROOT/(\S+)", line, re.IGNORECASE)
        if found:
            lines.append(inline((Path(root) / found.group(1)).read_text(), root))
        else:
            lines.append(line.replace("$ROOT", str(root)))
    return "\n".join(lines)


def run_deck(folder, root, name, body, seed=None):
    """Run a deck of the project's benches, its first line a title, with the
    corner's header and the cells in front of its body. Returns the printed
    `name = number` figures."""
    title, _, rest = body.partition("\n")
    head = Path(folder) / f"{name}.header.spice"
    head.write_text(corner_header(seed))
    text = ngspice(folder, name, f"{title}\n.include {head}\n"
                   f".include {os.environ['SIGNOFF_NETLIST']}\n" + inline(rest, root))
    return {key: float(value) for key, value in
            re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", text, re.MULTILINE)}


def figure(results, key, name):
    """A figure that a run printed; a missing one raises."""
    if key not in results:
        raise MeasurementError(f"{name} printed no {key}")
    return results[key]


def entry(main, name):
    """Run a bench's main; a measurement that cannot be made exits non-zero."""
    try:
        main()
    except (MeasurementError, KeyError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)

# ============================================================================
# bench.py   Running ngspice and command benches
# ============================================================================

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


def entry(main, name):
    """Run a bench's main; a measurement that cannot be made exits non-zero."""
    try:
        main()
    except (MeasurementError, KeyError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)

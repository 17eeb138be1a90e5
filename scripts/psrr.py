#!/usr/bin/env python3
"""Rail rejection of both ramps at 100 kHz over every trim code.

One ngspice run finds the operating points at codes 0, 16, 32 and 48 by gmin stepping. Each one's node
voltages then start the Newton iteration of its group of 16 codes in a run of its own, which needs about 30
to 90 iterations a code in place of about 900.
"""

import re
import sys

import cosim
import measure
import post

GROUP = 16
NODE = re.compile(r"^\.ic\s+(v\([^()\s]+\))\s*=\s*(\S+)$")


def nodesets(text):
    """The .ic lines that ngspice's wrnodev writes, as .nodeset lines."""
    lines = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        match = NODE.match(line)
        if not match:
            raise measure.MeasureError(f"node voltages: unreadable line {line!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise measure.MeasureError(f"node voltages: unreadable value in {line!r}") from None
        lines.append(f".nodeset {match.group(1)} = {value:.9g}")
    if not lines:
        raise measure.MeasureError("node voltages: none written")
    return "\n".join(lines) + "\n"


def main():
    folder = cosim.run_folder()
    try:
        cosim.write_setup(folder)
        cpu = cosim.run_ngspice_deck(folder, "psrr_op.sp")[0]
        (folder / "psrr.dat").write_text("code ripple ripple_hg\n")
        for first in range(0, 64, GROUP):
            written = folder / f"psrr_op_{first}.ic"
            if not written.is_file():
                raise cosim.SimulationError(f"psrr_op.sp wrote no {written.name}")
            (folder / "psrr_group.inc").write_text(f".csparam first_code={first}\n" + nodesets(written.read_text()))
            cpu += cosim.run_ngspice_deck(folder, "psrr.sp")[0]
            (folder / "psrr.log").replace(folder / f"psrr_{first}.log")
        post.psrr(folder)
    except (cosim.SimulationError, measure.MeasureError) as error:
        sys.exit(f"psrr: {error}")
    cosim.print_figures({"cpu_s": cpu})


if __name__ == "__main__":
    main()

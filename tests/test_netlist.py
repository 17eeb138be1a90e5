"""The macro's analog hierarchy under analog/ holds kit devices only: no ideal element stands in a block or
between blocks (the routes' estimated loads belong to the benches)."""

import os
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
DEFINITION = re.compile(r"^\.(subckt|model)\s+(\S+)", re.I)


class NetlistError(Exception):
    pass


def kit_devices():
    names = set()
    for library in MODELS.glob("*.lib"):
        for line in library.read_text(errors="replace").splitlines():
            match = DEFINITION.match(line.strip())
            if match:
                names.add(match.group(2).lower())
    if not names:
        raise NetlistError(f"no device definitions under {MODELS}")
    return names


def subcircuits(texts):
    """Each subcircuit's element lines, continuations joined."""
    found, current = {}, None
    for text in texts:
        lines = []
        for line in text.splitlines():
            line = line.split(";")[0].strip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line and not line.startswith("*"):
                lines.append(line)
        for line in lines:
            words = line.split()
            if words[0].lower() == ".subckt":
                current = words[1].lower()
                found[current] = []
            elif words[0].lower() == ".ends":
                current = None
            elif current is not None and not line.startswith("."):
                found[current].append(words)
    return found


def ideal_elements(top, found, devices):
    """(path, element) of each element under top that is neither a kit device nor a subcircuit of found."""
    bad = []

    def walk(name, path):
        for words in found[name]:
            if words[0][0].lower() != "x":
                bad.append((path, words[0]))
                continue
            target = [word for word in words[1:] if "=" not in word][-1].lower()
            if target in found:
                walk(target, f"{path}.{words[0]}")
            elif target not in devices:
                bad.append((path, f"{words[0]} ({target})"))

    if top not in found:
        raise NetlistError(f"no subcircuit {top}")
    walk(top, top)
    return bad


def test_the_macro_holds_kit_devices_only():
    found = subcircuits(path.read_text() for path in sorted((ROOT / "analog").glob("*.sp")))
    assert ideal_elements("skiramp", found, kit_devices()) == []


def test_an_ideal_capacitor_in_a_block_is_found():
    found = subcircuits([".subckt top a b\nXblk a b blk\n.ends top\n",
                         ".subckt blk a b\nXm a b a b sg13_lv_nmos w=1u l=1u\nCw a b 30f ; a route\n.ends blk\n"])
    assert ideal_elements("top", found, {"sg13_lv_nmos"}) == [("top.Xblk", "Cw")]


def test_an_unknown_subcircuit_is_found():
    found = subcircuits([".subckt top a b\nXsw a b\n+ ideal_switch\n.ends top\n"])
    assert ideal_elements("top", found, {"sg13_lv_nmos"}) == [("top", "Xsw (ideal_switch)")]


def test_a_missing_top_fails():
    with pytest.raises(NetlistError):
        ideal_elements("skiramp", {}, {"sg13_lv_nmos"})

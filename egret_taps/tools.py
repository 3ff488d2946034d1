"""The external programs the project runs: found on PATH, or an error naming the program and
the Debian package that provides it (the package `.ci/run` installs where it is missing).

    from egret_taps import tools
    exe = tools.require("ngspice")      # the path, or ToolMissing("ngspice not found ...")

`require` takes a program name or a path (e.g. the value of $NGSPICE); the package is looked
up by the program's name.  Nothing here skips: a missing program is an error.
"""
from __future__ import annotations

import shutil
from pathlib import Path

# program -> Debian package that provides it (the same table as TOOLS in .ci/run;
# tests/test_tools.py holds them equal).  None: no Debian 13 package serves it.
DEBIAN: dict[str, str | None] = {
    "ngspice": "ngspice",
    "xschem": "xschem",
    "klayout": "klayout",
    "magic": None,
    "iverilog": "iverilog",
    "vvp": "iverilog",
}

_NO_PACKAGE_HINT = {
    "magic": "Magic VLSI is not packaged in Debian 13: build it from its source and put it on PATH",
}


class ToolMissing(RuntimeError):
    """An external program the project needs is not on PATH."""


def package(tool: str) -> str | None:
    """The Debian package that provides `tool` (a name or a path), None where none does.
    A program the project does not know is an error (KeyError naming it)."""
    name = Path(tool).name
    if name not in DEBIAN:
        raise KeyError(f"{name!r} is not one of the project's tools ({', '.join(sorted(DEBIAN))})")
    return DEBIAN[name]


def require(tool: str) -> str:
    """Path of the program `tool` (a name looked up on PATH, or a path), or ToolMissing
    naming it and the Debian package that provides it."""
    path = shutil.which(tool)
    if path:
        return path
    name = Path(tool).name
    if name in DEBIAN:
        pkg = DEBIAN[name]
        how = (f"install the Debian package {pkg} (apt-get install {pkg}; .ci/run does this)" if pkg
               else _NO_PACKAGE_HINT.get(name, "no Debian package provides it"))
    else:
        how = "not one of the project's known tools, so no Debian package is known for it"
    raise ToolMissing(f"{tool} not found on PATH: {how}")

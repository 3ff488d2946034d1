"""A missing program or kit is an error that names it (never a skip): egret_taps.tools.require
and egret_taps.pdk.kit; and the table of Debian packages is the one .ci/run installs from."""
import re
import subprocess

import pytest

from egret_taps import pdk, tools


def test_a_made_up_tool_is_an_error_naming_it():
    with pytest.raises(tools.ToolMissing, match="egret_no_such_tool_x7 not found on PATH"):
        tools.require("egret_no_such_tool_x7")


@pytest.mark.parametrize("tool", sorted(tools.DEBIAN))
def test_a_missing_known_tool_names_its_debian_package(tool, monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))          # an empty folder: nothing is found
    with pytest.raises(tools.ToolMissing) as e:
        tools.require(tool)
    msg = str(e.value)
    assert msg.startswith(f"{tool} not found on PATH")
    pkg = tools.DEBIAN[tool]
    if pkg:
        assert f"Debian package {pkg}" in msg, msg
    else:
        assert "not packaged in Debian" in msg, msg


def test_every_tool_the_project_runs_is_found_here():
    """This machine (and CI, after .ci/run's installs) has every tool: each resolves to an
    executable file."""
    for tool in tools.DEBIAN:
        path = tools.require(tool)
        assert path and subprocess.run(["test", "-x", path]).returncode == 0, (tool, path)


def test_a_path_is_taken_as_given(tmp_path):
    exe = tmp_path / "ngspice"
    exe.write_text("#!/bin/sh\nexit 0\n")
    exe.chmod(0o755)
    assert tools.require(str(exe)) == str(exe)
    with pytest.raises(tools.ToolMissing, match="Debian package ngspice"):
        tools.require(str(tmp_path / "sub" / "ngspice"))


def test_package_of_an_unknown_tool_is_an_error():
    assert tools.package("/usr/bin/vvp") == "iverilog"
    with pytest.raises(KeyError, match="egret_no_such_tool_x7"):
        tools.package("egret_no_such_tool_x7")


def test_a_made_up_kit_is_an_error_naming_it(monkeypatch):
    monkeypatch.setattr(pdk, "PDK_NAME", "nokit")
    with pytest.raises(pdk.KitMissing, match=r"nokit not found under PDK_ROOT="):
        pdk.kit()
    with pytest.raises(pdk.KitMissing, match="nokit"):
        pdk.spiceinit()


def test_a_missing_kit_file_is_an_error_naming_it():
    with pytest.raises(pdk.KitMissing, match=r"kit file missing: .*libs\.tech/ngspice/nofile\.osdi"):
        pdk.kit_file("libs.tech", "ngspice", "nofile.osdi")


def test_unset_pdk_root_is_an_error(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(pdk.KitMissing, match="PDK_ROOT is not set"):
        pdk.kit()


def test_ci_installs_the_packages_tools_names():
    """.ci/run's TOOLS table (tool=package, '-' for none) is tools.DEBIAN, tool for tool."""
    text = (pdk.REPO / ".ci" / "run").read_text()
    m = re.search(r"^TOOLS=\"([^\"]*)\"", text, re.M)
    assert m, ".ci/run has no TOOLS=\"...\" line"
    ci = dict(item.split("=") for item in m.group(1).split())
    assert ci == {t: (p or "-") for t, p in tools.DEBIAN.items()}


def _ci_dry_run(tmp_path, drop: set[str]):
    """`CI_DRY_RUN=1 bash .ci/run` with a PATH of links to the project's tools less `drop`,
    to the few commands the script itself uses and to this interpreter as python3."""
    import os
    import shutil
    import sys
    bin_ = tmp_path / "bin"
    bin_.mkdir()
    for cmd in set(tools.DEBIAN) - drop | {"bash", "sh", "dirname", "sed", "make", "mktemp",
                                           "cp", "rm", "grep", "head", "cat", "nproc"}:
        path = shutil.which(cmd)
        assert path, f"{cmd} not on PATH"
        (bin_ / cmd).symlink_to(path)
    (bin_ / "python3").symlink_to(os.path.realpath(sys.executable))
    home = tmp_path / "home"
    home.mkdir()
    env = dict(os.environ, PATH=str(bin_), HOME=str(home), CI_DRY_RUN="1")
    return subprocess.run([str(bin_ / "bash"), str(pdk.REPO / ".ci" / "run")], env=env, capture_output=True,
                          text=True, timeout=120)


def test_ci_dry_run_names_the_package_of_a_missing_tool(tmp_path):
    r = _ci_dry_run(tmp_path, {"xschem"})
    out = r.stdout + r.stderr
    assert r.returncode == 0, out
    assert "xschem not on PATH: Debian package xschem" in out
    assert "would run: apt-get update" in out
    assert "would run: apt-get install -y --no-install-recommends xschem\n" in out     # xschem alone
    assert "(venv: yes)" in out and "ngspice loads the kit's OSDI models" in out
    assert "would run: make test" in out
    assert not (tmp_path / "home" / ".xschem").exists()        # a dry run changes nothing


def test_ci_fails_naming_a_tool_no_package_serves(tmp_path):
    r = _ci_dry_run(tmp_path, {"magic"})
    assert r.returncode != 0
    assert "magic not on PATH and no Debian package provides it" in r.stderr, r.stdout + r.stderr
    assert "apt-get" not in r.stdout

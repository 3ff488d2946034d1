"""A missing program or kit is an error that names it (never a skip): egret_taps.tools.require
and egret_taps.pdk.kit."""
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


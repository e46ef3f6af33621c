import os
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import probes  # noqa: E402
import run_bench  # noqa: E402

UM = 1e-6
SCHEMATIC = CASES / "probes_schematic.spice"
RESIZED = CASES / "probes_schematic_resized.spice"


def case(name, schematic=SCHEMATIC):
    path = CASES / name
    return probes.find(path.read_text(), str(path), schematic)


def widths(found):
    return {role: round(sum(device.width for device in devices) / UM, 6) for role, devices in found.items()}


def names(found, role):
    return sorted(device.path for device in found[role])


# finding the devices

def test_schematic_core_gives_one_device_a_role():
    found = case("probes_schematic.spice")
    assert widths(found) == {"pch": 300, "nch": 150, "clamp": 20}
    assert [device.vector() for device in found["pch"]] == ["@n.xdut.xcore.xout.xm1.nsg13_hv_pmos[ids]"]
    assert [device.vector() for device in found["nch"]] == ["@n.xdut.xcore.xout.xm2.nsg13_hv_nmos[ids]"]
    assert [device.vector() for device in found["clamp"]] == ["@n.xdut.xcore.xout.xm3.nsg13_hv_nmos[ids]"]


def test_extracted_core_gives_every_finger():
    found = case("probes_extracted.spice")
    assert {role: len(devices) for role, devices in found.items()} == {"pch": 30, "nch": 15, "clamp": 2}
    assert widths(found) == {"pch": 300, "nch": 150, "clamp": 20}
    every = [device.path for devices in found.values() for device in devices]
    assert len(set(every)) == 47
    assert all(re.fullmatch(r"x\d+", path) for path in every)


def test_extracted_core_counts_fingers_with_source_and_drain_swapped():
    text = (CASES / "probes_extracted.spice").read_text()
    swapped = set(re.findall(r"(?m)^(X\d+) VDDO PG SG VDDO sg13_hv_pmos", text))
    upright = set(re.findall(r"(?m)^(X\d+) SG PG VDDO VDDO sg13_hv_pmos", text))
    assert swapped and upright
    found = case("probes_extracted.spice")
    assert set(names(found, "pch")) == {name.lower() for name in swapped | upright}


def test_extracted_vectors_name_the_kit_instance():
    found = case("probes_extracted.spice")
    for device in found["pch"]:
        assert device.vector() == f"@n.xdut.xcore.{device.path}.nsg13_hv_pmos[ids]"
    for device in found["nch"] + found["clamp"]:
        assert device.vector("xdut.xcore") == f"@n.xdut.xcore.{device.path}.nsg13_hv_nmos[ids]"


def test_missing_finger_fails():
    with pytest.raises(probes.ProbeError, match=r"nch .* 140 um wide in 14 devices, the schematic's is 150 um"):
        case("probes_missing_finger.spice")


def test_device_on_a_wrong_net_is_not_counted():
    found = case("probes_wrong_net.spice")
    plain = case("probes_extracted.spice")
    assert widths(found) == {"pch": 300, "nch": 150, "clamp": 20}
    assert {role: len(devices) for role, devices in found.items()} == {"pch": 30, "nch": 15, "clamp": 2}

    # the extra devices run from a role's net to an inner net, to VDDH, or from VSSO to VSS
    text = (CASES / "probes_wrong_net.spice").read_text()
    extra = {name.lower() for name in re.findall(
        r"(?m)^(X\d+) (?:VDDO PG a_\d+_\d+#|SG NG a_\d+_\d+#|SG PG VDDH|VSSO NG VSS) ", text)}
    assert len(extra) == 4
    counted = {device.path for devices in found.values() for device in devices}
    assert not extra & counted
    assert len(plain["pch"]) == len(found["pch"])


def test_pieces_of_a_net_count_as_the_net():
    found = case("probes_rc_pieces.spice")
    assert widths(found) == {"pch": 300, "nch": 150, "clamp": 20}
    assert {role: len(devices) for role, devices in found.items()} == {"pch": 3, "nch": 3, "clamp": 2}


def test_included_netlist_is_read():
    assert widths(case("probes_included.spice")) == {"pch": 300, "nch": 150, "clamp": 20}


def test_netlist_without_the_core_fails():
    text = (CASES / "probes_schematic.spice").read_text()
    with pytest.raises(probes.ProbeError, match="holds no .subckt astgate_nokit"):
        probes.output_devices(text, top="astgate_nokit")


def test_role_without_devices_fails():
    text = (CASES / "probes_schematic.spice").read_text().replace("XM3 SG CG VSS VSS", "XM3 SG CG VDDH VSS")
    with pytest.raises(probes.ProbeError, match=r"no device of clamp \(sg13_hv_nmos between SG and VSS\)"):
        probes.find(text, schematic=SCHEMATIC)


# widths from the schematic

def test_resized_schematic_gives_the_widths():
    assert {role: round(width / UM, 6) for role, width in probes.schematic_widths(RESIZED).items()} == {
        "pch": 270, "nch": 135, "clamp": 16}


def test_netlist_of_a_resized_stage_measures():
    found = case("probes_extracted_resized.spice", RESIZED)
    assert widths(found) == {"pch": 270, "nch": 135, "clamp": 16}
    assert {role: len(devices) for role, devices in found.items()} == {"pch": 27, "nch": 9, "clamp": 2}


def test_netlist_at_the_old_widths_fails_against_a_resized_schematic():
    with pytest.raises(probes.ProbeError, match=r"pch .* 300 um wide in 30 devices, the schematic's is 270 um"):
        case("probes_extracted.spice", RESIZED)


def test_resized_netlist_fails_against_the_old_schematic():
    with pytest.raises(probes.ProbeError, match=r"pch .* 270 um wide in 27 devices, the schematic's is 300 um"):
        case("probes_extracted_resized.spice", SCHEMATIC)


def test_short_nch_fails_against_a_resized_schematic():
    text = (CASES / "probes_extracted_resized.spice").read_text()
    dropped = re.sub(r"(?m)^X35 .*\n\+.*\n", "", text)
    assert dropped != text
    with pytest.raises(probes.ProbeError, match=r"nch .* 120 um wide in 8 devices, the schematic's is 135 um"):
        probes.find(dropped, schematic=RESIZED)


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(probes.ProbeError, match="can't read the schematic .*absent.spice"):
        case("probes_extracted_resized.spice", tmp_path / "absent.spice")


def test_schematic_without_a_role_fails(tmp_path):
    schematic = tmp_path / "no_clamp.spice"
    text = RESIZED.read_text()
    schematic.write_text(re.sub(r"(?m)^XM3 SG CG VSS VSS .*\n", "", text))
    with pytest.raises(probes.ProbeError, match=r"schematic .* has no device of clamp \(sg13_hv_nmos between SG and VSS\)"):
        case("probes_extracted_resized.spice", schematic)


@pytest.mark.parametrize("old, new, message", [
    (".ends astgate_core", "", "nested in astgate_core"),
    (".subckt astgate_core ", ".subckt astgate_nokit ", "holds no .subckt astgate_core"),
    ("w=80u", "w={wq}", "parameter wq is not defined"),
])
def test_unreadable_schematic_fails(tmp_path, old, new, message):
    schematic = tmp_path / "garbled.spice"
    text = RESIZED.read_text()
    assert old in text
    schematic.write_text(text.replace(old, new, 1))
    with pytest.raises(probes.ProbeError, match=message):
        case("probes_extracted_resized.spice", schematic)


def test_command_line_checks_against_the_schematic(capsys):
    netlist = str(CASES / "probes_extracted_resized.spice")
    assert probes.main([netlist, "--schematic", str(RESIZED)]) == 0
    assert "pch: 27 devices, 270 um" in capsys.readouterr().out
    assert probes.main([netlist, "--schematic", str(SCHEMATIC)]) == 1
    assert "the schematic's is 300 um" in capsys.readouterr().err


# parameters

@pytest.mark.parametrize("text, value", [
    ("10u", 10e-6), ("10U", 10e-6), ("1meg", 1e6), ("2.5e-6", 2.5e-6), ("{2 * 5u}", 10e-6),
    ("'wp / 3'", 100e-6), ("{max(wp, 1u) + 2 ^ 2 * 1u}", 304e-6), ("10um", 10e-6),
])
def test_parameter_values(text, value):
    scope = probes.Scope()
    scope.define("wp", "300u")
    assert probes.evaluate(text.lower(), scope) == pytest.approx(value)


@pytest.mark.parametrize("text", ["{wq}", "{__import__('os')}", "{2 *}", "{'a'}"])
def test_parameter_values_that_cant_be_read(text):
    with pytest.raises(probes.ProbeError):
        probes.evaluate(text, probes.Scope())


# agreement with the design and the kit

def test_roles_match_the_schematic_core_that_make_netlist_writes():
    path = ROOT / "build" / "netlist" / "astgate_core.spice"
    assert path.is_file(), f"{path} is missing: run make netlist first"
    assert probes.SCHEMATIC == path
    found = probes.find(path.read_text(), str(path))
    assert names(found, "pch") == ["xout.xm1", "xout.xm4"]
    assert names(found, "nch") == ["xout.xm2", "xout.xm5"]
    assert names(found, "clamp") == ["xout.xm3"]


def test_kit_wrapper_holds_the_probed_instance():
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set"
    models = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    for file in ("sg13g2_moshv_mod.lib", "sg13g2_moshv_mod_mismatch.lib"):
        text = (models / file).read_text(errors="replace").lower()
        for model, instance in probes.KIT_INSTANCE.items():
            body = re.search(rf"(?ms)^\.subckt {model} .*?^\.ends", text)
            assert body, f"{file} has no .subckt {model}"
            inner = set(re.findall(r"(?m)^\s*(n\w+) ", body[0]))
            assert inner == {instance}, f"{file}: {model} holds {inner}"


# the runner

def test_switching_deck_gets_every_finger(tmp_path):
    found = case("probes_extracted.spice")
    deck = run_bench.write_deck("switching", tmp_path, "/header.spice", "/cells.spice", found).read_text()
    lines = deck.splitlines()
    assert lines[0].startswith("astgate_driver switching")
    assert lines[1:3] == ['.include "/header.spice"', '.include "/cells.spice"']
    assert f'.include "{ROOT / "benches" / "driver_fixture.spice"}"' in lines
    assert sum(line.startswith("save @n.xdut.xcore.x") for line in lines) == 45
    assert sum(line.startswith("let i_pch = ") for line in lines) == 30
    assert sum(line.startswith("let i_nch = ") for line in lines) == 15
    assert lines.index("run") < min(index for index, line in enumerate(lines) if line.startswith("let i_pch"))
    assert max(index for index, line in enumerate(lines) if line.startswith("save @n")) < lines.index("run")
    assert "* probes:" not in deck


def test_wake_deck_gets_the_clamp(tmp_path):
    found = case("probes_extracted.spice")
    deck = run_bench.write_deck("wake", tmp_path, "/header.spice", "/cells.spice", found).read_text()
    assert sum(line.startswith("let i_clamp = ") for line in deck.splitlines()) == 2
    assert "i_nch" not in deck


@pytest.mark.parametrize("action, arguments, saved", [
    ("let", "i_clamp=clamp", {"pch"}), ("let", "i_pch", {"pch"}), ("save", "pch gate", set()),
    ("save", "", set()), ("print", "pch", set()),
])
def test_bad_probe_markers(action, arguments, saved):
    found = case("probes_schematic.spice")
    with pytest.raises(run_bench.BenchError):
        run_bench.probe_lines(action, arguments, found, saved, probes.PREFIX)


def fake_ngspice(folder, log, code=0, waveform=None):
    script = folder / "bin" / "ngspice"
    script.parent.mkdir()
    body = f"cat <<'END'\n{log}\nEND\n"
    if waveform:
        body += f"printf '%s\\n' '{waveform}' > wake.dat\n"
    script.write_text(f"#!/bin/sh\n{body}exit {code}\n")
    script.chmod(0o755)
    return script.parent


def runner(monkeypatch, tmp_path, netlist, log, code=0, waveform=None, schematic=SCHEMATIC):
    folder = tmp_path / "run"
    folder.mkdir()
    binary = fake_ngspice(tmp_path, log, code, waveform)
    monkeypatch.setenv("PATH", f"{binary}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / netlist))
    monkeypatch.setattr(probes, "SCHEMATIC", schematic)
    return run_bench.main(["wake"])


@pytest.mark.parametrize("log, code", [
    ("doAnalyses: TRAN:  Timestep too small; time = 1.2e-08\nrun simulation(s) aborted", 0),
    ('Error: RHS "@n.xdut.xcore.x9.nsg13_hv_nmos[ids]" invalid', 0),
    ("Warning from checkvalid: vector @n.xdut.xcore.x9.nsg13_hv_nmos[ids] is not available", 0),
    ("ngspice-45 done", 1),
])
def test_runner_fails_on_a_simulation_error(monkeypatch, tmp_path, capsys, log, code):
    assert runner(monkeypatch, tmp_path, "probes_extracted.spice", log, code) != 0
    assert "ngspice failed" in capsys.readouterr().err


def test_runner_fails_without_a_waveform(monkeypatch, tmp_path, capsys):
    assert runner(monkeypatch, tmp_path, "probes_extracted.spice", "ngspice-45 done") != 0
    assert "wrote no wake.dat" in capsys.readouterr().err


def test_runner_fails_on_a_garbled_waveform(monkeypatch, tmp_path, capsys):
    assert runner(monkeypatch, tmp_path, "probes_extracted.spice", "done", waveform="time vddh\n1 2 3") != 0
    assert "measure: wake" in capsys.readouterr().err


def test_runner_fails_on_a_missing_finger(monkeypatch, tmp_path, capsys):
    assert runner(monkeypatch, tmp_path, "probes_missing_finger.spice", "ngspice-45 done") != 0
    error = capsys.readouterr().err
    assert "140 um wide in 14 devices" in error
    assert not (tmp_path / "run" / "wake.sp").exists()


def test_runner_fails_without_the_schematic(monkeypatch, tmp_path, capsys):
    absent = tmp_path / "absent.spice"
    assert runner(monkeypatch, tmp_path, "probes_extracted.spice", "ngspice-45 done", schematic=absent) != 0
    assert f"can't read the schematic {absent}" in capsys.readouterr().err
    assert not (tmp_path / "run" / "wake.sp").exists()


def test_runner_needs_signoff(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert run_bench.main(["wake"]) != 0
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err

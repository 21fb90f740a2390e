# kit path tests
import pytest

from benches import spice


def test_header_takes_the_models_from_pdk_root(monkeypatch):
    print("every model line of the header lies under $PDK_ROOT")
    monkeypatch.setenv("PDK_ROOT", "/nokit/root")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    text = spice.header("tt")
    lines = [line for line in text.splitlines() if line.startswith((".lib", ".include"))]
    assert len(lines) == 7
    assert all(" /nokit/root/ihp-sg13g2/libs.tech/ngspice/models/" in line for line in lines)
    assert spice.MODELS == spice.kit_models()
    assert str(spice.OSDI) == "/nokit/root/ihp-sg13g2/libs.tech/ngspice/osdi"


@pytest.mark.parametrize("value", [None, "", "  "])
def test_unset_pdk_root_fails_clearly(monkeypatch, value):
    print(f"PDK_ROOT {value!r} gives a clear error and no fixed kit path")
    if value is None:
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        monkeypatch.setenv("PDK_ROOT", value)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(spice.SimulationError, match="PDK_ROOT is not set"):
        spice.header("tt")
    with pytest.raises(spice.SimulationError, match="PDK_ROOT is not set"):
        spice.MODELS


def test_start_up_file_needs_pdk_root(monkeypatch, tmp_path):
    print("the ngspice start-up file is not written without the kit")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    with pytest.raises(spice.SimulationError, match="PDK_ROOT is not set"):
        spice.environment(tmp_path)
    assert not (tmp_path / ".spiceinit").exists()


def test_signoff_header_needs_no_pdk_root(monkeypatch, tmp_path):
    print("under signoff its own header is used, so PDK_ROOT is not read")
    given = tmp_path / "header.spice"
    given.write_text("* signoff header\n.temp 27\n")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    monkeypatch.setenv("SIGNOFF_HEADER", str(given))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    assert spice.header("tt") == given.read_text()


def test_command_line_reports_unset_pdk_root(monkeypatch, tmp_path, capsys):
    print("python3 -m benches.spice exits 1 with the reason when PDK_ROOT is unset")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    deck = str(spice.ROOT / "benches" / "pad_esd.sp")
    assert spice.main([deck, "--corner", "tt", "--folder", str(tmp_path)]) == 1
    assert "PDK_ROOT is not set" in capsys.readouterr().err

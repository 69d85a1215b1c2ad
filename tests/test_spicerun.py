# ============================================================================
# test_spicerun.py : the kit is reached through PDK_ROOT alone
# ============================================================================
import pytest

import spicerun


def test_missing_pdk_root_is_an_error(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spicerun.SpiceError, match="PDK_ROOT unset"):
        spicerun.run("never run\n.end\n", tmp_path, "deck")
    assert not (tmp_path / "deck.sp").exists()


def test_pdk_root_without_the_kit_is_an_error(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(spicerun.SpiceError, match="holds no ihp-sg13g2 kit"):
        spicerun.kit_spiceinit()


def test_decks_name_the_cells_without_a_path():
    assert spicerun.STDCELL_INCLUDE == ".include sg13g2_stdcell.spice"

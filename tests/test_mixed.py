import pytest

from launchcells.mixed import MixedError, main, mix

SCHEMATIC = """* a channel
.subckt lc_a X Y
R1 X Y 1k
.ends lc_a
.subckt lc_b P Q
R1 P Q 2k
.ends lc_b
.subckt lc_top IN OUT
Xa IN mid lc_a
Xb mid OUT lc_b
.ends lc_top
"""
EXTRACTED = """* lc_a, extracted by Magic
.subckt lc_a X Y
R1 X__1 Y 1k
Rw2 X X__1 3.5
.ends lc_a
"""


def test_drawn_cell_replaced_and_others_kept():
    text = mix(SCHEMATIC, {"lc_a": EXTRACTED})
    assert "Rw2 X X__1 3.5" in text
    assert "R1 X Y 1k" not in text
    assert "R1 P Q 2k" in text
    assert text.index(".subckt lc_a") < text.index(".subckt lc_b") < text.index(".subckt lc_top")


@pytest.mark.parametrize("extracted, message", [
    ({"lc_nokit": EXTRACTED.replace("lc_a", "lc_nokit")}, "no subcircuit lc_nokit"),
    ({"lc_a": EXTRACTED.replace(".subckt lc_a X Y", ".subckt lc_a Y X")}, "ports Y X"),
    ({"lc_a": EXTRACTED + EXTRACTED.replace("lc_a", "lc_c")}, "not lc_a alone"),
    ({"lc_a": EXTRACTED.replace(".ends lc_a", "")}, "has no .ends"),
    ({"lc_a": ".ends\n"}, ".ends without"),
], ids=["unknown-cell", "port-order", "two-cells", "no-ends", "stray-ends"])
def test_bad_extractions_fail(extracted, message):
    with pytest.raises(MixedError, match=message):
        mix(SCHEMATIC, extracted)


def test_missing_files_fail(tmp_path, capsys):
    (tmp_path / "lc_top.spice").write_text(SCHEMATIC)
    assert main([str(tmp_path / "lc_top.spice"), str(tmp_path / "out.spice"), str(tmp_path / "lc_a.spice")]) == 1
    assert "cannot be read" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()


def test_configuration_keeps_limits_and_benches():
    source = 'include = "signoff/channel.limits.toml"\n\n[library]\ncells = ["lc_channel"]\n\n[[cell]]\nname = "lc_gm"\n' \
             'parasitics = "rc"\n\n[[bench]]\nname = "ac"\ndeck = "benches/ac.sp"\n'
    from launchcells.mixed import configuration
    text = configuration(source, "build/mixed/{cell}.spice")
    assert 'include = "signoff/channel.limits.toml"' in text
    assert 'schematic = "build/mixed/{cell}.spice"' in text
    assert 'name = "lc_gm"' not in text
    assert text.endswith('[[bench]]\nname = "ac"\ndeck = "benches/ac.sp"\n')
    with pytest.raises(MixedError, match="no include"):
        configuration(source.replace("[[bench]]", "[bench]"), "x")

import os
import re
import shutil
from pathlib import Path

import pytest

from evwell import platform

CASES = Path("tests/cases/platform")
KIT = CASES / "kit"
OVERLAY = CASES / "overlay"
FLOW_HOME = os.environ.get("FLOW_HOME", "")
CELLS = ["ev_inv_1", "ev_inv_4", "ev_buf_2", "ev_tiehi", "ev_tielo", "ev_tap_bias", "ev_fill_1"]


def kit_text():
    return (KIT / "config.mk").read_text()


def changed_lines(before, after):
    """Physical lines of each text that the other lacks."""
    old, new = before.splitlines(), after.splitlines()
    return [line for line in old if line not in new], [line for line in new if line not in old]


def built_inputs(tmp_path):
    site = tmp_path / "site.lef"
    site.write_text('VERSION 5.8 ;\nSITE evwell_site\n  SIZE 0.48 BY 5.46 ;\nEND evwell_site\n\nEND LIBRARY\n')
    cell = tmp_path / "ev_inv_1.lef"
    cell.write_text('VERSION 5.8 ;\nMACRO ev_inv_1\n  SIZE 1.92 BY 5.46 ;\nEND ev_inv_1\n\nEND LIBRARY\n')
    lib = tmp_path / "evwell_tt.lib"
    lib.write_text("library (evwell_tt) { }\n")
    gds = tmp_path / "ev_inv_1.gds"
    gds.write_bytes(b"\x00\x06\x00\x02\x02\x58")
    return site, [cell], [lib], [gds]


# SETTINGS REPLACED IN PLACE
def test_overlay_replaces_exactly_the_named_settings():
    result = platform.overlay_config(kit_text(), (OVERLAY / "config.mk").read_text())
    removed, added = changed_lines(kit_text(), result)

    assert added == ["export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/ours_ss.lib", "export PLACE_SITE = evwell_site"]
    assert removed == ["export SLOW_LIB_FILES ?= $(PLATFORM_DIR)/lib/kit_slow.lib \\",
                       "                         $(ADDITIONAL_SLOW_LIBS)",
                       "export PLACE_SITE = CoreSite"]
    # the replacement keeps the kit's line order
    lines = result.splitlines()
    assert lines.index("export PLACE_SITE = evwell_site") == lines.index("export TIEHI_CELL_AND_PORT = kit_tiehi L_HI") + 1


def test_overlay_leaves_assignments_inside_conditionals():
    result = platform.overlay_config(kit_text(), "export PLACE_DENSITY = 0.6\n")
    assert "  export PLACE_DENSITY = 0.5" in result.splitlines()
    assert "export PLACE_DENSITY = 0.6" in result.splitlines()
    assert "export PLACE_DENSITY ?= 0.65" not in result


def test_overlay_of_a_setting_only_inside_a_conditional_fails():
    with pytest.raises(platform.PlatformError, match="no top-level ADDITIONAL_LEFS"):
        platform.overlay_config(kit_text(), "export ADDITIONAL_LEFS = ours.lef\n")


def test_overlay_of_a_setting_the_kit_lacks_fails():
    with pytest.raises(platform.PlatformError, match="no top-level CTS_BUF_CELL"):
        platform.overlay_config(kit_text(), "export PLACE_SITE = evwell_site\nexport CTS_BUF_CELL = ev_buf_2\n")


def test_overlay_that_sets_a_name_twice_fails():
    with pytest.raises(platform.PlatformError, match="PLACE_SITE is set twice"):
        platform.overlay_config(kit_text(), "export PLACE_SITE = a\nexport PLACE_SITE = b\n")


def test_overlay_line_that_is_no_assignment_fails():
    with pytest.raises(platform.PlatformError, match="not a plain assignment"):
        platform.overlay_config(kit_text(), "include other.mk\n")


def test_kit_that_assigns_a_named_setting_twice_fails():
    text = kit_text() + "export PLACE_SITE = OtherSite\n"
    with pytest.raises(platform.PlatformError, match="more than once"):
        platform.overlay_config(text, "export PLACE_SITE = evwell_site\n")


# THE PLATFORM AS BUILT
def test_build_copies_the_kit_and_lays_the_overlay_over_it(tmp_path):
    site, lefs, libs, gds = built_inputs(tmp_path)
    output = tmp_path / "platform"
    assert platform.main(["--kit", str(KIT), "--overlay", str(OVERLAY), "--out", str(output),
                          "--site-lef", str(site), "--lef", *map(str, lefs), "--lib", *map(str, libs),
                          "--gds", *map(str, gds)]) == 0

    assert (output / "tapcell.tcl").read_text() == (OVERLAY / "tapcell.tcl").read_text()
    assert (output / "lef" / "kit_stdcell.lef").read_text() == "kit lef\n"
    assert (output / "lib" / "evwell_tt.lib").read_text() == libs[0].read_text()
    assert (output / "gds" / "ev_inv_1.gds").read_bytes() == gds[0].read_bytes()
    assert "export PLACE_SITE = evwell_site" in (output / "config.mk").read_text()

    merged = (output / "lef" / platform.MERGED_LEF).read_text()
    assert merged.index("SITE evwell_site") < merged.index("MACRO ev_inv_1")
    assert merged.count("END LIBRARY") == 1 and merged.count("VERSION") == 1


@pytest.mark.parametrize("gone", ["kit", "overlay", "site", "cell", "lib", "gds"])
def test_build_names_a_missing_input(tmp_path, gone, capsys):
    site, lefs, libs, gds = built_inputs(tmp_path)
    kit = tmp_path / "kit"
    shutil.copytree(KIT, kit)
    overlay = tmp_path / "overlay"
    shutil.copytree(OVERLAY, overlay)
    missing = {"kit": kit / "config.mk", "overlay": overlay / "config.mk", "site": site,
               "cell": lefs[0], "lib": libs[0], "gds": gds[0]}[gone]
    missing.unlink()

    status = platform.main(["--kit", str(kit), "--overlay", str(overlay), "--out", str(tmp_path / "platform"),
                            "--site-lef", str(site), "--lef", *map(str, lefs), "--lib", *map(str, libs),
                            "--gds", *map(str, gds)])
    assert status == 1
    assert f"missing input: {missing}" in capsys.readouterr().err
    assert not (tmp_path / "platform").exists()


def test_build_without_cells_fails(tmp_path):
    site, lefs, libs, gds = built_inputs(tmp_path)
    with pytest.raises(platform.PlatformError, match="at least one cell LEF"):
        platform.build(KIT, OVERLAY, tmp_path / "platform", site, [], libs, gds)


def test_garbled_lef_fails(tmp_path):
    site, lefs, libs, gds = built_inputs(tmp_path)
    lefs[0].write_text("MACRO ev_inv_1\n  SIZE 1.92 BY 5.46 ;\n")
    with pytest.raises(platform.PlatformError, match="no END LIBRARY"):
        platform.merged_lef(site, lefs)


# OUR OVERLAY ON THE KIT'S PLATFORM
def test_block_overlay_on_the_kit_platform():
    kit = Path(FLOW_HOME) / "platforms" / "ihp-sg13g2" / "config.mk"
    assert kit.is_file(), f"{kit}: the kit's ORFS platform is needed (is FLOW_HOME set?)"
    overlay = Path("block/platform/config.mk").read_text()
    result = platform.overlay_config(kit.read_text(), overlay, "block/platform/config.mk")

    named = {match[1] for match in re.finditer(r"^export (\w+) =", overlay, re.MULTILINE)}
    assert {"PLACE_SITE", "TIEHI_CELL_AND_PORT", "TIELO_CELL_AND_PORT", "MIN_BUF_CELL_AND_PORTS",
            "ABC_DRIVER_CELL"} <= named
    removed, added = changed_lines(kit.read_text(), result)
    assert {re.match(r"export (\w+)", line)[1] for line in added} == named
    assert all(not line.startswith("export ") or re.match(r"export (\w+)", line)[1] in named for line in removed)
    assert "sg13g2_" not in "".join(added)

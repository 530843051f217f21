import pytest

from flatnetdrive import cli, kits
from flatnetdrive.kits import KitError

THRESHOLDS = {
    "input_threshold_pct_fall": 45,
    "input_threshold_pct_rise": 55,
    "output_threshold_pct_fall": 48,
    "output_threshold_pct_rise": 52,
    "slew_derate_from_library": 0.5,
    "slew_lower_threshold_pct_fall": 30,
    "slew_lower_threshold_pct_rise": 10,
    "slew_upper_threshold_pct_fall": 70,
    "slew_upper_threshold_pct_rise": 90,
}

LEF = """\
VERSION 5.8 ;
SITE  CoreSite
    CLASS       CORE ;
    SIZE        0.48 BY 3.78 ;
END  CoreSite

MACRO cell_a
  CLASS CORE ;
  SIZE 3.36 BY 3.78 ;
  PIN A
    PORT
      LAYER Metal1 ;
        RECT 2.76 0.405 3.11 0.965 ;
    END
  END A
END cell_a

MACRO cell_b
  SIZE 1.44 BY 7.56;
END cell_b
END LIBRARY
"""


def header(values, after_cell=""):
    lines = ["library (test_typ) {", '  comment : "test header";', "  delay_model : table_lookup;",
             '  time_unit : "1ns";', "  nom_voltage : 1.2;"]
    lines += [f"  {key} : {value};" for key, value in values.items()]
    lines += ["  operating_conditions (test_typ) {", "    voltage : 1.2;", "  }",
              "  cell (cell_a) {", after_cell, "  }", "}"]
    return "\n".join(lines) + "\n"


def test_unknown_kit():
    with pytest.raises(KitError, match=r"unknown kit 'nokit'; known kits: ihp-sg13g2, sky130hd"):
        kits.load_kit("nokit")


def test_limits_missing(tmp_path):
    with pytest.raises(KitError, match="locked limits not found"):
        kits.load_kit("ihp-sg13g2", root=tmp_path)


def test_limits_of_another_kit(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "ihp-sg13g2.limits.toml").write_text('kit = "sky130hd"\n')
    with pytest.raises(KitError, match="is for kit 'sky130hd', not 'ihp-sg13g2'"):
        kits.load_kit("ihp-sg13g2", root=tmp_path)


def test_corner():
    kit = kits.load_kit("ihp-sg13g2")
    first, last = kit.corners[0], kit.corners[-1]
    assert first.name != last.name
    assert kit.corner(first.name) is first
    assert kit.corner(last.name) is last
    with pytest.raises(KitError, match="has no corner 'nokit_corner'"):
        kit.corner("nokit_corner")


@pytest.mark.parametrize("temp, extrapolated", [(-40.0, False), (-40.1, True), (125.0, False), (125.1, True)])
def test_extrapolated_corner(temp, extrapolated):
    assert kits.Corner("c", "tt", 1.2, temp).extrapolated is extrapolated


def test_liberty_header(tmp_path):
    path = tmp_path / "test.lib"
    path.write_text(header(THRESHOLDS))
    thresholds = kits.liberty_header(path)
    assert vars(thresholds) == pytest.approx(THRESHOLDS)
    assert thresholds.slew_levels(rising=True) == pytest.approx((0.1, 0.9))
    assert thresholds.slew_levels(rising=False) == pytest.approx((0.3, 0.7))
    assert thresholds.input_level(rising=True) == pytest.approx(0.55)
    assert thresholds.input_level(rising=False) == pytest.approx(0.45)
    assert thresholds.output_level(rising=True) == pytest.approx(0.52)
    assert thresholds.output_level(rising=False) == pytest.approx(0.48)


@pytest.mark.parametrize("missing", sorted(THRESHOLDS))
def test_liberty_header_missing_threshold(tmp_path, missing):
    path = tmp_path / "test.lib"
    values = {key: value for key, value in THRESHOLDS.items() if key != missing}
    path.write_text(header(values))
    with pytest.raises(KitError, match=f"header lacks {missing}"):
        kits.liberty_header(path)


# a threshold given only inside a cell is not part of the header
def test_liberty_header_stops_at_first_cell(tmp_path):
    path = tmp_path / "test.lib"
    values = dict(THRESHOLDS)
    del values["slew_derate_from_library"]
    path.write_text(header(values, after_cell="    slew_derate_from_library : 1;"))
    with pytest.raises(KitError, match="lacks slew_derate_from_library"):
        kits.liberty_header(path)


def test_liberty_header_garbled_value(tmp_path):
    path = tmp_path / "test.lib"
    path.write_text(header(dict(THRESHOLDS, input_threshold_pct_rise="fifty")))
    with pytest.raises(KitError, match="lacks input_threshold_pct_rise"):
        kits.liberty_header(path)


def test_liberty_header_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        kits.liberty_header(tmp_path / "absent.lib")


def test_lef_sizes(tmp_path):
    path = tmp_path / "cells.lef"
    path.write_text(LEF)
    assert kits.lef_sizes(path) == {"cell_a": (3.36, 3.78), "cell_b": (1.44, 7.56)}


def test_lef_sizes_skips_property_definitions(tmp_path):
    path = tmp_path / "cells.lef"
    path.write_text(LEF.replace("SITE", "PROPERTYDEFINITIONS\n  MACRO CatenaDesignType STRING ;\n"
                                        "END PROPERTYDEFINITIONS\n\nSITE", 1))
    assert kits.lef_sizes(path) == {"cell_a": (3.36, 3.78), "cell_b": (1.44, 7.56)}


def test_lef_sizes_garbled(tmp_path):
    path = tmp_path / "cells.lef"
    path.write_text(LEF.replace("SIZE 3.36 BY", "SIZE x3.36 BY"))
    with pytest.raises(ValueError):
        kits.lef_sizes(path)


def test_build_refuses_a_wrong_kit_name(capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main(["build", "--kit", "nokit"])
    assert stop.value.code == 2
    assert "invalid choice: 'nokit'" in capsys.readouterr().err

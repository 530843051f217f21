import json

import pytest

from flatnetdrive import cli, stepstudy

KIT = "sky130hd"
CORNER = "tt_025C_1v80"
CELL = "sky130_fd_sc_hd__ebufn_4"
LIBERTY = f"flatnetdrive_{KIT}_{CORNER}.lib"
SLEWS = (0.01, 0.1)
LOADS = (0.0005, 0.005)
# ns, by table: rows of slews, columns of loads
BASE = {"cell_rise": [[1.0, 1.2], [1.4, 1.6]], "cell_fall": [[0.010, 0.03], [0.05, 0.07]],
        "rise_transition": [[0.2, 0.4], [0.3, 0.5]], "fall_transition": [[0.25, 0.45], [0.35, 0.55]]}
DISABLE = {"cell_rise": [[0.08, 0.08], [0.12, 0.12]], "cell_fall": [[0.09, 0.09], [0.13, 0.13]]}
OUTCAP = {0.1: 3.0, 0.5: 3.1, 0.9: 3.2}          # fF by share of the supply
BENCH = {"model_0_to_z_ps": 81.0, "model_1_to_z_ps": 92.0, "held_0_to_z_ps": 80.0, "held_1_to_z_ps": 90.0}


def table(name, rows):
    values = ", \\\n".join(f'"{", ".join(f"{v:.9g}" for v in row)}"' for row in rows)
    return (f"        {name} (delay_2x2) {{\n"
            f'          index_1 ("{", ".join(map(str, SLEWS))}");\n'
            f'          index_2 ("{", ".join(map(str, LOADS))}");\n'
            f"          values ( \\\n{values} \\\n          );\n        }}\n")


def liberty(tables=None, disable=None):
    tables = tables or BASE
    disable = disable or DISABLE
    timing = "".join(table(name, rows) for name, rows in tables.items())
    held = "".join(table(name, rows) for name, rows in disable.items())
    held += "".join(f'        {name} (scalar) {{\n          values ("0");\n        }}\n'
                    for name in ("rise_transition", "fall_transition"))
    return (f"/* study fixture */\nlibrary (flatnetdrive_{KIT}_{CORNER}) {{\n"
            '  time_unit : "1ns";\n  capacitive_load_unit (1, pf);\n'
            f"  cell ({CELL}) {{\n    pin (Z) {{\n      direction : output;\n"
            '      timing () {\n        related_pin : "A";\n        timing_sense : positive_unate;\n'
            '        timing_type : combinational;\n        when : "!TE_B";\n'
            f"{timing}      }}\n"
            '      timing () {\n        related_pin : "TE_B";\n        timing_sense : positive_unate;\n'
            '        timing_type : three_state_disable;\n'
            f"{held}      }}\n    }}\n  }}\n}}\n")


def outcap_report(values=None):
    values = values or OUTCAP
    points = [dict(kit=KIT, corner=CORNER, cell=CELL, output="Z", vector="A=1,TE_B=0",
                   group="three-state, driver on", share=share, voltage=share * 1.8, c_model_ff=value,
                   c_ac_ff=3.0, frequency_hz=1e7, problem=None) for share, value in values.items()]
    return json.dumps(dict(points=points))


def make_build(folder, tables=None, disable=None, outcap=None, bench=None):
    (folder / "lib" / KIT).mkdir(parents=True)
    (folder / "lib" / KIT / LIBERTY).write_text(liberty(tables, disable))
    (folder / "reports" / "disable").mkdir(parents=True)
    (folder / "reports" / "outcap.json").write_text(outcap_report(outcap))
    figures = bench or BENCH
    (folder / "reports" / "disable" / f"{CORNER}.txt").write_text(
        "".join(f"{name} = {value:.4f}\n" for name, value in figures.items()) + "held_ratio = 0.1000\n")
    return folder


def moved(name, row, column, value, base=BASE):
    tables = {key: [list(r) for r in rows] for key, rows in base.items()}
    tables[name][row][column] = value
    return tables


@pytest.fixture
def fine(tmp_path):
    return make_build(tmp_path / "fine" / "build")


def study(coarse, fine):
    return stepstudy.compare(coarse, fine, KIT, CORNER)


def test_identical_builds_move_nothing(tmp_path, fine):
    result = study(make_build(tmp_path / "coarse" / "build"), fine)
    assert result.passed and result.worst().tenths == 0.0
    kinds = result.kinds()
    assert {"cell_rise", "fall_transition", "three_state_disable cell_fall", "outcap three-state, driver on",
            "bench disable"} <= set(kinds)
    assert sum(1 for move in result.moves if move.kind == "cell_rise") == 4


# 1.0 ns: a tenth of 5% is 5 ps; 10 ps: a tenth of the 2 ps floor is 0.2 ps
@pytest.mark.parametrize("name, row, column, inside, past", [
    ("cell_rise", 0, 0, 1.00499, 1.00501),
    ("cell_fall", 0, 0, 0.0101999, 0.0102001),
])
def test_liberty_move_just_inside_and_just_past_a_tenth(tmp_path, fine, name, row, column, inside, past):
    near = study(make_build(tmp_path / "inside" / "build", moved(name, row, column, inside)), fine)
    assert near.passed and 0.99 < near.worst().tenths <= 1.0
    assert near.worst().entry.startswith(f"ebufn_4 A->Z when !TE_B combinational {name} [{row},{column}]")
    far = study(make_build(tmp_path / "past" / "build", moved(name, row, column, past)), fine)
    assert not far.passed and 1.0 < far.worst().tenths < 1.01


def test_outcap_move_just_inside_and_just_past_a_tenth(tmp_path, fine):
    # three-state, driver on: 0.191 fF, a tenth 0.0191 fF
    near = study(make_build(tmp_path / "inside" / "build", outcap={**OUTCAP, 0.5: 3.1 + 0.01909}), fine)
    assert near.passed and near.worst().kind.startswith("outcap") and 0.99 < near.worst().tenths <= 1.0
    far = study(make_build(tmp_path / "past" / "build", outcap={**OUTCAP, 0.5: 3.1 + 0.01911}), fine)
    assert not far.passed and far.worst().entry == "ebufn_4 Z A=1,TE_B=0 at 0.9 V"


def test_bench_move_just_inside_and_just_past_a_tenth(tmp_path, fine):
    # held 90 ps: 5% is 4.5 ps, a tenth 0.45 ps
    near = study(make_build(tmp_path / "inside" / "build", bench={**BENCH, "model_1_to_z_ps": 92.449}), fine)
    assert near.passed and near.worst().entry == "model_1_to_z_ps"
    far = study(make_build(tmp_path / "past" / "build", bench={**BENCH, "model_1_to_z_ps": 92.451}), fine)
    assert not far.passed and far.worst().kind == "bench disable" and far.worst().tenths > 1.0


@pytest.mark.parametrize("first, second, entry", [
    (moved("cell_rise", 1, 1, 1.62), moved("fall_transition", 0, 1, 0.4505), "cell_rise [1,1]"),
    (moved("cell_rise", 1, 1, 1.602), moved("fall_transition", 0, 1, 0.46), "fall_transition [0,1]"),
])
@pytest.mark.parametrize("reverse", [False, True])
def test_worst_entry_is_named_in_either_order(tmp_path, first, second, entry, reverse):
    one = make_build(tmp_path / "one" / "build", first)
    two = make_build(tmp_path / "two" / "build", second)
    result = study(*((two, one) if reverse else (one, two)))
    assert f"combinational {entry}" in result.worst().entry
    assert not result.passed


def test_table_prints_the_worst_entry_of_each_kind(tmp_path, fine):
    coarse = make_build(tmp_path / "coarse" / "build", moved("rise_transition", 1, 0, 0.31),
                        disable=moved("cell_fall", 1, 1, 0.131, DISABLE))
    lines = []
    assert stepstudy.run(coarse, fine, KIT, [CORNER], log=lines.append) == 1
    text = "\n".join(lines)
    assert "rise_transition [1,0] at 0.1 ns, 0.0005 pF" in text
    assert "TE_B->Z three_state_disable cell_fall [1,1]" in text
    assert "past a tenth of its bound" in text


def broken_liberty(folder):
    path = folder / "lib" / KIT / LIBERTY
    path.unlink()


def garbled_value(folder):
    path = folder / "lib" / KIT / LIBERTY
    path.write_text(path.read_text().replace("1.4, 1.6", "1.4, nan", 1))


def short_row(folder):
    path = folder / "lib" / KIT / LIBERTY
    path.write_text(path.read_text().replace("1.4, 1.6", "1.4", 1))


def missing_table(folder):
    path = folder / "lib" / KIT / LIBERTY
    text = path.read_text()
    start = text.index("        fall_transition (delay_2x2)")
    path.write_text(text[:start] + text[text.index("        }\n", start) + 10:])


def missing_report(folder):
    (folder / "reports" / "outcap.json").unlink()


def garbled_point(folder):
    path = folder / "reports" / "outcap.json"
    path.write_text(path.read_text().replace("3.1", "null", 1))


def other_corner_only(folder):
    path = folder / "reports" / "outcap.json"
    path.write_text(path.read_text().replace(CORNER, "tt_n40C_1v40"))


def missing_bench(folder):
    (folder / "reports" / "disable" / f"{CORNER}.txt").unlink()


def garbled_figure(folder):
    path = folder / "reports" / "disable" / f"{CORNER}.txt"
    path.write_text(path.read_text().replace("81.0000", "eighty-one"))


@pytest.mark.parametrize("damage", [broken_liberty, garbled_value, short_row, missing_table, missing_report,
                                    garbled_point, other_corner_only, missing_bench, garbled_figure])
@pytest.mark.parametrize("side", ["coarse", "fine"])
def test_missing_or_garbled_input_fails(tmp_path, damage, side, capsys):
    folders = {name: make_build(tmp_path / name / "build") for name in ("coarse", "fine")}
    damage(folders[side])
    with pytest.raises(stepstudy.StudyError):
        study(folders["coarse"], folders["fine"])
    code = cli.main(["step-study", str(folders["coarse"]), str(folders["fine"]), "--kit", KIT, "--corner", CORNER])
    assert code == 2
    assert "flatnetdrive:" in capsys.readouterr().err

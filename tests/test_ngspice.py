import numpy as np
import pytest

from flatnetdrive import kits, ngspice
from flatnetdrive.ngspice import SpiceError, check_log, parse_wrdata

GOOD_DATA = "time v(out)\n0 0.0\n1e-12 0.25\n2e-12 1.2\n"
DECK = f"* test deck\n.options gmin={kits.project_gmin():g}\nV1 a 0 1\n.end\n"


def fake_ngspice(tmp_path, body):
    """A stand-in for ngspice that counts its runs in `runs`, then runs `body` in the deck folder."""
    script = tmp_path / "ngspice"
    script.write_text(f"#!/bin/sh\necho run >> {tmp_path / 'runs'}\n{body}\n")
    script.chmod(0o755)
    return script


def run_count(tmp_path):
    path = tmp_path / "runs"
    return len(path.read_text().splitlines()) if path.exists() else 0


def cached_files(build_folder):
    return [path for path in (build_folder / "cache").rglob("*") if path.is_file()]


def write(tmp_path, text):
    path = tmp_path / "out.txt"
    path.write_text(text)
    return path


def test_parse(tmp_path):
    table = parse_wrdata(write(tmp_path, "time V(OUT)\n0 1.5\n1e-12 -2e-3\n"))
    assert list(table) == ["time", "v(out)"]
    assert np.array_equal(table["v(out)"], [1.5, -2e-3])


def test_parse_missing_file(tmp_path):
    with pytest.raises(SpiceError, match="wrote no out.txt"):
        parse_wrdata(tmp_path / "out.txt")


@pytest.mark.parametrize("text, message", [
    ("time v(out)\n0 0.0\n1e-12 nan\n", "NaN or infinite"),
    ("time v(out)\n0 0.0\n1e-12 inf\n", "NaN or infinite"),
    ("time v(out)\n0 0.0\n1e-12 0.2 0.3\n", "out.txt:3: 3 fields"),
    ("time v(out)\n0 0.0\n1e-12\n", "out.txt:3: 1 fields"),
    ("time v(out)\n0 0.0\n1e-12 0.2x\n", "out.txt:3:"),
    ("time v(out)\n", "holds no data"),
    ("", "holds no data"),
])
def test_parse_bad_file(tmp_path, text, message):
    with pytest.raises(SpiceError, match=message):
        parse_wrdata(write(tmp_path, text))


def test_check_log_passes_clean_and_ignored_lines():
    check_log("Circuit: test deck\nWarning: model type ignored\nERROR: (ignored) x\nNo. of Data Rows : 3\n")


@pytest.mark.parametrize("line", [
    "Error: unknown subckt: xinv",
    "  error on line 3",
    "Fatal error in transient",
    "Error on line 4: could not find a valid modelname",
    "doAnalyses: TRAN:  Timestep too small; simulation(s) aborted",
    "Transient solution failed",
])
def test_check_log_raises(line):
    with pytest.raises(SpiceError, match="ngspice reported"):
        check_log(f"Circuit: test deck\n{line}\nNo. of Data Rows : 3\n")


@pytest.mark.parametrize("body, message", [
    (f"printf '{GOOD_DATA}' > out.txt\nexit 1", "exited with 1"),
    (f"printf '{GOOD_DATA}' > out.txt\necho 'Error: unknown subckt'", "unknown subckt"),
    ("true", "wrote no out.txt"),
    ("printf 'time v(out)\\n0 nan\\n' > out.txt", "NaN"),
])
def test_run_fails_without_caching(tmp_path, build_folder, body, message):
    binary = fake_ngspice(tmp_path, body)
    with pytest.raises(SpiceError, match=message):
        ngspice.run(DECK, "kit", ["out.txt"], binary=str(binary))
    assert run_count(tmp_path) == 1
    assert not cached_files(build_folder)


def test_run_missing_binary(tmp_path, build_folder):
    with pytest.raises(SpiceError, match="not installed"):
        ngspice.run(DECK, "kit", ["out.txt"], binary=str(tmp_path / "absent"))


def test_run_caches(tmp_path, build_folder):
    binary = fake_ngspice(tmp_path, f"printf '{GOOD_DATA}' > out.txt")
    first = ngspice.run(DECK, "kit", ["out.txt"], binary=str(binary))
    assert len(cached_files(build_folder)) == 1

    second = ngspice.run(DECK, "kit", ["out.txt"], binary=str(binary))
    assert run_count(tmp_path) == 1
    assert np.array_equal(first["out.txt"]["v(out)"], [0.0, 0.25, 1.2])
    assert np.array_equal(second["out.txt"]["v(out)"], first["out.txt"]["v(out)"])
    assert np.array_equal(second["out.txt"]["time"], first["out.txt"]["time"])

    ngspice.run(DECK + "* another\n", "kit", ["out.txt"], binary=str(binary))
    assert run_count(tmp_path) == 2


def test_run_without_cache(tmp_path, build_folder):
    binary = fake_ngspice(tmp_path, f"printf '{GOOD_DATA}' > out.txt")
    for _ in range(2):
        ngspice.run(DECK, "kit", ["out.txt"], cache=False, binary=str(binary))
    assert run_count(tmp_path) == 2
    assert not (build_folder / "cache").exists()


def test_run_ignores_output_of_an_earlier_run(tmp_path, build_folder):
    failing = fake_ngspice(tmp_path, f"printf '{GOOD_DATA}' > out.txt\necho 'Error: unknown subckt'")
    with pytest.raises(SpiceError):
        ngspice.run(DECK, "kit", ["out.txt"], binary=str(failing))

    silent = fake_ngspice(tmp_path, "true")
    with pytest.raises(SpiceError, match="wrote no out.txt"):
        ngspice.run(DECK, "kit", ["out.txt"], binary=str(silent))


def test_deck_header_follows_model_content(tmp_path):
    model = tmp_path / "models.lib"
    model.write_text(".model nch nmos level=1 vto=0.4\n")
    before = ngspice.deck_header("title", [model])
    assert f"parser {ngspice.PARSER_VERSION}" in before

    model.write_text(".model nch nmos level=1 vto=0.45\n")
    after = ngspice.deck_header("title", [model])
    assert after != before
    assert ngspice.deck_key(after) != ngspice.deck_key(before)


def test_deck_header_follows_parser_version(tmp_path, monkeypatch):
    model = tmp_path / "models.lib"
    model.write_text(".model nch nmos level=1 vto=0.4\n")
    before = ngspice.deck_header("title", [model])
    monkeypatch.setattr(ngspice, "PARSER_VERSION", ngspice.PARSER_VERSION + 1)
    after = ngspice.deck_header("title", [model])
    assert after != before
    assert ngspice.deck_key(after) != ngspice.deck_key(before)


def test_project_copy_keeps_the_key_of_its_netlists(tmp_path, monkeypatch):
    def deck(root):
        netlist = root / "build" / "extracted" / "cell.spice"
        netlist.parent.mkdir(parents=True, exist_ok=True)
        netlist.write_text(".subckt cell a y\n.ends\n")
        monkeypatch.setattr(ngspice, "ROOT", root)
        text = ngspice.deck_header("title", [netlist]) + f"\n.include {netlist}\n"
        return ngspice.deck_key(text)

    main = deck(tmp_path / "main")
    assert deck(tmp_path / "copy") == main

    # a netlist elsewhere in the copy is another deck
    monkeypatch.setattr(ngspice, "ROOT", tmp_path / "copy")
    moved = tmp_path / "copy" / "build" / "extracted" / "fault" / "cell.spice"
    moved.parent.mkdir(parents=True)
    moved.write_text(".subckt cell a y\n.ends\n")
    assert ngspice.deck_key(ngspice.deck_header("title", [moved]) + f"\n.include {moved}\n") != main


def test_deck_header_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        ngspice.deck_header("title", [tmp_path / "absent.lib"])


def test_spiceinit_is_written_and_keyed(tmp_path, build_folder):
    # the fake ngspice copies the .spiceinit it finds into its output
    binary = fake_ngspice(tmp_path, f"printf '{GOOD_DATA}' > out.txt\ncat .spiceinit > seen.txt 2>/dev/null || true")
    ngspice.run(DECK, "kit", ["out.txt"], binary=str(binary))
    ngspice.run(DECK, "kit", ["out.txt"], binary=str(binary), init=("set ngbehavior=hsa",))
    assert run_count(tmp_path) == 2
    seen = sorted(p.read_text() for p in (build_folder / "run").rglob("seen.txt"))
    assert seen == ["", "set ngbehavior=hsa\n"]
    ngspice.run(DECK, "kit", ["out.txt"], binary=str(binary), init=("set ngbehavior=hsa",))
    assert run_count(tmp_path) == 2


def raw_file(path, names, rows, flags="real", declared=None):
    header = ["Title: test", "Date: now", "Plotname: DC transfer characteristic", f"Flags: {flags}",
              f"No. Variables: {declared or len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    data = np.asarray(rows, "<c16" if flags == "complex" else "<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data)
    return path


def test_parse_raw(tmp_path):
    path = raw_file(tmp_path / "a.raw", ["v(v-sweep)", "V(OUT)", "i(vm)"], [[0, 1.5, -2e-3], [0.1, 1.4, -1e-3]])
    table = ngspice.parse_raw(path)
    assert table["v(out)"].tolist() == [1.5, 1.4]
    assert table["i(vm)"].tolist() == [-2e-3, -1e-3]


def test_parse_raw_complex(tmp_path):
    path = raw_file(tmp_path / "a.raw", ["frequency", "i(vp0o)"], [[1e7, -2e-4 - 3e-7j]], flags="complex")
    table = ngspice.parse_raw(path)
    assert table["i(vp0o)"].tolist() == [-2e-4 - 3e-7j]
    assert table["frequency"].real.tolist() == [1e7]


@pytest.mark.parametrize("make, message", [
    (lambda p: p.write_text("Title: x\nVariables:\n"), "not a binary raw"),
    (lambda p: raw_file(p, ["a", "b"], [[0, 1]], flags="padded"), "neither real nor complex"),
    (lambda p: p.write_bytes(raw_file(p, ["a", "b"], [[0, 1j]], flags="complex").read_bytes()[:-8]),
     "not 1 points of 2"),
    (lambda p: raw_file(p, ["a", "b"], [[0, 1 + 1j * np.inf]], flags="complex"), "NaN"),
    (lambda p: raw_file(p, ["a", "b"], [[0, 1]], declared=3), "header says 3"),
    (lambda p: p.write_bytes(raw_file(p, ["a", "b"], [[0, 1]]).read_bytes()[:-4]), "not 1 points of 2"),
    (lambda p: raw_file(p, ["a", "b"], [[0, np.nan]]), "NaN"),
])
def test_parse_raw_refuses_garbled_files(tmp_path, make, message):
    path = tmp_path / "bad.raw"
    make(path)
    with pytest.raises(SpiceError, match=message):
        ngspice.parse_raw(path)


def test_parse_raw_missing_file(tmp_path):
    with pytest.raises(SpiceError, match="wrote no"):
        ngspice.parse_raw(tmp_path / "absent.raw")


def test_run_keeps_named_columns_and_refuses_missing_ones(tmp_path, build_folder):
    binary = fake_ngspice(tmp_path, f"printf '{GOOD_DATA}' > out.txt")
    table = ngspice.run(DECK, "kit", ["out.txt"], binary=str(binary), keep={"out.txt": ["v(out)"]})
    assert list(table["out.txt"]) == ["v(out)"]
    with pytest.raises(SpiceError, match="lacks v\\(absent\\)"):
        ngspice.run(DECK + "* other\n", "kit", ["out.txt"], binary=str(binary), keep={"out.txt": ["v(absent)"]})


def test_cached_entry_without_a_kept_column_runs_again(tmp_path, build_folder):
    binary = fake_ngspice(tmp_path, f"printf '{GOOD_DATA}' > out.txt")
    ngspice.run(DECK, "kit", ["out.txt"], binary=str(binary), keep={"out.txt": ["time"]})
    ngspice.run(DECK, "kit", ["out.txt"], binary=str(binary), keep={"out.txt": ["time"]})
    assert run_count(tmp_path) == 1
    table = ngspice.run(DECK, "kit", ["out.txt"], binary=str(binary), keep={"out.txt": ["time", "v(out)"]})
    assert run_count(tmp_path) == 2
    assert table["out.txt"]["v(out)"].tolist() == [0.0, 0.25, 1.2]


def test_refused_log_line_fails_without_caching(tmp_path, build_folder):
    binary = fake_ngspice(tmp_path, f"printf '{GOOD_DATA}' > out.txt\necho 'Note: Transient op started'")
    with pytest.raises(SpiceError, match="Transient op started"):
        ngspice.run(DECK, "kit", ["out.txt"], binary=str(binary), refuse=(r"transient op",))
    assert not cached_files(build_folder)

    ngspice.run(DECK, "kit", ["out.txt"], binary=str(binary))
    assert run_count(tmp_path) == 2


# the project's gmin

GMIN = 1e-20


@pytest.mark.parametrize("text", [
    ".options reltol=1e-5 gmin=1e-20\n.end\n",
    ".OPTION GMIN=1e-20\n.control\noption gmin=1e-21\nop\n.endc\n",
    ".options gmin=1e-20\n.options gmin = 1.0e-20 abstol=1e-12\n",
], ids=["options", "check-line", "twice-alike"])
def test_deck_at_the_project_gmin_runs(text):
    ngspice.check_gmin(text, GMIN)


@pytest.mark.parametrize("text, words", [
    (".options reltol=1e-5\n.end\n", "sets no gmin"),
    (".options gmin=1e-12\n", "1e-12"),
    (".options gmin=1.01e-20\n", "1.01e-20"),
    (".options gmin=1e-20\n.control\noption gmin=1e-20\n.endc\n", "line 3"),
    (".options gmin=1e-20\n.control\noption gmin=1e-22\n.endc\n", "1e-22"),
    (".options gmin=1e-20\nB1 a 0 v=gmin=3\n", "outside an option line"),
    (".options gmin=tiny\n", "not a number"),
], ids=["none", "default", "just-off", "check-at-gmin", "check-too-small", "other-line", "garbled"])
def test_deck_off_the_project_gmin_is_refused(text, words):
    with pytest.raises(SpiceError, match=words):
        ngspice.check_gmin(text, GMIN)


def test_run_refuses_a_deck_off_the_project_gmin(tmp_path, build_folder):
    binary = fake_ngspice(tmp_path, "exit 0")
    with pytest.raises(SpiceError, match="sets no gmin"):
        ngspice.run("* no gmin\nV1 a 0 1\n.end\n", "kit", ["out.txt"], binary=str(binary))
    assert run_count(tmp_path) == 0


@pytest.mark.parametrize("text, message", [
    ("a = 1\nb = 2\nb = 3\n", "printed twice with different values"),
    ("a = 1\nb = 2x\n", "is not a number"),
    ("a = 1\nb = inf\n", "is not a finite number"),
    ("a = 1\n", "lacks b"),
])
def test_printed_figures_refuse_garbled_output(tmp_path, text, message):
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(ngspice.SpiceError, match=message):
        ngspice.printed_figures(tmp_path / "run.log", ("a", "b"))


def test_printed_figures_take_equal_repeats(tmp_path):
    (tmp_path / "run.log").write_text("a = 1\nnoise\n b = 2 \nb = 2\n")
    assert ngspice.printed_figures(tmp_path / "run.log", ("a", "b")) == {"a": 1.0, "b": 2.0}
    with pytest.raises(ngspice.SpiceError, match="not found"):
        ngspice.printed_figures(tmp_path / "absent.log", ("a",))

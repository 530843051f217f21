import pytest

from conftest import characterise_cells
from flatnetdrive import ngspice


@pytest.fixture
def requests(monkeypatch):
    decks = []
    original = ngspice.run

    def recording(text, *args, **kwargs):
        decks.append(text)
        return original(text, *args, **kwargs)

    monkeypatch.setattr(ngspice, "run", recording)
    return decks


def test_changed_netlist_changes_only_its_own_session(kit, corner, stacked_netlists, tmp_path, requests):
    copies = {}
    for name, path in stacked_netlists.items():
        copies[name] = tmp_path / path.name
        copies[name].write_text(path.read_text())
    characterise_cells(kit, corner, copies)
    before = set(requests)
    requests.clear()

    # one device of nand2_1 twice as long
    text = copies["sg13g2_nand2_1"].read_text()
    line = next(line for line in text.splitlines() if line.startswith("X1 "))
    copies["sg13g2_nand2_1"].write_text(text.replace(line, line.replace("l=0.13u", "l=0.26u")))
    characterise_cells(kit, corner, copies)

    # every other deck is the same text, so the cache serves it
    changed = [deck for deck in requests if deck not in before]
    titles = [deck.splitlines()[0] for deck in changed]
    assert len(changed) == 6, f"changed {titles}"
    assert all(str(copies["sg13g2_nor2_2"]) not in deck for deck in changed), titles
    for title in ("flatnetdrive forced outputs", "flatnetdrive free outputs"):
        states = [deck for deck in changed if deck.startswith(title)]
        assert len(states) == 1 and str(copies["sg13g2_nand2_1"]) in states[0], title
    segments = [deck for deck in changed if deck.startswith(("flatnetdrive segment", "flatnetdrive stage summary"))]
    assert len(segments) == 4 and all("l=0.26u" in deck for deck in segments)


def test_unchanged_netlists_rerun_nothing(kit, corner, stacked_netlists, spice_runs):
    characterise_cells(kit, corner, dict(stacked_netlists))
    spice_runs.clear()
    characterise_cells(kit, corner, dict(stacked_netlists))
    assert spice_runs == []

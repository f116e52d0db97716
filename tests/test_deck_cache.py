import pytest

from wicktail import deck_cache
from wicktail.deck_cache import CacheError, DeckCache, closure, deck_key, subcircuits

NETLIST = """* cells
.subckt pump out in vss
XM1 out in vss vss sg13_lv_nmos w=1u l=0.13u
XM2 out mid vss mirror
.ends
.subckt mirror a b vss
R1 a b 1k
.ends
.subckt vco outp outn vss
XL outp outn vss coil
.ends
.subckt coil a b vss
L1 a b 1n
.ends
"""
BODY = "pump bench\nxdut out in 0 pump\n.tran 1n 10n\n"


def key_of(netlist=NETLIST, body=BODY, header="* tt\n.temp 27\n", init="set num_threads=1\n", root="/project"):
    return deck_key(body, header, netlist, init, root)


# CLOSURE
def test_closure_follows_instances_and_stops_at_kit_devices():
    reached = closure(subcircuits(NETLIST), BODY)
    assert [text.split()[1] for text in reached] == ["mirror", "pump"]


def test_continuation_lines_are_joined():
    body = "bench\nxdut out in\n+ 0 pump\n"
    assert len(closure(subcircuits(NETLIST), body)) == 2


def test_unclosed_subcircuit_fails():
    with pytest.raises(CacheError):
        subcircuits(".subckt pump a b\nR1 a b 1k\n")


def test_twice_defined_subcircuit_fails():
    with pytest.raises(CacheError):
        subcircuits(NETLIST + ".subckt pump a\n.ends\n")


# KEY
def test_key_moves_with_a_cell_the_deck_reaches():
    assert key_of() != key_of(NETLIST.replace("R1 a b 1k", "R1 a b 2k"))


def test_key_ignores_a_cell_the_deck_does_not_reach():
    assert key_of() == key_of(NETLIST.replace("L1 a b 1n", "L1 a b 2n"))


def test_key_moves_with_corner_deck_and_set_up():
    assert key_of() != key_of(header="* ss\n.temp 125\n")
    assert key_of() != key_of(body=BODY.replace("10n", "20n"))
    assert key_of() != key_of(init="set num_threads=2\n")


def test_key_ignores_the_project_path():
    assert key_of(init="setcs sourcepath = ( '/a/b' )\n", root="/a/b") == \
        key_of(init="setcs sourcepath = ( '/c/d' )\n", root="/c/d")


def test_key_moves_with_an_included_project_file(tmp_path):
    (tmp_path / "level.spice").write_text("R9 a b 1k\n")
    body = "bench\n.include level.spice\nxdut out in 0 pump\n"
    first = deck_key(body, "", NETLIST, "", tmp_path)
    (tmp_path / "level.spice").write_text("R9 a b 3k\n")
    assert deck_key(body, "", NETLIST, "", tmp_path) != first


def test_missing_included_file_fails(tmp_path):
    with pytest.raises(CacheError):
        deck_key("bench\n.include nothing.spice\n", "", NETLIST, "", tmp_path)


# ENTRIES
def test_second_run_of_a_key_gets_the_first_output(tmp_path):
    cache = DeckCache(tmp_path / "cache")
    calls = []

    def simulate(folder, value):
        def write():
            calls.append(value)
            (folder / "run.log").write_text(f"x = {value}\n")
        return write

    first, second = tmp_path / "first", tmp_path / "second"
    first.mkdir(), second.mkdir()
    assert cache.run("k", first, simulate(first, 1)) is False
    assert cache.run("k", second, simulate(second, 2)) is True
    assert calls == [1]
    assert (second / "run.log").read_text() == "x = 1\n"


def test_failed_simulation_keeps_no_entry(tmp_path):
    cache = DeckCache(tmp_path / "cache")

    def fail():
        raise RuntimeError("ngspice failed")

    with pytest.raises(RuntimeError):
        cache.run("k", tmp_path, fail)
    assert not (tmp_path / "cache" / "k").exists()


def test_missing_named_output_fails(tmp_path):
    with pytest.raises(CacheError):
        DeckCache(tmp_path / "cache").run("k", tmp_path, lambda: None, ["out.dat"])
    assert not (tmp_path / "cache" / "k").exists()


def test_default_folder_follows_the_environment(tmp_path, monkeypatch):
    monkeypatch.setenv("WICKTAIL_DECK_CACHE", str(tmp_path / "x"))
    assert deck_cache.default_folder() == tmp_path / "x"

# Tests of the latch scheme study
import pytest

from satlink import SatlinkError, corners
from satlink.char import ngspice
from satlink.studies import latch

# One corner's worst DC figures that meet every rule
CLEAN = {"steering_pct": 98.0, "margin_mv": 100.0, "tail_ua": 240.0, "supply_ua": 240.0, "term_pct": 1.0, "swing_mv": 340.0}


def record(name, tt_ghz, ss_ghz, misses=()):
    worse = None if None in (tt_ghz, ss_ghz) else min(tt_ghz, ss_ghz)
    return {"name": name, "misses": list(misses), "worse_ghz": worse}


@pytest.mark.parametrize("order", [0, 1])
def test_scheme_faster_at_its_worse_corner_is_chosen_in_either_order(order):
    # The first divides faster at tt but slower at ss, its worse corner
    print(f"choosing in order {order}")
    tt_fast = record("tt fast", 6.0, 3.0)
    even = record("even", 4.0, 3.5)
    records = [tt_fast, even] if order == 0 else [even, tt_fast]

    assert latch.choose(records) == (even, True)


def test_scheme_that_breaks_a_rule_is_never_chosen():
    print("choosing between a faster scheme with a miss and a slower clean one")
    assert latch.choose([record("fast", 6.0, 5.0, ["ss steering 94.90% under 95%"]), record("clean", 4.0, 3.5)])[0]["name"] == "clean"


def test_scheme_that_divides_at_no_grid_frequency_is_never_chosen():
    print("choosing between a scheme that never divides at ss and one that does")
    assert latch.choose([record("never", 6.0, None), record("slow", 3.0, 2.6)])[0]["name"] == "slow"


def test_no_eligible_scheme_chooses_none():
    print("choosing among schemes that all miss")
    assert latch.choose([record("never", 6.0, None), record("hot", 5.0, 4.0, ["tt tail 270.0 uA over 265 uA"])]) == (None, False)


@pytest.mark.parametrize("order", [0, 1])
def test_without_a_clean_scheme_the_fastest_with_only_replica_misses_is_chosen_in_either_order(order):
    print(f"choosing among schemes with misses in order {order}")
    term = record("term", 4.0, 3.9, ["tt I (2s - 1) -3.23% from the replica's", "ss I (2s - 1) +4.62% from the replica's"])
    faster = record("faster", 5.0, 4.5, ["ss I (2s - 1) +4.79% from the replica's", "ss steering 94.00% under 95%"])
    slower = record("slower", 4.0, 3.7, ["ss I (2s - 1) +4.00% from the replica's"])
    records = [term, faster, slower] if order == 0 else [slower, faster, term]

    assert latch.choose(records) == (term, False)


def test_scheme_whose_current_cannot_follow_vbn_is_never_chosen():
    print("choosing with a scheme whose terms spread over the corners")
    spread = record("spread", 6.0, 5.0, ["I (2s - 1) moves by 10.4% between the corners, more than any mirror ratio can hold within 2%"])

    assert latch.choose([spread]) == (None, False)


def test_choice_sentence_lists_what_stays_open():
    print("writing the choice sentence")
    term = record("term", 4.0, 3.9, ["ss I (2s - 1) +4.62% from the replica's"])

    assert latch.choice(term, False).endswith("which stay open: ss I (2s - 1) +4.62% from the replica's.")
    assert latch.choice(term, True) == "Chosen scheme: term, which meets every rule."


@pytest.mark.parametrize("name, value, said", [
    ("steering_pct", 94.99, "steering 94.99% under 95%"),
    ("margin_mv", 49.9, "tail margin 49.9 mV under 50 mV"),
    ("tail_ua", 265.1, "tail 265.1 uA over 265 uA"),
    ("term_pct", 2.01, "I (2s - 1) +2.01% from the replica's"),
    ("term_pct", -2.01, "I (2s - 1) -2.01% from the replica's"),
])
def test_figure_just_past_a_rule_is_a_miss(name, value, said):
    print(f"checking {name} = {value}")
    assert latch.misses({**CLEAN, name: value}) == [said]


@pytest.mark.parametrize("name, value", [("steering_pct", 95.0), ("margin_mv", 50.0), ("tail_ua", 265.0), ("term_pct", -2.0)])
def test_figure_on_a_rule_is_no_miss(name, value):
    print(f"checking {name} = {value}")
    assert latch.misses({**CLEAN, name: value}) == []


@pytest.mark.parametrize("order", [0, 1])
def test_worst_state_takes_least_steering_and_margin_and_furthest_term_in_either_order(order):
    print(f"taking the worst of two states in order {order}")
    hold = {**CLEAN, "steering_pct": 96.0, "margin_mv": 120.0, "term_pct": -1.5, "tail_ua": 230.0}
    track = {**CLEAN, "steering_pct": 99.9, "margin_mv": 80.0, "term_pct": 1.2, "tail_ua": 235.0}
    states = {"hold": hold, "track": track} if order == 0 else {"track": track, "hold": hold}
    found = latch.worst(states)

    assert found["steering_pct"] == 96.0
    assert found["margin_mv"] == 80.0
    assert found["term_pct"] == -1.5
    assert found["tail_ua"] == 235.0


def test_term_of_a_state_with_raised_vss_is_left_out_but_its_margin_counts():
    print("taking the worst of a state with VSS raised")
    states = {"hold": {**CLEAN, "term_pct": 1.0}, "hold_vss": {**CLEAN, "term_pct": -3.0, "margin_mv": 40.0}}
    found = latch.worst(states)

    assert found["term_pct"] == 1.0
    assert found["margin_mv"] == 40.0


def test_latch_netlist_has_its_ports_and_a_prestage_only_where_the_scheme_has_one():
    print("writing both schemes' netlists")
    plain, staged = latch.SCHEMES[0], latch.SCHEMES[1]

    for scheme in (plain, staged):
        text = scheme.netlist()
        assert ".subckt satlink_latch_1 D D_N CLK CLK_N Q Q_N VBN VDD VSS" in text
        assert sum(line.startswith("XMT ") for line in text.splitlines()) == 1
        assert sum(line.startswith("XMD1_") for line in text.splitlines()) == 5
    assert "vck CK CLK 0" in plain.netlist() and "XMPT " not in plain.netlist()
    assert "vck CK CLK 0" not in staged.netlist() and "XMPT " in staged.netlist()


def test_sized_scheme_keeps_every_size_but_the_tail():
    print("resizing a scheme's tail")
    sized = latch.SCHEMES[2].sized(11)

    assert sized.tail_fingers == 11
    assert (sized.pair, sized.clock, sized.pre_load_l, sized.prestage) == (latch.SCHEMES[2].pair, latch.SCHEMES[2].clock, 5.5, True)


@pytest.mark.parametrize("output", ["", "q = 1.1\n", "Error: no such vector tail\n"])
def test_missing_or_garbled_dc_run_fails_the_study(monkeypatch, tmp_path, output):
    print(f"checking a DC run that printed {output!r}")
    monkeypatch.setattr(ngspice, "simulate", lambda label, deck, folder, stream=None: output)

    with pytest.raises(SatlinkError):
        latch.dc(latch.SCHEMES[0], corners.corner("ss"), tmp_path)


def test_missing_waves_fail_the_divider_search(monkeypatch, tmp_path):
    print("checking a divider run that wrote no waves")
    monkeypatch.setattr(ngspice, "simulate", lambda label, deck, folder, stream=None: "")

    with pytest.raises(SatlinkError):
        latch.run_dividers(latch.SCHEMES[0], corners.corner("ss"), tmp_path, [3.0], "grid", True)


def test_tailless_netlist_has_no_tail_and_puts_its_clock_sources_on_vss():
    print("writing the tail-less netlist")
    text = latch.tailless_netlist()

    assert ".subckt satlink_latch_1 D D_N CLK CLK_N Q Q_N VBN VDD VSS" in text
    assert "XMT " not in text
    assert any(line.startswith("XMC1 NT CK VSS VSS sg13_lv_nmos") for line in text.splitlines())
    assert any(line.startswith("XMDD_1 VH VH VSS VSS") for line in text.splitlines())


def test_report_names_the_chosen_scheme_and_every_miss(tmp_path):
    print("writing a latch study report")
    clean = {**record("clean", 4.0, 3.5), "corners": {"tt": {**CLEAN, "chain": {"fmax_ghz": 4.0}, "ideal": {"fmax_ghz": 5.0}, "oscillates": {"low": False, "high": False}},
                                                       "ss": {**CLEAN, "chain": {"fmax_ghz": 3.5}, "ideal": {"fmax_ghz": 4.0}, "oscillates": {"low": False, "high": False}}}}
    hot = {**record("hot", None, None, ["tt tail 270.0 uA over 265 uA"]), "corners": {"tt": {**CLEAN, "tail_ua": 270.0}, "ss": CLEAN}}
    out = tmp_path / "table.md"
    latch.report([clean, hot], out, "a test")
    text = out.read_text()

    assert text.startswith("<!-- Generated by satlink.studies.latch from a test; do not edit. -->")
    assert "Chosen scheme: clean, which meets every rule." in text
    assert "| clean | ss | 98.00 | 100.0 | 240.0 | 240.0 | 1.00 | 3.50 | 4.00 | no |" in text
    assert "| hot | tt | 98.00 | 100.0 | 270.0 | 240.0 | 1.00 | - | - | - |" in text
    assert "| hot | tt tail 270.0 uA over 265 uA |" in text


@pytest.mark.parametrize("terms, said", [
    ([-8.0, -4.01], []),
    ([-8.0, -3.98], ["I (2s - 1) moves by 4.0% between the corners, more than any mirror ratio can hold within 2%"]),
    ([-3.98, -8.0], ["I (2s - 1) moves by 4.0% between the corners, more than any mirror ratio can hold within 2%"]),
])
def test_terms_spread_over_the_corners_past_twice_the_rule_miss(terms, said):
    print(f"checking terms {terms}")
    assert latch.spread_misses(terms) == said

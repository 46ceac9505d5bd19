# Tests of the latch scheme study
import bisect
import re

import pytest

from satlink import SatlinkError, corners
from satlink.benches import measure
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


# Reach a chained divider's CLK pins at 0.65 ns, as the chosen scheme's clock does at ss, and an ideal one's at 5 ps
ARRIVAL_NS = {True: 0.65, False: 0.005}
# Edge a synthetic clock and output over a tenth of a clock period, sampled 50 times a period
EDGE = 0.1
POINTS_A_PERIOD = 50


def levels(time, edges, width):
    """A level between 0 and 1 that starts at 0 and ramps to the other level over width from each edge."""
    found = []
    for t in time:
        n = bisect.bisect_right(edges, t)
        if n == 0:
            found.append(0.0)
            continue
        share = min(1.0, (t - edges[n - 1]) / width)
        before, after = (n - 1) % 2, n % 2
        found.append(before + (after - before) * share)
    return found


def divider_waves(deck, divides_to, dies_above=None, short_ns=0.0, short_below=None):
    """wrdata text like a divider deck's, whose output swings 150 mV above divides_to GHz and 300 mV up to it.

    The clock first crosses at ARRIVAL_NS and the run ends there plus span_ns, as the deck stops it. Above dies_above
    GHz the clock never reaches the divider, and the run ends at the bound on its arrival. short_ns ends the run
    earlier, at every frequency or below short_below GHz.
    """
    frequency = float(re.search(r"at ([0-9.]+) GHz", deck.splitlines()[0]).group(1))
    chained = "through a chain" in deck.splitlines()[0]
    names = re.search(r"^wrdata waves.txt (.*)$", deck, re.M).group(1).split()
    vdd = float(re.search(r"^vdd VDD 0 (\S+)$", deck, re.M).group(1))
    period = 1e-9 / frequency
    dies = dies_above is not None and frequency > dies_above
    arrival = 1e-9 * ARRIVAL_NS[chained]
    short = short_ns if short_below is None or frequency < short_below else 0.0
    end = 1e-9 * (latch.bound_ns(frequency, chained) if dies else ARRIVAL_NS[chained] + latch.span_ns(frequency) - short)
    step = period / POINTS_A_PERIOD
    time = [k * step for k in range(int(end / step) + 2)]

    # Cross at the arrival and every half period after it, and toggle the output after each falling edge of CLK
    width = EDGE * period
    clock = levels(time, [arrival - width / 2 + k * period / 2 for k in range(int(2 * end / period) + 2)], width)
    if dies:
        clock = [0.0] * len(time)
    output = levels(time, [arrival + (0.8 + k) * period for k in range(int(end / period) + 1)], width)
    swing = 0.3 if frequency <= divides_to else 0.15

    # Write CLK and CLK_N, Q and Q_N, then the replica on its target
    columns = [[vdd - 0.3 * (1 - c) for c in clock], [vdd - 0.3 * c for c in clock],
               [vdd - swing * (1 - q) for q in output], [vdd - swing * q for q in output],
               [vdd] * len(time), [vdd * (1 - corners.SWING_OF_VDD)] * len(time)]
    rows = [" ".join(f"{value:.9e}" for value in [t] + [column[i] for column in columns]) for i, t in enumerate(time)]
    return "\n".join([" ".join(["time"] + names)] + rows) + "\n"


def fake_simulator(monkeypatch, divides_to, dies_above=None, short_ns=0.0, short_below=None):
    """Replace ngspice with one that writes a divider's waves; returns the frequencies that it simulated."""
    simulated = []

    def simulate(label, deck, folder, stream=None):
        ngspice.check_deck(deck)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "waves.txt").write_text(divider_waves(deck, divides_to, dies_above, short_ns, short_below))
        simulated.append(float(re.search(r"at ([0-9.]+) GHz", deck.splitlines()[0]).group(1)))
        return ""

    monkeypatch.setattr(ngspice, "simulate", simulate)
    return simulated


def deck_of(frequency, chained, tmp_path):
    paths = latch.files(latch.SCHEMES[2], corners.corner("ss"), tmp_path)
    deck, names = latch.divider_deck(paths, 1.08, frequency, chained)
    return deck.splitlines(), names


@pytest.mark.parametrize("chained, clock", [(True, ("ck_24", "ckn_24")), (False, ("ck_0", "ckn_0"))])
def test_divider_deck_holds_one_divider_at_one_frequency_sensing_its_own_clock(tmp_path, chained, clock):
    print(f"writing a divider deck, clock {'through a chain' if chained else 'ideal'}")
    lines, names = deck_of(3.41, chained, tmp_path)
    ngspice.check_deck("\n".join(lines))

    assert sum(line.endswith(" satlink_latch_1") for line in lines) == 2
    assert sum(line.endswith(" satlink_buf_1") for line in lines) == (24 if chained else 0)
    assert sum(line.startswith("vck_ ") for line in lines) == 1
    assert f"xla qbn qb {clock[0]} {clock[1]} qa qan VBN VDD VSS satlink_latch_1" in lines
    assert f"bclock_diff clock_diff 0 v=v({clock[0]})-v({clock[1]})" in lines
    assert names == [f"v({clock[0]})", f"v({clock[1]})", "v(qb)", "v(qbn)", "v(rep_y)", "v(rep_y_n)"]


@pytest.mark.parametrize("chained, bound, stop", [(True, "1.7333n", "15.2230n"), (False, "0.2933n", "13.7830n")])
def test_divider_deck_stops_at_its_clocks_arrival_then_after_its_periods(tmp_path, chained, bound, stop):
    # Bound the arrival by 60 ps a chain cell and a clock period, and run 2 settling and 20 judged output periods and
    # one clock period from it, 45 clock periods of 293.3 ps
    print(f"reading the stops of a divider deck at 3.41 GHz, clock {'through a chain' if chained else 'ideal'}")
    lines, _ = deck_of(3.41, chained, tmp_path)
    control = lines[lines.index(".control"):]
    limit = ngspice.points("5p", stop, "5p")

    assert control.index(f"stop after {limit}") < control.index("stop when v(clock_diff) > 0") < control.index(f"stop when time > {bound}")
    assert f"tran 5p {stop} 0 5p" in control
    assert "  meas tran first when v(clock_diff)=0 rise=1" in control
    assert "  let finish = first + 13.1965n" in control
    assert control.index("  delete all") < control.index(f"  stop after {limit}") < control.index("  stop when time > $&finish") < control.index("  resume")


def test_divider_runs_are_judged_from_their_clocks_arrival(monkeypatch, tmp_path):
    print("judging dividers at 3.0 and 4.0 GHz that divide to 3.5 GHz")
    simulated = fake_simulator(monkeypatch, 3.5)
    found = latch.run_dividers(latch.SCHEMES[2], corners.corner("ss"), tmp_path, [4.0, 3.0], "fmax", True)

    assert sorted(simulated) == [3.0, 4.0]
    assert found[3.0].divides and found[3.0].least_swing_mv == pytest.approx(300, abs=0.01)
    assert not found[4.0].divides
    assert "swings 150.0 mV, under 200 mV" in found[4.0].reason


@pytest.mark.parametrize("chained", [True, False])
def test_divider_search_starts_from_the_chosen_schemes_figure_and_ends_on_the_grid(monkeypatch, tmp_path, chained):
    print(f"searching a divider that divides to 3.0 GHz, clock {'through a chain' if chained else 'ideal'}")
    simulated = fake_simulator(monkeypatch, 3.0)
    found = latch.divider_fmax(latch.SCHEMES[2], corners.corner("ss"), tmp_path, chained)
    start = measure.grid_index(latch.START_GHZ[chained]["ss"])

    assert sorted(simulated[:2]) == [measure.grid_frequency(start), measure.grid_frequency(start + 1)]
    assert found["fmax_ghz"] == 2.9717
    assert measure.grid_frequency(measure.grid_index(2.9717) + 1) > 3.0
    assert found["least_swing_mv"] == pytest.approx(300, abs=0.01)


def test_clock_that_dies_in_the_chain_fails_the_divider_at_that_frequency(monkeypatch, tmp_path):
    print("searching a divider whose clock dies in the chain above 3.2 GHz")
    fake_simulator(monkeypatch, 5.0, dies_above=3.2)
    found = latch.divider_fmax(latch.SCHEMES[2], corners.corner("ss"), tmp_path, True)

    assert found["fmax_ghz"] == 3.1536
    assert measure.grid_frequency(measure.grid_index(3.1536) + 1) > 3.2


def test_divider_that_divides_nowhere_has_no_fmax(monkeypatch, tmp_path):
    print("searching a divider that never divides")
    simulated = fake_simulator(monkeypatch, 0.0)
    found = latch.divider_fmax(latch.SCHEMES[2], corners.corner("ss"), tmp_path, True)

    assert found["fmax_ghz"] is None
    assert min(simulated) == measure.LOWEST_GHZ
    assert found["note"].startswith(f"divides at no frequency down to {measure.LOWEST_GHZ:g} GHz: output period 1 of 20")


def test_divider_that_divides_only_at_the_lowest_frequency_has_it_as_fmax(monkeypatch, tmp_path):
    print("searching a divider that divides only at 0.5 GHz")
    fake_simulator(monkeypatch, 0.5)

    assert latch.divider_fmax(latch.SCHEMES[2], corners.corner("ss"), tmp_path, True)["fmax_ghz"] == 0.5


def test_divider_run_that_ends_before_its_periods_fails_the_search(monkeypatch, tmp_path):
    print("searching a divider whose runs end 0.1 ns early")
    fake_simulator(monkeypatch, 5.0, short_ns=0.1)

    with pytest.raises(measure.MeasureError, match=r"fmax_3.4136: the run ends at .* before its 20 judged output periods"):
        latch.divider_fmax(latch.SCHEMES[2], corners.corner("ss"), tmp_path, True)


def test_divider_that_divides_nowhere_but_whose_low_runs_end_early_fails_the_search(monkeypatch, tmp_path):
    print("searching a divider that never divides, whose runs under 1 GHz end 1 ns early")
    fake_simulator(monkeypatch, 0.0, short_ns=1.0, short_below=1.0)

    with pytest.raises(measure.MeasureError, match=r"fmax_0.6468: the run ends at .* before its 20 judged output periods"):
        latch.divider_fmax(latch.SCHEMES[2], corners.corner("ss"), tmp_path, True)

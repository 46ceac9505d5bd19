# Tests of the cell circuits
import pytest

from satlink.circuit import Circuit, CircuitError, Mos, Rppd, Tap


def small_circuit(ports=None, outputs=None, devices=None):
    """A valid one-transistor circuit that each test breaks in one way."""
    return Circuit(
        name="small",
        ports=ports or ["A", "Y", "VDD", "VSS"],
        outputs=outputs or ["Y"],
        devices=devices or [
            Mos("M1", "nmos", d="Y", g="A", s="VSS", w=1.0, l=0.13),
            Rppd("R1", a="VDD", b="Y", w=0.5, l=1.0),
            Tap("T1", "ptap1", net="VSS", w=1.0, l=0.3),
        ],
    )


def test_tap_of_one_square_micron_prints_one_pico():
    tap = Tap("T1", "ptap1", net="VSS", w=1.0, l=1.0)

    assert tap.spice().endswith(" A=1p P=4u")


@pytest.mark.parametrize("name", ["T1", "T2"])
def test_buffer_tap_prints_area_and_perimeter_of_its_size(buffer, name):
    tap = buffer.device(name)

    # Compute area and perimeter by hand
    area = tap.w * tap.l
    perimeter = 2 * (tap.w + tap.l)

    assert tap.spice().endswith(f" A={area:g}p P={perimeter:g}u")


def test_buffer_taps_print_hand_values(buffer):
    # T1 is 14.2 by 0.3 um and T2 is 1 by 0.3 um
    assert buffer.device("T1").spice() == "RT1 VSS sub! ptap1 A=4.26p P=29u"
    assert buffer.device("T2").spice() == "RT2 VDD well ntap1 A=0.3p P=2.6u"


def test_small_circuit_passes_check():
    assert small_circuit().check().name == "small"


def test_buffer_passes_check(buffer):
    assert buffer.check() is buffer


@pytest.mark.parametrize("device, message", [
    (Tap("T1", "ptap1", net="VSS", w=1.0, l=0.3), "device names repeat"),
    (Tap("T2", "ntap1", net="VDD", w=0.5, l=0.3), "T2: an ntap1 must be at least 1 um wide")],
    ids=["repeated_device_names", "ntap1_under_one_micron_wide"])
def test_check_fails_on_added_device(device, message):
    circuit = small_circuit()
    circuit.devices.append(device)

    with pytest.raises(CircuitError, match=message):
        circuit.check()


@pytest.mark.parametrize("index, device, message", [
    (2, Tap("T1", "ntap1", net="VDD", w=1.0, l=0.3), "no ptap1"),
    (0, Mos("M1", "nmos", d="Y", g="A", s="VSS", w=0.28, l=0.13, ng=2), "M1: finger width 0.140 um is under 0.15 um"),
    (0, Mos("M1", "nokit", d="Y", g="A", s="VSS", w=1.0, l=0.13), "M1: unknown MOS kind 'nokit'"),
    (1, Rppd("R1", a="VDD", b="Y", w=0.4, l=1.0), "R1: rppd w=0.4 l=1.0 is under 0.5 um")],
    ids=["without_ptap1", "mos_finger_under_minimum_width", "unknown_mos_kind", "rppd_under_minimum_width"])
def test_check_fails_on_changed_device(index, device, message):
    circuit = small_circuit()
    circuit.devices[index] = device

    with pytest.raises(CircuitError, match=message):
        circuit.check()


def test_check_fails_on_port_reaching_no_device():
    circuit = small_circuit(ports=["A", "Y", "VDD", "VSS", "B"])

    with pytest.raises(CircuitError, match=r"ports \['B'\] reach no device"):
        circuit.check()


def test_check_fails_on_output_that_is_no_port():
    circuit = small_circuit(outputs=["Y", "Z"])

    with pytest.raises(CircuitError, match=r"outputs \['Z'\] are not ports"):
        circuit.check()


def test_direction_of_unknown_port_fails(buffer):
    with pytest.raises(CircuitError, match="no port B"):
        buffer.direction("B")


def test_directions_of_buffer_ports(buffer):
    directions = {port: buffer.direction(port) for port in buffer.ports}

    assert directions == {"A": "input", "A_N": "input", "Y": "output", "Y_N": "output",
                          "VBN": "input", "VDD": "power", "VSS": "ground"}


def test_rppd_ohms_match_hand_calculation():
    resistor = Rppd("R1", a="VDD", b="Y", w=0.5, l=2.65)

    # Sum body 260 * 2.65 / 0.506 and two contacts of 35 / 0.5
    assert resistor.ohms == pytest.approx(1361.660 + 140.0, abs=0.01)


def test_rppd_of_double_length_is_less_than_double_resistance():
    short = Rppd("R1", a="VDD", b="Y", w=0.5, l=2.65)
    long = Rppd("R2", a="VDD", b="Y", w=0.5, l=5.3)

    # Expect the shortfall to be the contacts, 2 * 35 / 0.5 ohm
    assert long.ohms < 2 * short.ohms
    assert 2 * short.ohms - long.ohms == pytest.approx(140.0)


def test_inout_port_has_its_own_direction():
    circuit = Circuit(name="ends", ports=["P", "VDD", "VSS"], inouts=["P"],
                      devices=[Rppd("R1", a="VDD", b="P", w=10.0, l=1.655), Tap("T1", "ptap1", net="VSS", w=0.3, l=1.0)])
    print("checking a circuit with an inout port")
    assert circuit.check() is circuit
    assert [circuit.direction(port) for port in circuit.ports] == ["inout", "power", "ground"]


def test_check_fails_on_inout_that_is_no_port():
    circuit = small_circuit()
    circuit.inouts = ["Z"]

    with pytest.raises(CircuitError, match=r"inouts \['Z'\] are not ports"):
        circuit.check()


def test_check_fails_on_port_that_is_output_and_inout():
    circuit = small_circuit()
    circuit.inouts = ["Y"]

    with pytest.raises(CircuitError, match=r"ports \['Y'\] are both outputs and inouts"):
        circuit.check()

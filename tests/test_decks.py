import pytest

from kemix import decks, noise_bench, testmode, waves

ENV = {"header": "/h.spice", "netlist": "/n.spice", "folder": ".", "vdd": 1.62, "temp": -40.0}


def test_fill_replaces_every_placeholder():
    text = "v1 a 0 {{level}}\nr1 a b {{value}}\n.param x={vdd}\n"
    filled = decks.fill(text, {"level": 1.8, "value": "50"})
    assert filled == "v1 a 0 1.8\nr1 a b 50\n.param x={vdd}\n"


def test_fill_rejects_a_placeholder_without_value():
    with pytest.raises(waves.MeasurementError):
        decks.fill("v1 a 0 {{level}} {{other}}", {"level": 1.8})


def test_fill_rejects_a_value_without_placeholder():
    with pytest.raises(waves.MeasurementError):
        decks.fill("v1 a 0 {{level}}", {"level": 1.8, "stray": 2})


def test_load_fails_on_a_missing_deck():
    with pytest.raises(waves.MeasurementError):
        decks.load("bench/nodeck.sp", {})


def test_noise_block_deck_is_filled():
    deck = noise_bench.block_deck(ENV, 10.0, 324.0)
    assert "{{" not in deck and "}}" not in deck
    assert ".include /h.spice" in deck and "vsupply vdd 0 1.62" in deck
    # the source resistance each TIA copy sees: 4 (50 + 10) and 4 (324 + 10)
    assert "tia_copies source=240.0" in deck
    assert "tia_copies source=1336.0" in deck
    assert "rf_length=5.74" in deck.split("xsecondary", 1)[1].splitlines()[0]


def test_block_deck_has_no_ideal_bias():
    deck = noise_bench.block_deck(ENV, 10.0, 324.0)
    for line in deck.splitlines():
        fields = line.split()
        if fields and fields[0][0].lower() in "iv":
            # only the supply and AC drives with no DC value remain
            assert fields[0].lower() == "vsupply" or "dc 0" in line, line


def test_test_mode_deck_is_filled(monkeypatch):
    captured = {}

    def run(deck, name, folder):
        captured["deck"] = deck
        raise waves.MeasurementError("stop after the deck")

    monkeypatch.setattr(testmode, "compile_sequencer", lambda folder: None)
    monkeypatch.setattr(testmode.spice, "run", run)
    with pytest.raises(waves.MeasurementError):
        testmode.run_test_mode(ENV)
    deck = captured["deck"]
    assert "{{" not in deck
    assert "vsupply vdd 0 1.62" in deck and ".subckt kemix" in deck
    assert "pwl(0 0 3e-07 0 3.01e-07 1.62)" in deck

"""Bit decision on synthetic dout waveforms."""

import numpy as np
import pytest

from jorwen import bits

VDD = 1.8
START = 1e-6


def waveform(sent, rise, fall, period=bits.BIT_PERIOD, edge=20e-9, invert=False):
    """dout that follows the sent bits with the given carrier-on and carrier-off delays."""
    time = np.linspace(0, START + len(sent) * period, 40001)
    level = np.zeros_like(time)
    for index, bit in enumerate(sent):
        if bit:
            on = START + index * period + rise
            off = START + (index + 1) * period + fall
            if index > 0 and sent[index - 1]:
                on = START + index * period
            if index + 1 < len(sent) and sent[index + 1]:
                off = START + (index + 1) * period
            level = np.maximum(level, np.clip((time - on) / edge, 0, 1) * np.clip((off - time) / edge, 0, 1))
    if invert:
        level = 1 - level
    return time, level * VDD


def test_known_pattern_and_delays():
    sent = bits.sent_bits()
    time, dout = waveform(sent, rise=0.4e-6, fall=1.2e-6)
    decision = bits.decide(time, dout, VDD, START, sent)
    assert decision.received == sent
    assert decision.errors == 0
    assert decision.rise_s == pytest.approx(0.4e-6 + 10e-9, abs=5e-9)
    assert decision.fall_s == pytest.approx(1.2e-6 - 10e-9, abs=5e-9)


def test_rise_and_fall_are_not_swapped():
    sent = bits.sent_bits()
    time, dout = waveform(sent, rise=1.2e-6, fall=0.4e-6)
    decision = bits.decide(time, dout, VDD, START, sent)
    assert decision.rise_s > decision.fall_s + 0.7e-6


def test_inverted_dout_is_caught():
    sent = bits.sent_bits()
    time, dout = waveform(sent, rise=0.4e-6, fall=0.6e-6, invert=True)
    assert bits.decide(time, dout, VDD, START, sent).errors >= len(sent) - 2


def test_factor_of_two_timing_is_caught():
    sent = bits.sent_bits()
    time, dout = waveform(sent, rise=0.4e-6, fall=0.6e-6, period=2 * bits.BIT_PERIOD)
    assert bits.decide(time, dout, VDD, START, sent).errors > 0
    time, dout = waveform(sent, rise=0.4e-6, fall=0.6e-6, period=0.5 * bits.BIT_PERIOD)
    assert bits.decide(time, dout, VDD, START, sent).errors > 0


def test_lone_bits_lost_to_a_long_fall():
    sent = bits.sent_bits()
    time, dout = waveform(sent, rise=0.3e-6, fall=4.5e-6)
    decision = bits.decide(time, dout, VDD, START, sent)
    assert decision.errors > 0


def test_mid_rail_and_missing_samples_are_errors():
    sent = bits.sent_bits()
    time, dout = waveform(sent, rise=0.4e-6, fall=0.6e-6)
    half = bits.decide(time, np.full_like(dout, VDD / 2), VDD, START, sent)
    assert half.errors == len(sent)
    cut = time < START + 10 * bits.BIT_PERIOD
    short = bits.decide(time[cut], dout[cut], VDD, START, sent)
    assert short.received[-1] is None
    assert short.errors >= len(sent) - 10


@pytest.mark.parametrize("garble", ["nan", "length", "order", "empty"])
def test_garbled_waveform_fails(garble):
    sent = bits.sent_bits()
    time, dout = waveform(sent, rise=0.4e-6, fall=0.6e-6)
    if garble == "nan":
        dout[100] = np.nan
    elif garble == "length":
        dout = dout[:-1]
    elif garble == "order":
        time = time[::-1]
    else:
        time, dout = time[:0], dout[:0]
    with pytest.raises(ValueError):
        bits.decide(time, dout, VDD, START, sent)


def test_eye_margin_picks_the_worst_bit_in_either_order():
    sent = [0, 1, 0, 1]
    time = np.linspace(0, START + 4 * bits.BIT_PERIOD, 4001)
    centres = [START + (k + 0.5) * bits.BIT_PERIOD for k in range(4)]
    cases = [([0.0, 6e-3, 1e-3, 4e-3], 1.2e-3), ([1.5e-3, 6e-3, 0.0, 3e-3], 0.5e-3),
             ([2.0e-3, 6e-3, 0.0, 6e-3], 0.2e-3)]
    for values, expected in cases:
        difference = np.interp(time, centres, values)
        margin = bits.eye_margin(time, difference, START, sent, 2.5e-3, 2.2e-3)
        assert margin == pytest.approx(expected, abs=5e-6)


def test_envelope_edges():
    points = bits.envelope([0, 1, 1, 0], START)
    assert points[1] == (START + bits.BIT_PERIOD, 0)
    assert points[2] == (START + bits.BIT_PERIOD + 10e-9, 1)
    assert points[3] == (START + 3 * bits.BIT_PERIOD, 1)

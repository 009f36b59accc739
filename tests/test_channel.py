"""Channel model tests"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from jurtex import channel

UI = 500e-12
EDGE = 60e-12
STEPS = 32
SPAN = 256

# tolerances in parts of the main cursor
NETLIST_TOLERANCE = 0.01
ANALYTIC_TOLERANCE = 0.02


def report(text):
    print(text, flush=True)


def test_flat_response_gives_the_pulse_back():
    times, freqs = channel.pulse_grid(UI, STEPS, SPAN)
    pulse = channel.pulse_from_response(np.ones(freqs.size), UI, EDGE, STEPS, SPAN)[1]
    middle = int(round((UI + EDGE) / 2 / (times[1] - times[0])))
    report(f"flat response: middle {pulse[middle]:.4f} V, area {pulse.sum() * (times[1] - times[0]) / UI:.4f} UI")
    assert pulse[middle] == pytest.approx(1.0, abs=0.01)
    assert pulse.sum() * (times[1] - times[0]) == pytest.approx(UI, rel=1e-3)
    assert abs(pulse[int(2 * UI / (times[1] - times[0]))]) < 0.01


@pytest.mark.parametrize("variant", ["14", "18"])
def test_analytic_loss_at_one_gigahertz(variant):
    loss = channel.loss_db(channel.s21(variant, [1e9]))[0]
    conductor, dielectric = channel.loss_split(variant)
    report(f"channel{variant}: analytic {loss:.3f} dB, conductor {conductor:.2f} dB, dielectric {dielectric:.2f} dB")
    assert loss == pytest.approx(float(variant), abs=0.01)
    assert conductor + dielectric == pytest.approx(float(variant), abs=0.5)


def test_longer_variant_loses_more():
    freqs = np.array([0.1e9, 0.5e9, 2e9])
    report(f"loss 14 {channel.loss_db(channel.s21('14', freqs))}, 18 {channel.loss_db(channel.s21('18', freqs))}")
    assert np.all(channel.loss_db(channel.s21("18", freqs)) > channel.loss_db(channel.s21("14", freqs)))
    assert channel.length("18") > channel.length("14")


@pytest.mark.parametrize("variant", ["14", "18"])
def test_netlist_against_line(variant, tmp_path):
    times, freqs = channel.pulse_grid(UI, STEPS, SPAN)

    # run AC on the FFT grid
    report(f"channel{variant}: ngspice AC, {freqs.size} points to {freqs[-1] / 1e9:.0f} GHz")
    measured_freqs, measured = channel.measured_s21(variant, 0, freqs[-1], freqs.size, tmp_path / "ac")
    assert np.allclose(measured_freqs, freqs, rtol=1e-6, atol=1.0)
    loss = channel.loss_db(measured[np.argmin(np.abs(freqs - 1e9))])
    report(f"channel{variant}: netlist loss at 1 GHz {loss:.3f} dB")
    assert loss == pytest.approx(float(variant), abs=0.2)

    # run a one-UI pulse in transient
    stop = channel.phase_delay(variant) + 40 * UI
    report(f"channel{variant}: ngspice transient to {stop * 1e9:.1f} ns")
    transient_times, transient = channel.measured_pulse(variant, UI, EDGE, stop, times[1], tmp_path / "tran")
    count = min(transient.size, times.size)
    assert np.allclose(transient_times[:count], times[:count], atol=1e-15)

    # compare with pulses from both spectra
    from_netlist = channel.pulse_from_response(measured / 2, UI, EDGE, STEPS, SPAN)[1]
    from_line = channel.pulse_from_response(channel.s21(variant, freqs) / 2, UI, EDGE, STEPS, SPAN)[1]
    cursor = from_line.max()
    assert np.allclose(channel.pulse_response(variant, UI, EDGE, STEPS, SPAN)[1], from_line, atol=1e-6 * cursor)
    netlist_error = np.abs(transient[:count] - from_netlist[:count]).max() / cursor
    line_error = np.abs(transient[:count] - from_line[:count]).max() / cursor
    report(f"channel{variant}: main cursor {cursor * 1e3:.1f} mV, transient against AC FFT "
           f"{100 * netlist_error:.2f} %, against the line {100 * line_error:.2f} %")
    assert transient.max() > 0.9 * cursor
    assert netlist_error < NETLIST_TOLERANCE
    assert line_error < ANALYTIC_TOLERANCE


def test_netlist_header_and_ports():
    text = channel.netlist(14)
    report(text.splitlines()[0])
    assert text.startswith("* channel14 written by jurtex.channel")
    assert ".subckt channel14 inp inn outp outn" in text
    assert "DC resistance" in text and "conductor" in text
    assert channel.element_count(text) < 600


def test_swing_with_ffe_off():
    swing14, _ = channel.swing_ffe_off("14")
    swing18, _ = channel.swing_ffe_off("18")
    report(f"FFE-off swing at 1.71 V and 55 ohm: channel14 {swing14:.3f} Vppd, channel18 {swing18:.3f} Vppd")
    assert swing14 >= 0.9
    assert swing18 < swing14
    assert channel.swing_ffe_off("14", vdd=0.855)[0] == pytest.approx(swing14 / 2, rel=1e-6)


@pytest.mark.parametrize("name", ["1x", "16", "", "channel"])
def test_garbled_variant_fails(name):
    with pytest.raises(ValueError, match="unknown channel variant"):
        channel.netlist(name)
    environment = dict(os.environ, PYTHONPATH=str(Path(channel.__file__).resolve().parents[1]))
    result = subprocess.run([sys.executable, "-m", "jurtex.channel", "netlist", name],
                            capture_output=True, text=True, env=environment)
    report(f"netlist {name!r}: exit {result.returncode}, {result.stderr.strip()}")
    assert result.returncode != 0
    assert "unknown channel variant" in result.stderr
    assert result.stdout == ""

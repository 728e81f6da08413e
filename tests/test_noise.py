"""Noise budget and DCO noise measurement tests"""

import numpy as np
import pytest

import dco_noise
import dynamics
import noise

CARRIER_HZ = 5.75e9


# Integrated jitter

def test_flat_spectrum_has_its_closed_form_jitter():
    print("checking -100 dBc/Hz flat over 100 kHz to 100 MHz at 5.75 GHz")
    frequency = np.geomspace(1e5, 1e8, 31)
    expected = np.sqrt(2 * 1e-10 * (1e8 - 1e5)) / (2 * np.pi * CARRIER_HZ)
    assert expected == pytest.approx(3.912e-12, rel=1e-3)
    assert noise.integrated_jitter_s(frequency, np.full(31, -100.0)) == pytest.approx(expected, rel=1e-9)


def test_falling_spectrum_has_its_closed_form_jitter():
    print("checking -80 dBc/Hz at 1 MHz falling 20 dB a decade")
    frequency = np.geomspace(1e4, 1e9, 11)
    ssb = -80 - 20 * np.log10(frequency / 1e6)
    area = 1e-8 * 1e12 * (1 / 1e5 - 1 / 1e8)
    expected = np.sqrt(2 * area) / (2 * np.pi * CARRIER_HZ)
    assert noise.integrated_jitter_s(frequency, ssb) == pytest.approx(expected, rel=1e-9)


def test_only_the_band_counts():
    print("checking that noise outside 100 kHz to 100 MHz is left out")
    frequency = np.array([1e3, 1e5, 1e8, 1e10])
    inside = noise.integrated_jitter_s(frequency, np.array([-40.0, -100.0, -100.0, -40.0]))
    assert inside == pytest.approx(3.912e-12, rel=0.01)


def test_jitter_scales_with_the_carrier_period():
    print("checking that the same L(f) at twice the carrier gives half the jitter")
    frequency = np.geomspace(1e5, 1e8, 5)
    ssb = np.full(5, -95.0)
    assert noise.integrated_jitter_s(frequency, ssb, carrier_hz=2 * CARRIER_HZ) == pytest.approx(
        0.5 * noise.integrated_jitter_s(frequency, ssb), rel=1e-12)


def test_conversions_round_trip():
    print("checking dBc/Hz to s^2/Hz and back")
    ssb = np.array([-120.0, -90.0, -60.0])
    assert noise.time_psd_to_ssb(noise.ssb_to_time_psd(ssb)) == pytest.approx(ssb)


@pytest.mark.parametrize("frequency, ssb", [
    (np.geomspace(2e5, 1e8, 5), np.full(5, -100.0)),
    (np.geomspace(1e5, 5e7, 5), np.full(5, -100.0)),
    (np.geomspace(1e5, 1e8, 5), np.array([-100.0, np.nan, -100.0, -100.0, -100.0])),
    (np.array([1e5, 1e7, 1e6, 1e8]), np.full(4, -100.0)),
    (np.geomspace(1e5, 1e8, 5), np.full(4, -100.0)),
])
def test_garbled_spectrum_fails(frequency, ssb):
    print("checking that a short, unordered or broken spectrum raises")
    with pytest.raises(noise.NoiseError):
        noise.integrated_jitter_s(frequency, ssb)


def test_negative_density_fails():
    print("checking that a negative density raises")
    with pytest.raises(noise.NoiseError):
        noise.integrate(np.geomspace(1e5, 1e8, 3), np.array([1e-30, -1e-30, 1e-30]))


# Ring noise from the ISF

def test_ring_white_noise_from_a_constant_isf():
    print("checking h^2 S / (2 pi f)^2 for a constant ISF and white current noise")
    offsets = np.geomspace(1e5, 1e8, 4)
    sweep = np.geomspace(1e5, 1e10, 6)
    points = 4
    isf = {"n1": {"phase": [0.0, 0.25, 0.5, 0.75], "isf_s_per_c": [2e3] * 4}}
    spectra = {"n1": {"total": np.full((points, 6), 4e-22), "flicker_n": np.zeros((points, 6)),
                      "flicker_p": np.zeros((points, 6))}}
    white, flicker = noise.ring_time_psd(isf, np.arange(points) / points, sweep, spectra, offsets)
    assert white == pytest.approx(4e6 * 4e-22 / (2 * np.pi * offsets) ** 2)
    assert np.all(flicker == 0)


def test_ring_flicker_cancels_for_a_zero_mean_isf():
    print("checking that flicker does not upconvert through an ISF of zero mean, and does through its mean")
    offsets = np.geomspace(1e5, 1e8, 4)
    sweep = np.geomspace(1e5, 1e10, 6)
    phases = np.arange(8) / 8
    flicker_density = np.outer(np.ones(8), 1e-18 / sweep)
    spectra = {"n1": {"total": flicker_density, "flicker_n": flicker_density, "flicker_p": np.zeros((8, 6))}}
    odd = {"n1": {"phase": list(phases), "isf_s_per_c": list(1e3 * np.sin(2 * np.pi * phases))}}
    offset = {"n1": {"phase": list(phases), "isf_s_per_c": list(1e3 + 1e3 * np.sin(2 * np.pi * phases))}}
    _, cancelled = noise.ring_time_psd(odd, phases, sweep, spectra, offsets)
    white, upconverted = noise.ring_time_psd(offset, phases, sweep, spectra, offsets)
    assert np.max(cancelled / upconverted) < 1e-6
    assert upconverted == pytest.approx(1e6 * 1e-18 / offsets / (2 * np.pi * offsets) ** 2, rel=1e-6)
    assert np.all(white == 0)


def test_header_noise_through_the_fine_gain():
    print("checking S_t = (KDCO / I_LSB)^2 S_I / (f0 2 pi f)^2")
    offsets = np.array([1e5, 1e6, 1e7])
    density = noise.header_time_psd([1e4, 1e9], [1e-22, 1e-22], 2e6, 2e-6, CARRIER_HZ, offsets)
    assert density == pytest.approx((1e12 * 1e-22) / (CARRIER_HZ * 2 * np.pi * offsets) ** 2)
    with pytest.raises(noise.NoiseError):
        noise.header_time_psd([1e4, 1e9], [1e-22, 1e-22], 2e6, 0.0, CARRIER_HZ, offsets)


# Closed loop

def free_running(offsets, level=1e-30):
    budget = noise.Budget(offsets)
    for name in noise.DCO_SOURCES:
        budget.add(name, level * (1e6 / offsets) ** 2)
    return budget


def test_loop_suppresses_dco_noise_inside_its_bandwidth():
    print("checking 1 / (1 + L) on the DCO sources")
    offsets = noise.offset_grid()
    loop = dynamics.Loop.design(dynamics.GAIN_NOMINAL)
    closed = noise.loop_budget(free_running(offsets), loop, 2e6, 5e-12)
    ratio = closed.sources["ring_white"] / free_running(offsets).sources["ring_white"]
    assert ratio[0] < 1e-3
    assert ratio[-1] == pytest.approx(1.0, abs=0.1)


def test_tdc_quantisation_inside_the_bandwidth():
    print("checking the TDC floor 2 (step^2 / 12) / fref at low offsets")
    offsets = noise.offset_grid()
    loop = dynamics.Loop.design(dynamics.GAIN_NOMINAL)
    closed = noise.loop_budget(free_running(offsets), loop, 2e6, 5e-12)
    assert closed.sources["tdc_quantisation"][0] == pytest.approx(2 * (25e-24 / 12) / 250e6, rel=0.01)
    doubled = noise.loop_budget(free_running(offsets), loop, 2e6, 10e-12)
    assert doubled.jitter_s("tdc_quantisation") == pytest.approx(2 * closed.jitter_s("tdc_quantisation"))


def test_fine_quantisation_with_and_without_dither():
    print("checking the fine-code term: first-order dither against plain rounding")
    offsets = noise.offset_grid()
    loop = dynamics.Loop.design(dynamics.GAIN_NOMINAL)
    shaped = noise.loop_budget(free_running(offsets), loop, 2e6, 5e-12)
    plain = noise.loop_budget(free_running(offsets), loop, 2e6, 5e-12, dither_order=0)
    high = -1
    code_seconds = 2e6 / (CARRIER_HZ * 250e6)
    expected = 2 / 12 / 250e6 * code_seconds**2 * abs(loop.dco_transfer(offsets[high])) ** 2
    assert shaped.sources["fine_quantisation"][high] == pytest.approx(expected, rel=1e-9)
    assert plain.jitter_s("fine_quantisation") > 1.5 * shaped.jitter_s("fine_quantisation")


def test_budget_total_and_summary():
    print("checking that sources add in power and the summary says what it is")
    offsets = noise.offset_grid()
    budget = noise.Budget(offsets)
    budget.add("a", np.full(offsets.size, 1e-33))
    budget.add("b", np.full(offsets.size, 3e-33))
    assert budget.jitter_s() == pytest.approx(np.hypot(budget.jitter_s("a"), budget.jitter_s("b")))
    assert "estimate" in budget.label
    assert set(budget.summary()) >= {"a_ps", "b_ps", "total_ps", "total_dbc"}
    with pytest.raises(noise.NoiseError):
        budget.add("c", np.full(3, 1e-33))
    with pytest.raises(noise.NoiseError):
        noise.Budget(offsets).total()


# Kick measurement

def synthetic_edges(period, kicks, shifts, count=200, start=0.0):
    edges = start + period * np.arange(count)
    for (when, _), shift in zip(kicks, shifts):
        edges[edges > when] += shift
    return edges


def test_kick_shifts_recover_known_shifts_and_phases():
    print("checking shifts of +0.2 and -0.1 ps and their phases from a clean edge train")
    period = 180e-12
    kicks = dco_noise.kick_plan(1 / period, first=2e-9)[:6]
    shifts = [0.2e-12, -0.1e-12, 0.05e-12, -0.3e-12, 0.0, 0.15e-12]
    edges = synthetic_edges(period, kicks, shifts)
    measured = dco_noise.kick_shifts(edges, kicks, period)
    assert [item["shift_s"] for item in measured] == pytest.approx(shifts, abs=1e-16)
    expected_phase = [((when - 0.0) / period) % 1.0 for when, _ in kicks]
    assert [item["phase"] for item in measured] == pytest.approx(expected_phase, abs=0.01)
    assert [item["node"] for item in measured] == ["n1", "n2", "n3", "n1", "n2", "n3"]


def test_kick_plan_walks_the_phase_over_one_cycle():
    print("checking that the kicks cover the cycle evenly, ten per node")
    kicks = dco_noise.kick_plan(5e9)
    assert len(kicks) == 30
    phases = sorted(((when - kicks[0][0]) * 5e9) % 1.0 for when, _ in kicks)
    assert np.diff(phases) == pytest.approx(np.full(29, 1 / 30), abs=1e-6)


def test_kick_shifts_fail_on_too_few_edges():
    print("checking that a kick without edges around it raises")
    period = 180e-12
    kicks = [(2e-9, "n1")]
    with pytest.raises(dco_noise.BenchError):
        dco_noise.kick_shifts(np.arange(5) * period, kicks, period)
    with pytest.raises(dco_noise.BenchError):
        dco_noise.kick_shifts(np.arange(40)[::-1] * period, kicks, period)


def test_isf_table_needs_every_node():
    print("checking that a node without kicks raises")
    shifts = [{"node": "n1", "phase": 0.1 * index, "shift_s": 1e-13} for index in range(5)]
    with pytest.raises(dco_noise.BenchError):
        dco_noise.isf_table(shifts)


def test_lsb_current_counts_the_fingers_that_are_on():
    print("checking the LSB current for codes 16, 17 and 255")
    units = [16e-6] * 15
    binary = [1e-6, 2e-6, 4e-6, 8e-6]
    assert dco_noise.lsb_current(units + binary, 16) == pytest.approx(1e-6)
    assert dco_noise.lsb_current(units + binary, 255) == pytest.approx(1e-6)
    skewed = [32e-6] + [16e-6] * 14 + binary
    assert dco_noise.lsb_current(skewed, 17) == pytest.approx(33e-6 / 17)
    with pytest.raises(dco_noise.BenchError):
        dco_noise.lsb_current(units, 16)
    with pytest.raises(dco_noise.BenchError):
        dco_noise.lsb_current(units + binary, 0)


def test_bias_points_follow_the_reference_node():
    print("checking bias points of a sine at quarter cycles from its rising edge")
    period = 200e-12
    time = np.linspace(0, 3 * period, 3001)
    names = ["time", "v(xdco.n3)", "v(xdco.n1)"]
    values = np.column_stack([time, 0.2 + 0.2 * np.sin(2 * np.pi * time / period - 1.0),
                              np.full(time.size, 0.4)])
    states = dco_noise.bias_points(names, values, period, count=4)
    assert [state["v(xdco.n3)"] for state in states] == pytest.approx([0.2, 0.4, 0.2, 0.0], abs=2e-3)
    assert states[2]["v(xdco.n1)"] == pytest.approx(0.4)


def test_garbled_raw_file_fails(tmp_path):
    print("checking that a truncated raw file raises")
    path = tmp_path / "snapshot.raw"
    path.write_text("Title: x\nNo. Variables: 2\nNo. Points: 2\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\n"
                    "Values:\n 0\t0.0\n\t1.0\n 1\t1e-12\n")
    with pytest.raises(dco_noise.BenchError):
        dco_noise.read_ascii_raw(path)
    with pytest.raises(dco_noise.BenchError):
        dco_noise.read_ascii_raw(tmp_path / "missing.raw")


def test_usable_nodes_leave_out_internal_and_driven_nodes():
    print("checking which nodes may take a nodeset")
    assert dco_noise.usable_node("v(xdco.n1)")
    assert not dco_noise.usable_node("v(n.xbias.nm1#di)")
    assert not dco_noise.usable_node("v(xdco.xc1.x_pm_nor2xp33_asap7_75t_r%a.5)")
    assert not dco_noise.usable_node("v(vdd)")
    assert not dco_noise.usable_node("i(vdd)")


MINI_DCO = """.subckt dco ibias vdd vss
Nd ibias ibias vdd vdd pmos_lvt l=20n nfin=2
Nu1 hu1 gu1 vdd vdd pmos_lvt l=20n nfin=8
Ru1 hu1 vring 1k
Nrn1 n1 n3 vss vss nmos_lvt l=20n nfin=6
Nrp1 n1 n3 vring vdd pmos_lvt l=20n nfin=6
Nrn2 n2 n1 vss vss nmos_lvt l=20n nfin=6
Nrp2 n2 n1 vring vdd pmos_lvt l=20n nfin=6
Nrn3 n3 n2 vss vss nmos_lvt l=20n nfin=6
Nrp3 n3 n2 vring vdd pmos_lvt l=20n nfin=6
Nb10 b10 band0 vdd vdd pmos_lvt l=20n nfin=9
Rk10 b10 vdd 1meg
Rfb rin rout 50k
.ends dco
"""


def test_ring_devices_go_to_the_node_they_drive():
    print("checking which devices feed each ring node")
    found = dco_noise.ring_devices(MINI_DCO)
    assert found["n1"] == ["n.xdco.nrn1", "n.xdco.nrp1", "n.xdco.nb10", "r.xdco.rk10"]
    assert found["n2"] == ["n.xdco.nrn2", "n.xdco.nrp2"]
    assert "r.xdco.rfb" in found["n3"]
    assert all("nu1" not in name for names in found.values() for name in names)


def test_ring_devices_fail_without_a_stage():
    print("checking that a DCO cell without a third stage raises")
    with pytest.raises(dco_noise.BenchError):
        dco_noise.ring_devices(MINI_DCO.replace("Nrn3", "Nxx3"))

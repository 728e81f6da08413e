"""Tests of the closed-loop step of the model"""

import numpy as np
import pytest

import ctrl_port
import pll
from plant import Parameters, Plant

PERIOD = 4e-9


def flat():
    """Every band at 3.0 GHz at fine 0 and 5% faster at fine 255, ideal DAC, 5 ps stages, no offsets."""
    return Parameters(
        fine0_hz=np.full((4, 64), 3.0e9),
        fine255_hz=np.full((4, 64), 3.0e9 * 1.05),
        fine_weights=np.concatenate(([1.0, 2.0, 4.0, 8.0], np.full(15, 16.0))),
        stage_delays_s=np.full(40, 5e-12),
        tdc_offset_s=0.0,
        tdc_settle_s=100e-12,
        realign_delay_s=0.0,
    )


def error_of(tdc_q, tdc_sign, target=20):
    ones = bin(tdc_q).count("1")
    return ones - target if tdc_sign else -ones - target


class FixedPort:
    """Stand-in for the logic: the divider held for two edges, then fixed codes; every call is kept."""

    def __init__(self, dco_range=0, band=10, fine=51, p=3, s=0):
        self.codes = dict(dco_range=dco_range, dco_band=band, dco_fine=fine, div_p=p, div_s=s)
        self.reset()

    def reset(self):
        self.words = []
        self.buses = []
        self.div_edges = 0

    def ref_edge(self, tdc_q, tdc_sign, bus=None):
        self.words.append((tdc_q, tdc_sign))
        self.buses.append(dict(zip(("psel", "penable", "pwrite", "paddr", "pwdata"), bus)))
        sync = 1 if len(self.words) <= 2 else 0
        return dict(self.codes, div_sync=sync, lock=0, error=error_of(tdc_q, tdc_sign), saturated=0)

    def div_edge(self):
        self.div_edges += 1


class ProportionalIntegralPort(FixedPort):
    """Stand-in for the logic with a PI filter on e into the fine code, Kp x G near 0.07, Ki = Kp / 64."""

    def __init__(self, sign=1, **codes):
        super().__init__(**codes)
        self.sign = sign
        self.integral = float(self.codes["dco_fine"])

    def ref_edge(self, tdc_q, tdc_sign, bus=None):
        outputs = super().ref_edge(tdc_q, tdc_sign, bus)
        if outputs["div_sync"] or len(self.words) < 5:
            return outputs
        error = self.sign * outputs["error"]
        self.integral += 0.3 / 64 * error
        fine = int(np.clip(round(self.integral + 0.3 * error), 0, 255))
        self.codes["dco_fine"] = fine
        return dict(outputs, dco_fine=fine)


def test_record_has_one_entry_a_cycle():
    record = pll.simulate(flat(), FixedPort(), 40)
    for name in pll.Record.__dataclass_fields__:
        assert len(getattr(record, name)) == 40, name
    assert np.allclose(np.diff(record.time_s), PERIOD, rtol=1e-9, atol=0)
    assert list(record.div_sync[:3]) == [1, 1, 0]
    assert set(record.divide) == {12}


def test_fixed_codes_drift_by_the_frequency_error():
    record = pll.simulate(flat(), FixedPort(fine=51), 12)
    lags = record.phase_error_s[(record.ones > 0) & (record.ones < 40)]
    assert len(lags) >= 4
    assert np.allclose(np.diff(lags), -PERIOD * 0.01 / 1.01, rtol=1e-6, atol=0)
    assert record.frequency_hz[5] == pytest.approx(3.03e9)


def test_port_takes_the_word_of_the_previous_falling_edge():
    port = FixedPort(fine=51)
    record = pll.simulate(flat(), port, 30)
    ones = [bin(word).count("1") for word, _ in port.words]
    signs = [sign for _, sign in port.words]
    assert ones[1:] == list(record.ones[:-1])
    assert signs[1:] == list(record.tdc_sign[:-1])
    assert len(set(ones)) > 5


def test_stopped_reference_skips_edges_and_keeps_the_divider():
    port = FixedPort(fine=0)
    record = pll.simulate(flat(), port, 40, [pll.Reference(10, False), pll.Reference(20, True)])
    assert len(port.words) == 30
    assert list(record.reference[9:21]) == [1] + [0] * 10 + [1]
    assert port.div_edges == 37


def test_writes_take_two_edges_each_in_order():
    port = FixedPort()
    events = [pll.Write(3, pll.N_REQUEST, 17), pll.Write(3, pll.CONTROL, 1), pll.Write(9, pll.PRESET, 5)]
    pll.simulate(flat(), port, 14, events)
    selected = [(index, bus["paddr"], bus["penable"], bus["pwdata"]) for index, bus in enumerate(port.buses)
                if bus["psel"]]
    assert selected == [(3, 0x04, 0, 17), (4, 0x04, 1, 17), (5, 0x00, 0, 1), (6, 0x00, 1, 1),
                        (9, 0x08, 0, 5), (10, 0x08, 1, 5)]
    assert all(bus["pwrite"] for bus in port.buses if bus["psel"])


def test_ramps_move_temperature_supply_and_drift():
    parameters = Parameters.nominal()
    events = [pll.Ramp(10, "temperature", 125.0, 100), pll.Ramp(200, "vdd", 0.71), pll.Ramp(300, "scale", 1.1)]
    record = pll.simulate(parameters, FixedPort(dco_range=1, band=30), 320, events)
    base = record.frequency_hz[0]
    assert record.frequency_hz[9] == pytest.approx(base)
    assert record.frequency_hz[59] / base == pytest.approx(1 + 0.07 / 165 * 50)
    assert record.frequency_hz[150] / base == pytest.approx(1 + 0.07 / 165 * 100)
    assert record.frequency_hz[250] / record.frequency_hz[150] == pytest.approx(1.017)
    assert record.frequency_hz[310] / record.frequency_hz[250] == pytest.approx(1.1)


def test_gain_ramp_scales_the_fine_span():
    parameters = flat()
    record = pll.simulate(parameters, FixedPort(fine=255), 5, [pll.Ramp(0, "gain", 0.5)])
    assert record.frequency_hz[4] == pytest.approx(3.0e9 * 1.025)


def test_unknown_events_fail():
    with pytest.raises(ValueError):
        pll.Ramp(0, "pressure", 1.0)
    with pytest.raises(ValueError):
        pll.simulate(flat(), FixedPort(), 5, ["hop"])


def lock_codes(parameters, n):
    model = Plant(parameters)
    target = n * 250e6
    for band in range(64):
        frequency = model.frequency(1, band, np.arange(256))
        code = int(np.argmin(np.abs(frequency - target)))
        if 64 <= code <= 192:
            return band, code
    raise AssertionError("no band holds N x fref")


def test_proportional_integral_port_locks_with_the_plant_signs():
    parameters = Parameters.nominal()
    band, code = lock_codes(parameters, 12)
    port = ProportionalIntegralPort(dco_range=1, band=band, fine=code - 3)
    record = pll.simulate(parameters, port, 1500)
    assert np.max(np.abs(record.error[-300:])) <= 2
    assert abs(np.mean(record.dco_fine[-300:]) - code) < 2


def test_inverted_sign_never_settles():
    parameters = Parameters.nominal()
    band, code = lock_codes(parameters, 12)
    port = ProportionalIntegralPort(sign=-1, dco_range=1, band=band, fine=code - 3)
    record = pll.simulate(parameters, port, 1500)
    assert np.max(np.abs(record.error[-300:])) > 6


def nominal_gain(parameters, band, code):
    model = Plant(parameters)
    slope = (model.frequency(1, band, code + 8) - model.frequency(1, band, code - 8)) / 16
    step = model.taps()[-1] / 40
    return slope / model.frequency(1, band, code) / 250e6 / step


def test_port_of_the_logic_locks_from_preset_codes():
    parameters = Parameters.nominal()
    band, code = lock_codes(parameters, 12)
    k = round(256 * 287 / 1024 / nominal_gain(parameters, band, code))
    record = pll.simulate(parameters, ctrl_port.CtrlPort(), 800, pll.preset_writes(2, 12, 1, band, code, k))
    locked = int(np.argmax(record.lock))
    assert record.lock[locked] == 1 and locked < 300
    assert np.max(np.abs(record.error[locked:])) <= 2
    assert set(record.divide[locked:]) == {12}


def test_port_of_the_logic_starts_up_and_hops():
    events = pll.startup_writes(2, 17) + [pll.Write(5500, pll.N_REQUEST, 23)]
    record = pll.simulate(Parameters.nominal(), ctrl_port.CtrlPort(), 6500, events)
    assert record.lock[5400] == 1 and record.divide[5400] == 17
    assert record.lock[-1] == 1 and record.divide[-1] == 23
    assert abs(record.frequency_hz[-1] / 5.75e9 - 1) < 0.002

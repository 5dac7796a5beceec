"""Behavioural model parameters from transistor runs, and the two-tone reading of the model."""

import math

import numpy as np

from tools.tones import ToneError, dbm, tone_amplitudes

SOURCE_RESISTANCE = 50.0
LOAD_RESISTANCE = 50.0
OUTPUT_RESISTANCE = 50.0
RF_RESISTANCE = LOAD_RESISTANCE * OUTPUT_RESISTANCE / (LOAD_RESISTANCE + OUTPUT_RESISTANCE)

PORT_VECTORS = ("v(sifp)", "v(ifp)", "v(sifn)", "v(ifn)", "v(slo)", "v(lo)")

# A drop this small is within the transistor runs' own drift, so it gives no limiting voltage
LEAST_DROP_DB = 0.1
ANGLES = 2 * np.pi * (np.arange(2048) + 0.5) / 2048
MATCH_TOLERANCE = 1e-6


class FitError(Exception):
    """A waveform that cannot be read or a set of measurements that no model fits."""


def vector(wave, name):
    if name not in wave:
        have = ", ".join(key for key in wave if key != "time")
        raise FitError(f"the waveform has no vector {name} (it has: {have})")
    values = np.asarray(wave[name], dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise FitError(f"{name} is empty or holds a value that is not finite")
    return values


def phasors(wave, name, t0, window, tones):
    """{label: complex peak amplitude} of named tones in one vector."""
    try:
        found = tone_amplitudes(vector(wave, "time"), vector(wave, name), t0, window, tones)
    except ToneError as error:
        raise FitError(f"{name}: {error}") from None
    return found


def supply_current(wave, t0, window):
    """Mean current drawn from VCC over the window, from the source's own branch current."""
    time_axis = vector(wave, "time")
    if t0 < time_axis[0] or t0 + window > time_axis[-1] * (1 + 1e-9):
        raise FitError(f"the window {t0:.4g} s + {window:.4g} s is not inside the waveform")
    grid = t0 + window * np.arange(4000) / 4000
    return -float(np.mean(np.interp(grid, time_axis, vector(wave, "i(vcc)"))))


def read_drive(wave, t0, window, flo, fif):
    """Port phasors, RF tones and supply current of one drive.

    IF quantities are differential: the voltage ifp - ifn and the current (ip - in) / 2,
    which is the current through an admittance placed between the two pins.
    """
    legs = {name: phasors(wave, name, t0, window, {"if": fif})["if"] for name in PORT_VECTORS[:4]}
    lo = {name: phasors(wave, name, t0, window, {"lo": flo})["lo"] for name in PORT_VECTORS[4:]}
    rf = phasors(wave, "v(rf)", t0, window, {"wanted": flo - fif, "lo": flo})
    current_p = (legs["v(sifp)"] - legs["v(ifp)"]) / SOURCE_RESISTANCE
    current_n = (legs["v(sifn)"] - legs["v(ifn)"]) / SOURCE_RESISTANCE
    return {"if_voltage": legs["v(ifp)"] - legs["v(ifn)"], "if_current": (current_p - current_n) / 2,
            "lo_voltage": lo["v(lo)"], "lo_current": (lo["v(slo)"] - lo["v(lo)"]) / SOURCE_RESISTANCE,
            "rf": rf["wanted"], "leak": rf["lo"], "supply_current": supply_current(wave, t0, window)}


def shunt_elements(admittance, frequency, port):
    """(conductance, capacitance, inductance) of a port admittance at one frequency.

    An inductive susceptance becomes an inductor, never a negative capacitance,
    which makes a transient unstable. The element not needed is zero.
    """
    if not (np.isfinite(admittance) and frequency > 0):
        raise FitError(f"{port} port: admittance {admittance} at {frequency} Hz cannot be read")
    if admittance.real < 0:
        raise FitError(f"{port} port: negative conductance {admittance.real:.4g} S, the port is not passive")
    omega = 2 * math.pi * frequency
    if admittance.imag >= 0:
        return admittance.real, admittance.imag / omega, 0.0
    return admittance.real, 0.0, -1.0 / (omega * admittance.imag)


def compression_ratio(drive):
    """Fundamental of tanh(drive cos(angle)) over drive: 1 for a small drive, 4 / (pi drive) for a large one."""
    if drive < 1e-4:
        return 1.0 - drive * drive / 4
    return float(2 * np.mean(np.tanh(drive * np.cos(ANGLES)) * np.cos(ANGLES)) / drive)


def limit_voltage(small_amplitude, compressed_amplitude, drop_db):
    """Limiting voltage whose compression ratio between the two IF amplitudes is the measured drop."""
    if not (0 < small_amplitude < compressed_amplitude):
        raise FitError(f"IF amplitudes {small_amplitude:.4g} V and {compressed_amplitude:.4g} V: "
                       "the compressed one must be the larger")
    if not (math.isfinite(drop_db) and drop_db >= LEAST_DROP_DB):
        raise FitError(f"the gain fell {drop_db:.3f} dB between the two drives, less than {LEAST_DROP_DB} dB, "
                       "so it gives no limiting voltage")
    target = 10 ** (-drop_db / 20)

    def ratio(limit):
        return compression_ratio(compressed_amplitude / limit) / compression_ratio(small_amplitude / limit)

    low, high = compressed_amplitude / 50, compressed_amplitude * 100
    if not ratio(low) < target < ratio(high):
        raise FitError(f"a gain drop of {drop_db:.3f} dB lies outside what a limiting voltage between "
                       f"{low:.3g} V and {high:.3g} V gives")
    for _ in range(100):
        middle = math.sqrt(low * high)
        if ratio(middle) < target:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def gain_db(drive, available_dbm):
    if not abs(drive["rf"]) > 0:
        raise FitError("the wanted RF tone is missing or zero")
    return dbm(drive["rf"], LOAD_RESISTANCE) - available_dbm


def fit(small, compressed, small_dbm, compressed_dbm, flo, fif):
    """Instance parameters of model/upconverter.va from a small-signal and a compressed drive.

    small and compressed are read_drive() results, at available IF powers small_dbm and
    compressed_dbm. Port admittances, leakage and supply current come from the small drive.
    The model's IF port is linear, so its amplitude at the compressed drive is the small one
    scaled by the drive, and the limiting voltage reproduces the transistors' gain drop there.
    """
    for drive, name in ((small, "small-signal"), (compressed, "compressed")):
        missing = [key for key in ("if_voltage", "if_current", "lo_voltage", "lo_current", "rf", "leak",
                                   "supply_current") if key not in drive]
        if missing:
            raise FitError(f"the {name} drive lacks {', '.join(missing)}")
        if not all(np.isfinite(value) for value in drive.values()):
            raise FitError(f"the {name} drive holds a value that is not finite")
    if not compressed_dbm > small_dbm:
        raise FitError(f"the compressed drive ({compressed_dbm} dBm) must be above the small one ({small_dbm} dBm)")
    if abs(small["if_voltage"]) == 0 or abs(small["lo_voltage"]) == 0:
        raise FitError("the IF or LO port voltage is zero")

    if_g, if_c, if_l = shunt_elements(small["if_current"] / small["if_voltage"], fif, "IF")
    lo_g, lo_c, lo_l = shunt_elements(small["lo_current"] / small["lo_voltage"], flo, "LO")

    small_amplitude = abs(small["if_voltage"])
    compressed_amplitude = small_amplitude * 10 ** ((compressed_dbm - small_dbm) / 20)
    drop = gain_db(small, small_dbm) - gain_db(compressed, compressed_dbm)
    limit = limit_voltage(small_amplitude, compressed_amplitude, drop)

    # Each sideband carries half of the product of the IF and LO cosines
    transconductance = 2 * abs(small["rf"]) / (RF_RESISTANCE * small_amplitude
                                                * compression_ratio(small_amplitude / limit))

    leak = small["leak"] / (RF_RESISTANCE * small["lo_voltage"])
    if small["supply_current"] < 0:
        raise FitError(f"the supply current {small['supply_current']:.4g} A flows into VCC")

    return {"if_conductance": if_g, "if_capacitance": if_c, "if_inductance": if_l,
            "lo_conductance": lo_g, "lo_capacitance": lo_c, "lo_inductance": lo_l,
            "transconductance": transconductance, "limit_voltage": limit,
            "lo_amplitude": abs(small["lo_voltage"]),
            "leak_conductance": leak.real, "leak_capacitance": leak.imag / (2 * math.pi * flo),
            "supply_current": small["supply_current"]}


# A product this far under the tones is taken as numerical noise of the run.
RESOLVED_DBC = 100.0


def third_order_products(first, second):
    return 2 * first - second, 2 * second - first


def lookup(spectrum, frequency):
    found = [power for tone, power in spectrum.items() if abs(tone - frequency) <= MATCH_TOLERANCE * frequency]
    if len(found) != 1:
        raise FitError(f"the spectrum holds {len(found)} tones at {frequency / 1e9:.4f} GHz, and one is needed")
    if not math.isfinite(found[0]):
        raise FitError(f"the tone at {frequency / 1e9:.4f} GHz is not a finite power")
    return found[0]


def oip3_dbm(spectrum, first, second):
    """Output third-order intercept from {Hz: dBm}, the lower of the two sides.

    The product at 2 f1 - f2 grows as P1 twice and P2 once, so each side's
    intercept is (2 P1 + P2 - P_product) / 2, which holds for unequal tones too.
    """
    if not (math.isfinite(first) and math.isfinite(second) and first > 0 and second > 0 and first != second):
        raise FitError(f"tones at {first} Hz and {second} Hz are not two distinct frequencies")
    power_first, power_second = lookup(spectrum, first), lookup(spectrum, second)
    below, above = third_order_products(first, second)
    for product in (below, above):
        if min(power_first, power_second) - lookup(spectrum, product) > RESOLVED_DBC:
            raise FitError(f"the product at {product / 1e9:.4f} GHz lies more than {RESOLVED_DBC} dB under "
                           "the tones, below what the run resolves")
    near_first = (2 * power_first + power_second - lookup(spectrum, below)) / 2
    near_second = (2 * power_second + power_first - lookup(spectrum, above)) / 2
    return min(near_first, near_second)


def largest_error(model_gains, transistor_gains):
    """Largest magnitude of model gain less transistor gain over the drives both hold, in dB."""
    if not model_gains or set(model_gains) != set(transistor_gains):
        raise FitError(f"model drives {sorted(model_gains)} and transistor drives {sorted(transistor_gains)} differ")
    errors = [model_gains[drive] - transistor_gains[drive] for drive in model_gains]
    if not all(math.isfinite(error) for error in errors):
        raise FitError(f"a gain error is not finite: {errors}")
    return max(abs(error) for error in errors)


def two_tone_spectrum(wave, signal, t0, window, first, second, load=LOAD_RESISTANCE):
    """{Hz: dBm} of the two tones and their third-order products in one vector."""
    spacing = abs(first - second)
    if spacing == 0 or window * spacing < 1 - 1e-9:
        raise FitError(f"a {window * 1e9:.3g} ns window cannot resolve tones {spacing / 1e6:.4g} MHz apart")
    frequencies = (first, second) + third_order_products(first, second)
    found = phasors(wave, signal, t0, window, {f"tone{index}": frequency
                                               for index, frequency in enumerate(frequencies)})
    spectrum = {}
    for frequency, amplitude in zip(frequencies, found.values()):
        if amplitude == 0:
            raise FitError(f"{signal} has no tone at {frequency / 1e9:.4f} GHz")
        spectrum[frequency] = dbm(amplitude, load)
    return spectrum
